`timescale 1ns/1ps

// Reset test of selftest_seq in Icarus, counting unknown outputs once reset has acted
module reset_tb;

    localparam real PERIOD_NS = 5.0;
    localparam int RESET_CYCLES = 12;
    localparam int RUN_CYCLES = 3000;
    localparam int SECOND_RESET_CYCLE = 1500;

    logic CLK = 1'b0;
    logic RST_N;
    logic TEST = 1'b0;
    logic EN = 1'b0;
    logic COMP = 1'b0;
    logic EN_A, EN_B, EN_RF, STROBE, SO, SO_VALID, DONE;

    integer seed = 11;
    int checks = 0;
    int unknown_outputs = 0;
    int tests_done = 0;
    bit watching = 1'b0;

    selftest_seq dut (.*);

    always #(PERIOD_NS / 2) CLK = ~CLK;

    task automatic inspect();
        logic [6:0] outputs;
        outputs = {EN_A, EN_B, EN_RF, STROBE, SO, SO_VALID, DONE};
        checks++;
        for (int i = 0; i < 7; i++)
            if ($isunknown(outputs[i])) begin
                unknown_outputs++;
                $display("unknown output %0d (EN_A first) at %0.3f ns", i, $realtime);
            end
    endtask

    // Checks at every clock edge
    always @(CLK)
        if (watching) begin
            #0.001;
            inspect();
        end

    // Checks while reset is held
    always #0.5
        if (!watching && $realtime >= 1.0 && RST_N === 1'b0)
            inspect();

    always @(posedge DONE) tests_done++;

    // Inputs away from the clock edges
    always @(negedge CLK) begin
        #0.7;
        COMP = $random(seed);
        if ($random(seed) % 16 == 0)
            EN = !EN;
        if ($random(seed) % 24 == 0)
            TEST = !TEST;
    end

    // Reset from time 0, then a second pulse mid-run
    initial begin
        // The #0 lets every always block reach its event control first, so the flops see reset fall at time 0.
        #0 RST_N = 1'b0;

        repeat (RESET_CYCLES) @(negedge CLK);
        #1.1 RST_N = 1'b1;
        @(posedge CLK);
        watching = 1'b1;

        repeat (SECOND_RESET_CYCLE) @(negedge CLK);
        #1.7 RST_N = 1'b0;
        repeat (RESET_CYCLES) @(negedge CLK);
        #0.9 RST_N = 1'b1;

        repeat (RUN_CYCLES - SECOND_RESET_CYCLE) @(negedge CLK);
        $display("RESULT checks=%0d unknown_outputs=%0d", checks, unknown_outputs);
        $display("%0d tests completed", tests_done);
        $finish;
    end

endmodule
