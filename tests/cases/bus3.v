// ----------------------------------------------------------------------------
// bus3.v    Three coupled nets n6, n7 and n8 between nand3 cells
// ----------------------------------------------------------------------------

module bus3 (i6, i7, i8, en, o6, o7, o7b, o8);
  input  i6, i7, i8, en;
  output o6, o7, o7b, o8;
  wire   n6, n7, n8;

  // Drivers
  sg13g2_nand3_1 u6 (.A(i6), .B(i6), .C(i6), .Y(n6));
  sg13g2_nand3_1 u7 (.A(i7), .B(i7), .C(i7), .Y(n7));
  sg13g2_nand3_1 u8 (.A(i8), .B(i8), .C(i8), .Y(n8));

  // Receivers
  sg13g2_nand3_1 r6 (.A(n6), .B(en), .C(en), .Y(o6));
  sg13g2_nand3_1 r7 (.A(n7), .B(en), .C(en), .Y(o7));
  sg13g2_nand3_1 s7 (.A(n7), .B(en), .C(en), .Y(o7b));
  sg13g2_nand3_1 r8 (.A(n8), .B(en), .C(en), .Y(o8));
endmodule
