// TDA power sequencer

module tda_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    output logic SLEEP,
    output logic CLAMP1_N,
    output logic CLAMP2_N,
    output logic READY
);

    // State is {SLEEP, CLAMP1_N, CLAMP2_N, READY, step}, so every output is a
    // flop. The step bits only tell apart the states whose outputs are all low.
    localparam logic [5:0] ASLEEP = 6'b1000_00;
    localparam logic [5:0] WAKE1  = 6'b0000_01;
    localparam logic [5:0] WAKE2  = 6'b0000_10;
    localparam logic [5:0] AWAKE  = 6'b0111_00;
    localparam logic [5:0] DOWN1  = 6'b0010_00;
    localparam logic [5:0] DOWN2  = 6'b0000_11;

    logic [5:0] state;
    logic [5:0] next;

    // Choose the next state
    always_comb begin
        case (state)
            ASLEEP:  next = EN ? WAKE1 : ASLEEP;
            WAKE1:   next = EN ? WAKE2 : ASLEEP;
            WAKE2:   next = EN ? AWAKE : ASLEEP;
            AWAKE:   next = EN ? AWAKE : DOWN1;
            // EN sampled high before SLEEP has risen cancels the power-down.
            // Both clamps are held low and released two edges later.
            DOWN1:   next = EN ? WAKE1 : DOWN2;
            DOWN2:   next = EN ? WAKE1 : ASLEEP;
            default: next = ASLEEP;
        endcase
    end

    // Register the state
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) state <= ASLEEP;
        else        state <= next;
    end

    // Drive the outputs straight from the flops
    assign {SLEEP, CLAMP1_N, CLAMP2_N, READY} = state[5:2];

endmodule
