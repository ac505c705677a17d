`timescale 1ns/1ps

// Self-checking bench of selftest_seq with behavioural cores
module seq_tb;

    localparam real PERIOD_NS = 5.0;
    localparam real STROBE_NS = 35.0;
    localparam real STATE_NS = 40.0;
    localparam int STATE_CYCLES = 8;
    localparam int START_CYCLES = 4;
    localparam int SETTLE_CYCLES = 6;
    localparam int DONE_CYCLES = 5;
    localparam int WATCHDOG_CYCLES = 4000;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic TEST = 1'b0;
    logic EN = 1'b0;
    logic COMP;
    logic EN_A, EN_B, EN_RF, STROBE, SO, SO_VALID, DONE;

    logic alive_a = 1'b1;
    logic alive_b = 1'b1;
    logic model_comp;
    logic drive_comp = 1'b0;
    logic bench_comp = 1'b0;

    int checks = 0;
    int failures = 0;

    realtime last_edge = 0.0;
    realtime strobe_rise = 0.0;
    realtime strobe_fall = 0.0;

    selftest_seq dut (.*);

    core_model model (
        .EN_A, .EN_B, .EN_RF, .STROBE,
        .alive_a, .alive_b,
        .COMP(model_comp)
    );

    assign COMP = drive_comp ? bench_comp : model_comp;

    always #(PERIOD_NS / 2) CLK = ~CLK;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    task automatic expect_outputs(input logic [6:0] expected, input string where);
        logic [6:0] actual;
        actual = {EN_A, EN_B, EN_RF, STROBE, SO, SO_VALID, DONE};
        check(actual === expected, $sformatf("%s: EN_A EN_B EN_RF STROBE SO SO_VALID DONE = %b, expected %b",
                                             where, actual, expected));
    endtask

    // Edge monitors
    always @(posedge CLK) last_edge = $realtime;
    always @(posedge STROBE) strobe_rise = $realtime;
    always @(negedge STROBE) strobe_fall = $realtime;

    always @(EN_A or EN_B or EN_RF or STROBE or SO or SO_VALID or DONE)
        if (RST_N)
            check($realtime == last_edge, "an output changed away from a rising clock edge");

    // Normal mode
    task automatic check_normal(input logic level, input int cycles, input string name);
        @(negedge CLK);
        EN = level;
        repeat (SETTLE_CYCLES) @(negedge CLK);
        repeat (cycles) begin
            @(negedge CLK);
            expect_outputs({level, level, level, 4'b0000}, name);
        end
    endtask

    // One test from TEST's rise to DONE's fall, with the bits of core A, core B and both from the left
    task automatic run_test(input logic [2:0] bits, input bit toggle_en, input string name);
        logic level;
        logic started;
        logic fell;
        logic [2:0] received;
        realtime state_start;

        level = EN;
        started = 1'b0;
        fell = 1'b0;
        received = 3'b000;
        state_start = 0.0;

        @(negedge CLK);
        TEST = 1'b1;
        if (drive_comp)
            bench_comp = !bits[2];

        for (int k = 0; k < START_CYCLES && !started; k++) begin
            @(negedge CLK);
            started = EN_A && !EN_B;
            if (!started)
                expect_outputs({level, level, level, 4'b0000}, {name, ", waiting for the start"});
        end
        check(started, {name, ": no test started"});
        if (!started)
            return;

        // Three core states
        for (int k = 0; k < 3 * STATE_CYCLES; k++) begin
            int stage;
            int cycle;
            string where;

            stage = k / STATE_CYCLES;
            cycle = k % STATE_CYCLES;
            where = $sformatf("%s, state %0d cycle %0d", name, stage, cycle);
            if (k > 0)
                @(negedge CLK);

            if (cycle == 0) begin
                if (k > 0)
                    check(strobe_fall - state_start == STATE_NS, {where, ": STROBE did not fall at the state's end"});
                state_start = last_edge;
            end

            expect_outputs({stage != 1, stage != 0, 1'b1, cycle == STATE_CYCLES - 1, 3'b000}, where);

            if (cycle == STATE_CYCLES - 1)
                check(strobe_rise - state_start == STROBE_NS, {where, ": STROBE did not rise 35 ns into the state"});

            // COMP holds the state's bit only from 37.5 to 42.5 ns, so a capture on any other edge is caught.
            if (drive_comp && cycle == STATE_CYCLES - 1)
                bench_comp = bits[2 - stage];
            if (drive_comp && cycle == 0 && k > 0)
                bench_comp = !bits[2 - stage];

            if (toggle_en)
                EN = k < 2 * STATE_CYCLES ? k[0] : level;
        end

        // Shift-out
        for (int k = 0; k < 3; k++) begin
            @(negedge CLK);
            if (k == 0)
                check(strobe_fall - state_start == STATE_NS, {name, ": STROBE did not fall at the last state's end"});
            if (SO_VALID)
                received[2 - k] = SO;
            expect_outputs({level, level, level, 1'b0, bits[2 - k], 2'b10}, $sformatf("%s, shift cycle %0d", name, k));
        end
        check(received === bits, $sformatf("%s: pass bits %b, expected %b", name, received, bits));

        // DONE until TEST falls
        for (int k = 0; k < DONE_CYCLES; k++) begin
            @(negedge CLK);
            expect_outputs({level, level, level, 4'b0001}, {name, ", done"});
        end

        TEST = 1'b0;
        for (int k = 0; k < START_CYCLES && !fell; k++) begin
            @(negedge CLK);
            fell = !DONE;
            if (!fell)
                expect_outputs({level, level, level, 4'b0001}, {name, ", waiting for DONE to fall"});
        end
        check(fell, {name, ": DONE stayed high after TEST fell"});
        expect_outputs({level, level, level, 4'b0000}, {name, ", after DONE"});
    endtask

    // Reset during a test
    task automatic reset_during_test();
        @(negedge CLK);
        TEST = 1'b1;
        repeat (START_CYCLES + STATE_CYCLES + 2) @(negedge CLK);
        check(!EN_A && EN_B, "reset case: the test is not in core B's state");

        #1.3 RST_N = 1'b0;
        #0.1 expect_outputs(7'b0, "reset asserted during a test");
        repeat (3) begin
            @(negedge CLK);
            expect_outputs(7'b0, "reset held");
        end

        TEST = 1'b0;
        #1.1 RST_N = 1'b1;
        check_normal(EN, 4, "normal mode after reset");
    endtask

    // Cases
    initial begin
        repeat (3) @(negedge CLK);
        #1.2 RST_N = 1'b1;

        check_normal(1'b0, 4, "normal mode, EN low");
        check_normal(1'b1, 4, "normal mode, EN high");
        check_normal(1'b0, 4, "normal mode, EN low again");

        run_test(3'b111, 1'b0, "healthy cores, EN low");
        check_normal(1'b1, 4, "normal mode between tests");
        run_test(3'b111, 1'b0, "healthy cores, EN high");
        run_test(3'b111, 1'b0, "second test after DONE");

        check_normal(1'b0, 2, "normal mode before dead core B");
        alive_b = 1'b0;
        run_test(3'b101, 1'b0, "dead core B, EN low");
        alive_b = 1'b1;

        check_normal(1'b1, 2, "normal mode before dead core A");
        alive_a = 1'b0;
        run_test(3'b011, 1'b0, "dead core A, EN high");
        alive_a = 1'b1;

        check_normal(1'b0, 2, "normal mode before EN toggles");
        run_test(3'b111, 1'b1, "EN toggling during the test");

        drive_comp = 1'b1;
        run_test(3'b010, 1'b0, "capture edge, pattern 010");
        run_test(3'b101, 1'b0, "capture edge, pattern 101");
        drive_comp = 1'b0;

        check_normal(1'b1, 2, "normal mode before reset");
        reset_during_test();
        run_test(3'b111, 1'b0, "test after reset");

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    initial begin
        repeat (WATCHDOG_CYCLES) @(posedge CLK);
        $fatal(1, "watchdog: the bench did not finish in %0d cycles", WATCHDOG_CYCLES);
    end

endmodule
