`timescale 1ns/1ps

// Behavioural cores, peak detector and latched comparator around the sequencer
module core_model #(
    parameter real RISE_NS = 3.0,
    parameter real FALL_NS = 4.0,
    parameter real STEP_NS = 0.1,
    parameter real THRESHOLD = 0.5
) (
    input  logic EN_A,
    input  logic EN_B,
    input  logic EN_RF,
    input  logic STROBE,
    input  logic alive_a,
    input  logic alive_b,
    output logic COMP
);

    real amplitude_a = 0.0;
    real amplitude_b = 0.0;
    real level = 0.0;

    function automatic real settle(real value, real target);
        real tau = target > value ? RISE_NS : FALL_NS;
        return target + (value - target) * $exp(-STEP_NS / tau);
    endfunction

    // Core amplitudes and detector level
    always begin
        #(STEP_NS);
        amplitude_a = settle(amplitude_a, EN_A && alive_a ? 1.0 : 0.0);
        amplitude_b = settle(amplitude_b, EN_B && alive_b ? 1.0 : 0.0);
        level = EN_RF ? amplitude_a + amplitude_b : 0.0;
    end

    // Comparator
    initial COMP = 1'b0;

    always @(posedge STROBE)
        COMP <= level > THRESHOLD;

endmodule
