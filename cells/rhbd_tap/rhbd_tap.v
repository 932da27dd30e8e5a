// ----------------------------------------------------------------------------
// rhbd_tap.v  well and substrate tie, no logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module rhbd_tap ();
endmodule
`endcelldefine
