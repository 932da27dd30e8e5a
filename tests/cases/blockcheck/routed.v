// ----------------------------------------------------------------------------
// routed.v  demo design as the flow's Verilog writer writes it
// ----------------------------------------------------------------------------

module demo (clock,
    data,
    out);
 input clock;
 input data;
 output [3:0] out;

 wire \chain[0] ;
 wire \chain[1] ;
 wire \state[0] ;
 wire \state[1] ;
 wire \state[2] ;
 wire clknet_0_clock;

 rhbd_tap TAP_TAPCELL_ROW_0_0 ();
 rhbd_buf_x2 clkbuf_0_clock (.A(clock),
    .X(clknet_0_clock));
 rhbd_dffdicecom_x1 keep (.CLK(clknet_0_clock),
    .D(\chain[1] ),
    .Q(out[0]));
 rhbd_dffdice_x1 \hold.dice  (.CLK(clknet_0_clock),
    .D(\chain[1] ),
    .Q(out[1]));
 rhbd_dffdicecom_x1 \stage[0].flop  (.CLK(clknet_0_clock),
    .D(\state[2] ),
    .Q(\chain[0] ));
 rhbd_dffdicecom_x1 \stage[1].flop  (.CLK(clknet_0_clock),
    .D(\chain[0] ),
    .Q(\chain[1] ));
 rhbd_dffdice_x1 \state[0]$_DFF_P_  (.CLK(clknet_0_clock),
    .D(data),
    .Q(\state[0] ));
 rhbd_dffdice_x1 \state[1]$_DFF_P_  (.CLK(clknet_0_clock),
    .D(\state[0] ),
    .Q(\state[1] ));
 rhbd_dffdice_x1 \state[2]$_DFF_P_  (.CLK(clknet_0_clock),
    .D(\state[1] ),
    .Q(\state[2] ));
 assign out[2] = \chain[0] ;
 assign out[3] = \chain[1] ;
endmodule
