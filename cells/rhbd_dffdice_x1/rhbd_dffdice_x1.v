// ----------------------------------------------------------------------------
// rhbd_dffdice_x1.v  functional model of the DICE flip-flop
// ----------------------------------------------------------------------------
// Stands in for the model written from Liberty until the flip-flop has its
// sequential Liberty view.
`timescale 1ns / 1ps
`celldefine
module rhbd_dffdice_x1 (CLK, D, Q);
  input  CLK;
  input  D;
  output Q;
  reg    Q;

  always @(posedge CLK)
    Q <= D;
endmodule
`endcelldefine
