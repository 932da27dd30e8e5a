// ----------------------------------------------------------------------------
// rhbd_demo.v  LFSR next state and pattern compare of the demo block
// ----------------------------------------------------------------------------
// The state and the observed pattern are registers of the test chip, which
// wait for the DICE flip-flops. Until then they are ports of this block.

module rhbd_demo (
    input  wire [15:0] state,
    input  wire [15:0] observed,
    output wire [15:0] next_state,
    output wire [15:0] difference,
    output wire        mismatch,
    output wire [1:0]  revision
);

    // ------------------------------------------------------------------------
    // Pattern source
    // ------------------------------------------------------------------------
    // Fibonacci LFSR on x^16 + x^14 + x^13 + x^11 + 1. The zero term takes the
    // sequence through the all-zero state, so all 65536 states occur and a
    // cleared register starts the pattern by itself.

    wire taps = state[15] ^ state[13] ^ state[12] ^ state[10];
    wire zero = ~|state[14:0];

    assign next_state = {state[14:0], taps ^ zero};

    // ------------------------------------------------------------------------
    // Pattern compare
    // ------------------------------------------------------------------------

    assign difference = observed ^ state;
    assign mismatch   = |difference;

    // ------------------------------------------------------------------------
    // Revision code
    // ------------------------------------------------------------------------

    rhbd_tiehi revision_high (.L_HI(revision[1]));
    rhbd_tielo revision_low  (.L_LO(revision[0]));

endmodule
