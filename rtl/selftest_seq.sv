`timescale 1ns/1ps

// Self-test sequencer of the VCO macro. A rising edge on TEST runs core A alone, core B alone and then both cores
// for eight clocks each, raises STROBE on the eighth clock so the peak-detector comparator latches, and captures
// COMP as each state ends. The three pass bits then leave on SO, core A's first, and DONE stays high until TEST
// is lowered. Outside a test the core and buffer enables simply follow EN.
module selftest_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic TEST,
    input  logic EN,
    input  logic COMP,
    output logic EN_A,
    output logic EN_B,
    output logic EN_RF,
    output logic STROBE,
    output logic SO,
    output logic SO_VALID,
    output logic DONE
);

    typedef enum logic [1:0] {IDLE, RUN, SHIFT, FINISHED} phase_t;
    typedef enum logic [1:0] {CORE_A, CORE_B, CORE_BOTH} stage_t;

    localparam logic [2:0] LAST_CYCLE = 3'd7;
    localparam logic [2:0] LAST_BIT = 3'd2;

    logic reset_meta, reset_n;
    logic test_meta, test_sync, test_last;
    logic en_meta, en_sync;

    phase_t phase, phase_next;
    stage_t stage, stage_next;
    logic [2:0] cycle, cycle_next;
    logic [2:0] pass, pass_next;
    logic testing;

    // Reset synchroniser
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)
            {reset_n, reset_meta} <= 2'b00;
        else
            {reset_n, reset_meta} <= {reset_meta, 1'b1};

    // Input synchronisers. They are cleared by the pin's reset rather than the
    // synchronised one, so they fill while the reset synchroniser releases and
    // EN or TEST acts at the third clock edge after reset, not the fifth. The
    // sequence logic below still leaves reset on a clock edge.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            {test_last, test_sync, test_meta} <= 3'b000;
            {en_sync, en_meta} <= 2'b00;
        end else begin
            {test_last, test_sync, test_meta} <= {test_sync, test_meta, TEST};
            {en_sync, en_meta} <= {en_meta, EN};
        end

    // Next state
    always_comb begin
        phase_next = phase;
        stage_next = stage;
        cycle_next = cycle + 3'd1;
        pass_next = pass;

        case (phase)
            IDLE: begin
                cycle_next = 3'd0;
                if (test_sync && !test_last) begin
                    phase_next = RUN;
                    stage_next = CORE_A;
                end
            end

            // COMP is taken without a synchroniser. The comparator latched it on STROBE's rising edge, one
            // clock before this capture edge, so it has had a full cycle to settle.
            RUN: if (cycle == LAST_CYCLE) begin
                pass_next = pass >> 1;
                pass_next[2] = COMP;
                cycle_next = 3'd0;
                case (stage)
                    CORE_A: stage_next = CORE_B;
                    CORE_B: stage_next = CORE_BOTH;
                    default: phase_next = SHIFT;
                endcase
            end

            SHIFT: begin
                pass_next = pass >> 1;
                if (cycle == LAST_BIT) begin
                    phase_next = FINISHED;
                    cycle_next = 3'd0;
                end
            end

            default: begin
                cycle_next = 3'd0;
                if (!test_sync)
                    phase_next = IDLE;
            end
        endcase
    end

    assign testing = phase_next == RUN;

    // State and registered outputs
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            phase <= IDLE;
            stage <= CORE_A;
            cycle <= 3'd0;
            pass <= 3'b000;
            {EN_A, EN_B, EN_RF, STROBE, SO, SO_VALID, DONE} <= 7'b0;
        end else begin
            phase <= phase_next;
            stage <= stage_next;
            cycle <= cycle_next;
            pass <= pass_next;

            EN_A <= testing ? stage_next != CORE_B : en_sync;
            EN_B <= testing ? stage_next != CORE_A : en_sync;
            EN_RF <= testing || en_sync;
            STROBE <= testing && cycle_next == LAST_CYCLE;
            SO <= phase_next == SHIFT && pass_next[0];
            SO_VALID <= phase_next == SHIFT;
            DONE <= phase_next == FINISHED;
        end

endmodule
