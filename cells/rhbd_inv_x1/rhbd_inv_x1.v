// ----------------------------------------------------------------------------
// rhbd_inv_x1.v  functional model of the X1 inverter
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module rhbd_inv_x1 (A, Y);
  input  A;
  output Y;

  not (Y, A);
endmodule
`endcelldefine
