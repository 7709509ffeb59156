// ----------------------------------------------------------------------------
// link.v    Structural netlist of Liberty cells for Yosys
// ----------------------------------------------------------------------------

module link_nand3 (
  input  wire a,
  input  wire b,
  input  wire c,
  input  wire d,
  input  wire e,
  output wire y,
  output wire z
);

  // Two levels of three-input NAND
  sg13g2_nand3_1 first  (.A(a), .B(b), .C(c), .Y(y));
  sg13g2_nand3_1 second (.A(y), .B(d), .C(e), .Y(z));

endmodule
