// ----------------------------------------------------------------------------
// map.v    Small combinational design for Liberty mapping
// ----------------------------------------------------------------------------

module map_nand3 (
  input  wire a,
  input  wire b,
  input  wire c,
  input  wire d,
  input  wire e,
  output wire y,
  output wire z
);

  // Two levels of three-input NAND
  assign y = ~(a & b & c);
  assign z = ~(y & d & e);

endmodule
