// tda_seq reset test

`timescale 1ns / 1ps

module tda_seq_reset_tb;

    logic CLK = 1'b0;
    logic RST_N = 1'bx;
    logic EN = 1'bx;
    logic SLEEP, CLAMP1_N, CLAMP2_N, READY;

    tda_seq dut (.CLK, .RST_N, .EN, .SLEEP, .CLAMP1_N, .CLAMP2_N, .READY);

    always #2 CLK = ~CLK;

    int unknown = 0;
    int samples = 0;

    // Count every output that is X or Z
    task automatic sample(input string where);
        logic [3:0] got;
        got = {SLEEP, CLAMP1_N, CLAMP2_N, READY};
        for (int k = 3; k >= 0; k--) begin
            samples++;
            if ($isunknown(got[k])) begin
                unknown++;
                $display("UNKNOWN %s: output %0d of SLEEP CLAMP1_N CLAMP2_N READY is %b at %0t ps",
                         where, 3 - k, got[k], $time);
            end
        end
    endtask

    initial begin
        // Power up with RST_N and EN unknown and the clock running, then assert reset
        #5.3 RST_N = 1'b0;
        #0.2 sample("reset asserted between edges, EN unknown");
        repeat (3) @(posedge CLK) #1 sample("reset held over an edge, EN unknown");

        // Release reset with EN low, then wake up and power down
        @(negedge CLK) begin
            EN = 1'b0;
            RST_N = 1'b1;
        end
        repeat (3) @(posedge CLK) #1 sample("after release, EN low");
        @(negedge CLK) EN = 1'b1;
        repeat (5) @(posedge CLK) #1 sample("waking up");
        @(negedge CLK) EN = 1'b0;
        repeat (4) @(posedge CLK) #1 sample("powering down");

        $display("tda_seq_reset_tb: %0d output samples after reset", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
