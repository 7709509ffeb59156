// ----------------------------------------------------------------------------
// ebufn_z_load.v    One sg13g2_ebufn_2 driving an output port
// ----------------------------------------------------------------------------

module ebufn_z_load (a, te_b, z);
  input  a, te_b;
  output z;

  sg13g2_ebufn_2 u0 (.A(a), .TE_B(te_b), .Z(z));
endmodule
