// ----------------------------------------------------------------------------
// demo.v  small design for the routed block's flip-flop check
// ----------------------------------------------------------------------------

module demo (
    input  wire       clock,
    input  wire       data,
    output wire [3:0] out
);

    // Synthesised register
    reg [2:0] state;

    always @(posedge clock)
        state <= {state[1:0], data};

    // Named reference stages
    wire [1:0] chain;
    wire [2:0] link = {chain, state[2]};

    genvar k;
    generate
        for (k = 0; k < 2; k = k + 1) begin : stage
            rhbd_dffdicecom_x1 flop (.CLK(clock), .D(link[k]), .Q(chain[k]));
        end
    endgenerate

    rhbd_dffdicecom_x1 keep (.CLK(clock), .D(chain[1]), .Q(out[0]));
    rhbd_dffdice_x1 \hold.dice (.CLK(clock), .D(chain[1]), .Q(out[1]));

    assign out[3:2] = chain;

endmodule
