// ----------------------------------------------------------------------------
// rhbd_nand2_x1.v  functional model of the X1 two-input NAND
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module rhbd_nand2_x1 (A, B, Y);
  input  A;
  input  B;
  output Y;

  nand (Y, A, B);
endmodule
`endcelldefine
