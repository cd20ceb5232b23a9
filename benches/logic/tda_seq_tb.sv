// tda_seq testbench

`timescale 1ns / 1ps

module tda_seq_tb;

    localparam real PERIOD = 4.0;
    localparam int RANDOM_CYCLES = 2000;
    localparam int SEED = 20261224;

    logic CLK = 1'b0;
    logic RST_N = 1'bx;
    logic EN = 1'b0;
    logic SLEEP, CLAMP1_N, CLAMP2_N, READY;

    tda_seq dut (.CLK, .RST_N, .EN, .SLEEP, .CLAMP1_N, .CLAMP2_N, .READY);

    always #(PERIOD / 2) CLK = ~CLK;

    // Reference model of the power sequence, by phase and edge count:
    // asleep, waking (1 or 2 edges of EN high since SLEEP fell), awake,
    // and powering down (1 or 2 edges since EN was sampled low)
    typedef enum int {ASLEEP, WAKING, AWAKE, DOWN} phase_t;
    phase_t phase;
    int count;

    function automatic logic [3:0] expected();
        case (phase)
            ASLEEP: return 4'b1000;
            WAKING: return 4'b0000;
            AWAKE:  return 4'b0111;
            default: return count == 1 ? 4'b0010 : 4'b0000;
        endcase
    endfunction

    function automatic string name();
        case (phase)
            ASLEEP: return "asleep";
            WAKING: return $sformatf("waking %0d", count);
            AWAKE:  return "awake";
            default: return $sformatf("down %0d", count);
        endcase
    endfunction

    task automatic model_reset();
        phase = ASLEEP;
        count = 0;
    endtask

    task automatic model_edge(input logic enable);
        case (phase)
            ASLEEP:
                if (enable) begin phase = WAKING; count = 1; end
            WAKING:
                if (!enable) begin phase = ASLEEP; count = 0; end
                else if (count == 2) begin phase = AWAKE; count = 0; end
                else count++;
            AWAKE:
                if (!enable) begin phase = DOWN; count = 1; end
            DOWN:
                // EN high before SLEEP has risen cancels the power-down
                if (enable) begin phase = WAKING; count = 1; end
                else if (count == 2) begin phase = ASLEEP; count = 0; end
                else count++;
        endcase
    endtask

    // Index of each model state, for coverage
    function automatic int state_index();
        case (phase)
            ASLEEP: return 0;
            WAKING: return count;
            AWAKE:  return 3;
            default: return 3 + count;
        endcase
    endfunction

    // Checks and coverage
    int failures = 0;
    int checks = 0;
    bit seen_state [0:5];
    bit seen_transition [0:11];

    task automatic check(input string where);
        logic [3:0] got;
        got = {SLEEP, CLAMP1_N, CLAMP2_N, READY};
        checks++;
        if (got !== expected()) begin
            failures++;
            $display("FAIL %s: model %s expects SLEEP CLAMP1_N CLAMP2_N READY = %b, got %b at %0t ps",
                     where, name(), expected(), got, $time);
        end
    endtask

    // Drive EN for one cycle, then check the outputs after the rising edge
    task automatic cycle(input logic enable, input string where);
        int from;
        from = state_index();
        @(negedge CLK) EN = enable;
        @(posedge CLK) model_edge(enable);
        #1 check(where);
        seen_state[from] = 1'b1;
        seen_transition[2 * from + enable] = 1'b1;
    endtask

    // Reset asynchronously between edges, check at once, then release
    task automatic reset_now(input string where);
        @(negedge CLK) #0.7 RST_N = 1'b0;
        model_reset();
        #0.1 check({where, ", reset asserted"});
        @(posedge CLK) #1 check({where, ", reset held over an edge"});
        @(negedge CLK) RST_N = 1'b1;
        EN = 1'b0;
    endtask

    task automatic wake_up();
        repeat (3) cycle(1'b1, "wake-up");
    endtask

    task automatic state_by_path(input int steps);
        // Reach a state from asleep along the wake-up and power-down path
        wake_up();
        if (steps > 0) cycle(1'b0, "power-down");
        if (steps > 1) cycle(1'b0, "power-down");
    endtask

    int index;
    int unsigned random_state;
    logic enable;
    int visited_states;
    int taken_transitions;

    initial begin
        // Power up unknown, then reset
        model_reset();
        #0.5 RST_N = 1'b0;
        #0.5 check("reset from power-up");
        @(negedge CLK) RST_N = 1'b1;

        // Wake up, stay awake
        wake_up();
        repeat (3) cycle(1'b1, "awake");

        // EN low for one, two and three cycles, then high again: one and two cycles
        // cancel the power-down, three put the stages to sleep
        for (index = 1; index <= 3; index++) begin
            repeat (index) cycle(1'b0, $sformatf("EN low for %0d cycles", index));
            repeat (4) cycle(1'b1, $sformatf("EN high after %0d cycles low", index));
        end

        // EN low during the wake-up sends the stages back to sleep
        cycle(1'b0, "down from awake");
        repeat (3) cycle(1'b0, "asleep");
        cycle(1'b1, "waking 1");
        cycle(1'b0, "EN low at waking 1");
        cycle(1'b1, "waking 1 again");
        cycle(1'b1, "waking 2");
        cycle(1'b0, "EN low at waking 2");

        // RST_N in every state
        reset_now("asleep");
        cycle(1'b1, "to waking 1");
        reset_now("waking 1");
        repeat (2) cycle(1'b1, "to waking 2");
        reset_now("waking 2");
        state_by_path(0);
        reset_now("awake");
        state_by_path(1);
        reset_now("down 1");
        state_by_path(2);
        reset_now("down 2");

        // Random EN against the model, with fixed seed
        random_state = SEED;
        for (index = 0; index < RANDOM_CYCLES; index++) begin
            random_state = random_state * 1103515245 + 12345;
            enable = (random_state >> 16) % 3 != 0;
            cycle(enable, $sformatf("random cycle %0d", index));
        end

        // Every state and transition must have been visited
        visited_states = 0;
        taken_transitions = 0;
        for (index = 0; index < 6; index++)
            if (seen_state[index]) visited_states++;
            else begin
                failures++;
                $display("FAIL coverage: state %0d never visited", index);
            end
        for (index = 0; index < 12; index++)
            if (seen_transition[index]) taken_transitions++;
            else begin
                failures++;
                $display("FAIL coverage: transition from state %0d with EN %0d never taken", index / 2, index % 2);
            end

        $display("tda_seq_tb: %0d checks, %0d of 6 states and %0d of 12 transitions visited",
                 checks, visited_states, taken_transitions);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
