// ----------------------------------------------------------------------------
// rhbd_demo.v  LFSR pattern, DICE shift register and upset check
// ----------------------------------------------------------------------------

module rhbd_demo (
    input  wire        clock,
    output wire [15:0] difference,
    output wire        mismatch,
    output wire [7:0]  count,
    output wire        parity,
    output wire [3:0]  status,
    output wire [1:0]  revision
);

    // ------------------------------------------------------------------------
    // Sequence law
    // ------------------------------------------------------------------------
    // Fibonacci LFSR on x^16 + x^14 + x^13 + x^11 + 1. The zero term takes the
    // sequence through the all-zero state, so all 65536 states lie on one
    // cycle and the register needs no reset.

    function feedback (input [15:0] window);
        feedback = window[15] ^ window[13] ^ window[12] ^ window[10] ^ ~|window[14:0];
    endfunction

    // ------------------------------------------------------------------------
    // Pattern source
    // ------------------------------------------------------------------------

    reg [15:0] state;

    always @(posedge clock)
        state <= {state[14:0], feedback(state)};

    // ------------------------------------------------------------------------
    // Shift register
    // ------------------------------------------------------------------------
    // The chain takes the bit that leaves the LFSR, so chain and state
    // together hold the last 32 bits of the sequence (chain[0] follows
    // state[15]). Its stages are the common-topology flip-flop, which
    // synthesis never picks, so the block holds both DICE layouts.

    wire [15:0] chain;
    wire [16:0] link = {chain, state[15]};

    genvar k;
    generate
        for (k = 0; k < 16; k = k + 1) begin : stage
            rhbd_dffdicecom_x1 flop (.CLK(clock), .D(link[k]), .Q(chain[k]));
        end
    endgenerate

    // ------------------------------------------------------------------------
    // Upset check
    // ------------------------------------------------------------------------
    // Each bit of the sequence must be the feedback of the 16 bits before it.
    // difference[j] checks state[j] and has chain[j] on its first tap, so an
    // upset in either register shows at once. The chain holds
    // arbitrary bits for 16 cycles after power-up, and mismatch is ignored
    // until then.

    wire [31:0] history = {chain, state};

    genvar j;
    generate
        for (j = 0; j < 16; j = j + 1) begin : check
            assign difference[j] = history[j] ^ feedback(history[j+16:j+1]);
        end
    endgenerate

    assign mismatch = |difference;

    // ------------------------------------------------------------------------
    // Sequence tally
    // ------------------------------------------------------------------------
    // The counter loads the low byte of the LFSR whenever the three top bits
    // are set and counts up otherwise, and parity is that of the whole state.
    // Synthesis builds them from the XOR, multiplexer and three-input gates.
    // The counter needs no reset, because the first load sets it.

    reg  [7:0] tally;
    wire       load = &state[15:13];

    always @(posedge clock)
        tally <= load ? state[7:0] : tally + 8'd1;

    assign count  = tally;
    assign parity = ^state;

    // ------------------------------------------------------------------------
    // Status
    // ------------------------------------------------------------------------
    // Gates of the second cell group, instantiated by name so that the block
    // holds every one of them whatever synthesis picks. status[3] drives the
    // pin from the X4 inverter.

    rhbd_nor2_x1  status_nor (.A(difference[0]), .B(difference[1]), .Y(status[0]));
    rhbd_aoi21_x1 status_aoi (.A1(difference[2]), .A2(difference[3]), .B1(difference[4]), .Y(status[1]));
    rhbd_oai21_x1 status_oai (.A1(difference[5]), .A2(difference[6]), .B1(difference[7]), .Y(status[2]));
    rhbd_inv_x4   status_inv (.A(mismatch), .Y(status[3]));

    // ------------------------------------------------------------------------
    // Revision code
    // ------------------------------------------------------------------------

    rhbd_tiehi revision_high (.L_HI(revision[1]));
    rhbd_tielo revision_low  (.L_LO(revision[0]));

    // ------------------------------------------------------------------------
    // Clock port diode
    // ------------------------------------------------------------------------
    // No cell of the block drives the clock port's net, so only a diode
    // discharges it while the metal above is made, wherever the pin lands.
    // The antenna test case of the flow leaves it out (RHBD_NO_PORT_DIODE)
    // so that the repair must place one.

`ifndef RHBD_NO_PORT_DIODE
    (* keep *) rhbd_antenna clock_diode (.A(clock));
`endif

endmodule
