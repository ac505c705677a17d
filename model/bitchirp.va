// bitchirp_vco: behavioural model of the push-push VCO, fitted at each corner

`include "constants.vams"
`include "disciplines.vams"

module bitchirp_vco(vtune, b0, b1, b2, freq, phase, h1rej, pn, kvco);
    input vtune, b0, b1, b2;
    output freq, phase, h1rej, pn, kvco;
    electrical vtune, b0, b1, b2, freq, phase, h1rej, pn, kvco;
    electrical cycles;

    // tank
    parameter real l_even = 1.24e-9 from (0:inf);          // H, even-mode inductance of one core
    parameter real c_fixed = 15e-15;                       // F

    // varactor, small-signal fit at code 0
    parameter real cv_base = 126.2e-15;                    // F at 0.55 V
    parameter real cv_slope = -3.1e-15;                    // F/V
    parameter real cv_step1 = 9.5e-15;                     // F
    parameter real cv_mid1 = 0.488;                        // V
    parameter real cv_width1 = 0.069 from (0:inf);         // V
    parameter real cv_step2 = 4.1e-15;                     // F
    parameter real cv_mid2 = 0.34;                         // V
    parameter real cv_width2 = 0.138 from (0:inf);         // V

    // varactor, large-signal average
    parameter real swing = 0.4 from [0:inf);               // V, tank amplitude seen by the varactor
    parameter integer points = 64 from [3:inf);            // samples of one cycle

    // band code
    parameter real c_code1 = 7e-15;                        // F
    parameter real c_code2 = 14e-15;                       // F
    parameter real c_code3 = 21e-15;                       // F
    parameter real c_code4 = 28e-15;                       // F
    parameter real c_code5 = 35e-15;                       // F
    parameter real c_code6 = 42e-15;                       // F
    parameter real c_code7 = 49e-15;                       // F
    parameter real v_logic = 0.6;                          // V

    // phase
    parameter real f_ref = 24.125e9 from (0:inf);          // Hz, output frequency of zero phase slope

    // leakage, each ratio over the tank's differential voltage
    parameter real eps_a_re = 1e-3;                        // core A fundamental at its tap
    parameter real eps_a_im = 0;
    parameter real eps_b_re = -1e-3;                       // core B fundamental at its tap
    parameter real eps_b_im = 0;
    parameter real eta_a_re = 0.3;                         // core A second harmonic at its tap
    parameter real eta_a_im = 0;
    parameter real eta_b_re = 0.3;                         // core B second harmonic at its tap
    parameter real eta_b_im = 0;
    parameter real phi_ab = 0;                             // rad, tank B against tank A
    parameter real gain_f1 = 0.2 from [0:inf);             // V/V, buffer tap to load at f_tank
    parameter real gain_f2 = 3 from (0:inf);               // V/V, buffer tap to load at 2 f_tank

    // phase noise
    parameter real amplitude = 1.0 from (0:inf);           // V, peak tank amplitude
    parameter real tank_r = 600 from (0:inf);              // ohm, parallel tank resistance
    parameter real tank_q = 10 from (0:inf);               // loaded Q
    parameter real noise_factor = 2.5 from [1:inf);
    parameter real flicker_corner = 12e6 from [0:inf);     // Hz
    parameter real v_ctrl = 10e-9 from (0:inf);            // V/sqrt(Hz), one core's gates against VS at the offset
    parameter real k_tail = -4.4e9;                        // Hz/V at the output, against the tail gates' line
    parameter real v_tail = 1.1e-9 from (0:inf);           // V/sqrt(Hz), mean of the tail gates at the offset
    parameter real offset = 1e6 from (0:inf);              // Hz
    parameter integer cores = 2 from [1:inf);

    // SI 2019 value, as the Python phase-noise estimate uses
    localparam real boltzmann = 1.380649e-23;

    // The cycles node holds the phase in kilocycles, so that 20 us at 1 GHz
    // offset stays near 20 V and vntol is a thousandth of a cycle.
    localparam real cycle_unit = 1e3;
    localparam real phase_cap = 1e-9;

    integer code, index;
    real c_bank, theta, weight, weights, v, c_ss, c_var, c_tank;
    real f_tank, f_out, rate, hold, gain;
    real h1_re, h1_im, h2_re, h2_im, h1, h2;
    real power, l1, leeson, control, tail;

    analog begin
        // band code
        code = (V(b0) > v_logic) + 2 * (V(b1) > v_logic) + 4 * (V(b2) > v_logic);
        case (code)
            1: c_bank = c_code1;
            2: c_bank = c_code2;
            3: c_bank = c_code3;
            4: c_bank = c_code4;
            5: c_bank = c_code5;
            6: c_bank = c_code6;
            7: c_bank = c_code7;
            default: c_bank = 0;
        endcase

        // varactor over one cycle of the swing, cos^2 weighted
        c_var = 0;
        weights = 0;
        for (index = 0; index < points; index = index + 1) begin
            theta = 2 * `M_PI * index / points;
            v = V(vtune) + swing * sin(theta);
            c_ss = cv_base + cv_slope * (v - 0.55)
                - cv_step1 * (1 + tanh((v - cv_mid1) / cv_width1)) / 2
                - cv_step2 * (1 + tanh((v - cv_mid2) / cv_width2)) / 2;
            weight = cos(theta) * cos(theta);
            c_var = c_var + c_ss * weight;
            weights = weights + weight;
        end

        // Dividing by the weights' sum rather than points / 2 is the same
        // trapezoid rule for three or more points, and is exact at zero swing.
        c_var = c_var / weights;

        // tank and output frequency
        c_tank = c_fixed + c_var + c_bank;
        f_tank = 1 / (2 * `M_PI * sqrt(l_even * c_tank));
        f_out = 2 * f_tank;
        V(freq) <+ f_out / 1e9;

        // K_VCO at the output
        gain = ddx(f_out, V(vtune));
        V(kvco) <+ gain / 1e9;

        // The operating point holds the phase at zero, because a bare
        // integrator has no DC solution. ngspice runs the transient's own
        // operating point with analysis("tran") set, so $abstime tells it apart.
        hold = (analysis("static") || $abstime <= 0) ? 1 : 0;
        rate = hold ? 0 : f_out - f_ref;
        I(cycles) <+ phase_cap * (ddt(V(cycles)) - rate / cycle_unit) + hold * V(cycles);
        V(phase) <+ cycle_unit * V(cycles);

        // fundamental and second harmonic at the load
        h1_re = eps_a_re + eps_b_re * cos(phi_ab) - eps_b_im * sin(phi_ab);
        h1_im = eps_a_im + eps_b_re * sin(phi_ab) + eps_b_im * cos(phi_ab);
        h2_re = eta_a_re + eta_b_re * cos(2 * phi_ab) - eta_b_im * sin(2 * phi_ab);
        h2_im = eta_a_im + eta_b_re * sin(2 * phi_ab) + eta_b_im * cos(2 * phi_ab);
        h1 = gain_f1 * sqrt(h1_re * h1_re + h1_im * h1_im);
        h2 = gain_f2 * sqrt(h2_re * h2_re + h2_im * h2_im);

        // perfect cancellation reads 240 dB instead of infinity
        h1 = max(h1, 1e-12 * h2);
        V(h1rej) <+ 20 * log(h2 / h1);

        // Leeson, referred to the doubled output of the coupled cores
        power = amplitude * amplitude / (2 * tank_r);
        l1 = 10 * log(2 * noise_factor * boltzmann * $temperature / power
            * (1 + pow(f_tank / (2 * tank_q * offset), 2))
            * (1 + flicker_corner / offset));
        leeson = l1 + 20 * log(2) - 10 * log(cores);

        // control line, 20 log10(K_VCO v_ctrl / (sqrt(2) fm)), added in power
        control = pow(gain * v_ctrl / (sqrt(2) * offset), 2);

        // tail line, 20 log10(|K_tail| v_tail / (sqrt(2) fm)), added in power
        tail = pow(k_tail * v_tail / (sqrt(2) * offset), 2);
        V(pn) <+ 10 * log(pow(10, leeson / 10) + control + tail);
    end
endmodule
