"""VCO model: parameters from block runs at the corner, then the compiled model against the whole circuit.

The tank equation f = 1 / (2 pi sqrt(L C)) is filled from runs of single
blocks whose pins the bench drives itself: one extracted core with the bias
block (its small-signal capacitance against VTUNE and for each band code,
its loss and noise), both cores on the bias block (the noise of the control
line and of the tail line), the transformer (the even-mode inductance), the
pair leaf (flicker corner), the tail leaf (its own noise at the gate) and a
pair of settled runs of both cores on the transformer and traps with a
bench current each way into the tail line (K_tail). The whole circuit at
0.55 V in the chosen code gives one fixed capacitance and the tank
amplitude. The rest of the sweep is only compared with, never fitted to,
so a fault that bends the tuning curve shows as model error.
"""

import numpy as np
from scipy.optimize import curve_fit

from measure.band import BAND_BOTTOM, BAND_TOP
from measure.phasenoise import BOLTZMANN, control_dbc, mean_gate_density, pushing_dbc, pushing_gain
from measure.spectrum import mean_frequency, trapezoidal_frequency

from . import band
from .circuit import IREF, checked, core_net, leaf, line_guess, pair_leaf, tran
from .common import BenchError, main, report, values
from .leakage import tank_block
from .model_va import PARAMETERS, evaluate, parameter_defaults
from .phasenoise import (
    FLICKER_SWEEP,
    LEAF_DEVICE,
    LINE_CURRENT,
    NOISE_INPUT,
    TAIL_DEVICES,
    control_voltage,
    flicker_corner,
)
from .tuning import SWEEP

# Small-signal sweep of the core. It reaches past the tuning range by the
# varactor's swing, which is about 0.75 V at tt.
CV_SWEEP = tuple(round(-0.85 + 0.05 * step, 2) for step in range(57))
MIDDLE = 0.55
CODES = range(8)
LOW_FREQUENCY = 1e9
FIT_ERROR = 1e-15
KVCO_STEP = 0.01


def core_admittance_lines(label, frequency, gate):
    """One AC point of the core's differential admittance, and its varactor gate's share of the swing."""
    return [
        f"ac lin 3 {frequency:.9g} {frequency * 1.001:.9g}",
        "let ydiff = (i(vtn) - i(vtp)) / 2",
        f"let cap_{label} = imag(ydiff[0]) / (2 * pi * {frequency:.9g})",
        f"let cond_{label} = real(ydiff[0])",
        f"let gate_{label} = abs(v(xcore.{gate})[0]) / 0.5",
        f"echo RESULT cap_{label} $&cap_{label}",
        f"echo RESULT cond_{label} $&cond_{label}",
        f"echo RESULT gate_{label} $&gate_{label}",
    ]


def noise_lines(label, frequency):
    """Noise voltage of the probed core across its noiseless probe, and the
    probe's impedance, at one frequency."""
    sweep = f"lin 3 {frequency:.9g} {frequency * 1.001:.9g}"
    return [
        f"noise v(ptp, ptn) VNOISEIN {sweep}",
        # a noise run ends in its integrated plot, just after its spectrum
        "setplot previous",
        f"let vnoise_{label} = onoise_spectrum[0]",
        f"echo RESULT vnoise_{label} $&vnoise_{label}",
        f"ac {sweep}",
        f"let zprobe_{label} = abs(v(ptp)[0] - v(ptn)[0])",
        f"echo RESULT zprobe_{label} $&zprobe_{label}",
    ]


def block_deck(setting, code, frequency, offset):
    """Block runs at the corner, at the tank frequency ``frequency`` (Hz) and the model's offset ``offset`` (Hz)."""
    vdd = setting.vdd
    bits = "\n".join(f"VB{bit} b{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(3))
    body = f"""
{line_guess(setting, '')}VDD vdd 0 {vdd}
IIREF vdd iref {IREF}
VEN en 0 {vdd}
VVT vtune 0 {MIDDLE}
{bits}

* core with its pins driven
XBIAS iref vdd tailg vb_var vb_buf vb_det vdd 0 bias
XCORE tp tn vtune vb_var b0 b1 b2 tailg en vdd 0 vco_core
VTP tp 0 dc {vdd} ac 0.5
VTN tn 0 dc {vdd} ac 0.5 180

* the same core fed through ideal chokes, for its noise across a noiseless probe
IPIREF vdd piref {IREF}
{line_guess(setting, 'p')}XPBIAS piref vdd ptailg pvb_var pvb_buf pvb_det vdd 0 bias
XPROBED ptp ptn vtune pvb_var b0 b1 b2 ptailg en vdd 0 vco_core
LPP vdd ptp 1u
LPN vdd ptn 1u
RPROBE ptp ptn 100 noisy=0
IPROBE ptn ptp dc 0 ac 1
VNOISEIN noise_in 0 dc 0 ac 1
RNOISEIN noise_in 0 1k

* coil driven in the even mode
XCOIL la lna 0 lb lnb 0 xfmr
ILA lna la dc 0 ac 1
ILB lnb lb dc 0 ac 1

* pair leaf at the core's tank and tail voltages
{pair_leaf()}
XLEAF leaf_drain leaf_drain leaf_tail 0 pair_leaf
RLEAF leaf_tail leaf_source 1
VLEAFD leaf_drain 0 dc 0
VLEAFS leaf_source 0 dc 0

* tail leaf at the core's gate and tail voltages, its current read across a noiseless 1 ohm
{leaf("tail")}
XTLEAF tleaf_tail tleaf_gate vdd vdd 0 tail_leaf
RTLEAF tleaf_tail tleaf_sense 1 noisy=0
VTLEAFT tleaf_sense 0 dc 0
VTLEAFG tleaf_gate 0 dc 0 ac 1
"""
    tail = "xcore." + core_net(setting, "tail")
    gate = core_net(setting, "gp")
    lines = [
        # operating point and the leaves' bias
        "op",
        "let leaf_drain = v(tp)",
        f"let leaf_source = v({tail})",
        "let tleaf_gate = v(tailg)",
        "alter vleafd dc = $&leaf_drain",
        "alter vleafs dc = $&leaf_source",
        "alter vtleafg dc = $&tleaf_gate",
        "alter vtleaft dc = $&leaf_source",
        # capacitance in the chosen code at 0.55 V, tails on and off
        *core_admittance_lines("middle", frequency, gate),
        *noise_lines("on", frequency),
        "alter ven dc = 0",
        *core_admittance_lines("off", frequency, gate),
        *noise_lines("off", frequency),
        f"alter ven dc = {vdd}",
    ]

    # capacitance of every code at 0.55 V
    for number in CODES:
        lines += [f"alter vb{bit} dc = {vdd * ((number >> bit) & 1)}" for bit in range(3)]
        lines += core_admittance_lines(f"code{number}", frequency, gate)

    # capacitance against VTUNE in code 0
    lines += [f"alter vb{bit} dc = 0" for bit in range(3)]
    for index, vtune in enumerate(CV_SWEEP):
        lines.append(f"alter vvt dc = {vtune}")
        lines += core_admittance_lines(f"cv{index}", frequency, gate)
    lines.append(f"alter vvt dc = {MIDDLE}")

    # coil: inductance well below resonance, loss at the tank frequency
    lines += [
        f"ac lin 3 {LOW_FREQUENCY:.9g} {LOW_FREQUENCY * 1.001:.9g}",
        f"let l_even = imag(v(la)[0] - v(lna)[0]) / (2 * pi * {LOW_FREQUENCY:.9g})",
        "echo RESULT l_even $&l_even",
        f"ac lin 3 {frequency:.9g} {frequency * 1.001:.9g}",
        "let coil_cond = real(1 / (v(la)[0] - v(lna)[0]))",
        "echo RESULT coil_cond $&coil_cond",
    ]

    # pair leaf's drain noise, read across 1 ohm
    low, high = FLICKER_SWEEP
    lines += [
        f"noise v(leaf_tail, leaf_source) VNOISEIN dec 5 {low:.6g} {high:.6g} 1",
        "setplot previous",
        f"wrdata model_flicker.txt onoise_{LEAF_DEVICE}",
    ]

    # tail leaf's own noise at its gate, at the model's offset
    lines += [
        f"noise v(tleaf_tail, tleaf_sense) VTLEAFG lin 3 {offset:.9g} {offset * 1.001:.9g}",
        "setplot previous",
        "let v_device = inoise_spectrum[0]",
        "echo RESULT v_device $&v_device",
    ]
    body += ".control\n" + "\n".join(lines) + "\n.endc\n"
    return setting.deck("model block runs", body)


def control_deck(setting, code, offset):
    """Noise of core A's control voltage (mean gate against VS) and of the
    tail line at the tail gates, at ``offset`` Hz.

    We take both extracted cores on one bias block here, not the single core
    of block_deck, because the cores share VB_VAR and the second core's feeds
    load it. The VTUNE pin is fed through the same 1 kohm and 1 pF as in the
    macro's benches, because that resistor's noise reaches VS. On the first
    drawn network one core with an ideal VTUNE source read 47 nV/sqrt(Hz) at
    tt where the macro reads 43. The tank pins sit at VDD, as the coil holds
    them there far below its resonance.
    """
    vdd = setting.vdd
    bits = "\n".join(f"VB{bit} b{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(3))
    body = f"""
{line_guess(setting, '')}VDD vdd 0 {vdd}
IIREF vdd iref {IREF}
RIREF vdd iref 1meg
VEN en 0 {vdd}
VVT vtune_source 0 {MIDDLE}
RVT vtune_source vtune 1k
CVT vtune 0 1p
{bits}
XBIAS iref vdd tailg vb_var vb_buf vb_det vdd 0 bias
XCA vdd vdd vtune vb_var b0 b1 b2 tailg en vdd 0 vco_core
XCB vdd vdd vtune vb_var b0 b1 b2 tailg en vdd 0 vco_core
BCTRL ctrl 0 v={control_voltage(setting, ["xca"])}
{NOISE_INPUT}
.control
noise v(ctrl) VNOISEIN lin 3 {offset:.9g} {offset * 1.001:.9g}
setplot previous
let v_ctrl = onoise_spectrum[0]
echo RESULT v_ctrl $&v_ctrl
noise v(tailg) VNOISEIN lin 3 {offset:.9g} {offset * 1.001:.9g}
setplot previous
let v_line = onoise_spectrum[0]
echo RESULT v_line $&v_line
.endc
"""
    return setting.deck("control-line noise, both cores", body)


def pushing_deck(setting, code, current, name):
    """The leakage bench's output path in ``code`` at 0.55 V, kicked and
    settled, with ``current`` (A) into the bias block's tail line on the
    diode's side of its filter. The record holds core A's tank and the tail
    gates' line.

    The detectors are left out, since the two runs are read for a
    difference. The line's filter settles over tens of microseconds, so the
    bench current is in the operating point and the line starts where it
    stays.
    """
    body = tank_block(setting, code) + f"""
ILINE 0 xbias.tailline dc {current:.6g}
{tran(band.SETTLE, band.STEP)}
.save v(tpa) v(tna) v(tailg)
.control
run
wrdata {name}.txt v(tpa)-v(tna) v(tailg)
.endc
"""
    return name, setting.deck(f"tail-line pushing, {current * 1e6:+.3g} uA", body)


def tail_gain(setting, code):
    """K_tail at the output in Hz/V, from the two settled runs of pushing_deck,
    and the line's two levels at the tail gates."""
    runs = [pushing_deck(setting, code, -LINE_CURRENT, "model_tail_down")]
    runs.append(pushing_deck(setting, code, LINE_CURRENT, "model_tail_up"))
    setting.run_together(runs)
    start = band.SETTLE - band.WINDOW
    frequencies, levels = [], []
    for name, _ in runs:
        record = setting.waves(name, ["tank", "line"])
        tank = checked(mean_frequency, record.time, record["tank"], start, band.SETTLE)
        frequencies.append(2 * checked(trapezoidal_frequency, record.time, tank, start, band.SETTLE))
        levels.append(float(np.mean(record["line"][record.time >= start])))
    return checked(pushing_gain, frequencies, levels), levels


def smooth_cv(vtune, base, slope, step1, middle1, width1, step2, middle2, width2):
    """The model's small-signal capacitance against VTUNE (bitchirp_vco's c_ss)."""
    return (
        base
        + slope * (vtune - MIDDLE)
        - step1 * (1 + np.tanh((vtune - middle1) / width1)) / 2
        - step2 * (1 + np.tanh((vtune - middle2) / width2)) / 2
    )


def fit_cv(vtune, capacitance):
    """Parameters of smooth_cv for a measured C-V curve, in farads and volts."""
    vtune = np.asarray(vtune, dtype=float)
    scaled = np.asarray(capacitance, dtype=float) * 1e15
    if vtune.shape != scaled.shape or vtune.size < 10 or not np.all(np.isfinite(scaled)):
        raise BenchError("C-V record is too short or not finite")
    drop = scaled[0] - scaled[-1]
    if not drop > 0:
        raise BenchError(f"core capacitance does not fall with VTUNE ({scaled[0]:.4g} to {scaled[-1]:.4g} fF)")
    # the steep step of inversion and a softer one below it
    start = [scaled[np.argmin(abs(vtune - MIDDLE))], -1.0, 0.5 * drop, 0.5, 0.07, 0.2 * drop, 0.35, 0.14]
    lower = [0, -np.inf, 0, -0.5, 0.02, 0, -0.5, 0.02]
    upper = [np.inf, np.inf, 2 * drop, 1.5, 0.5, 2 * drop, 1.5, 0.5]
    try:
        fitted, _ = curve_fit(smooth_cv, vtune, scaled, p0=start, bounds=(lower, upper), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"C-V fit failed: {error}") from None
    error = np.max(np.abs(smooth_cv(vtune, *fitted) - scaled)) * 1e-15
    base, slope, step1, middle1, width1, step2, middle2, width2 = fitted
    return {
        "cv_base": base * 1e-15,
        "cv_slope": slope * 1e-15,
        "cv_step1": step1 * 1e-15,
        "cv_mid1": middle1,
        "cv_width1": abs(width1),
        "cv_step2": step2 * 1e-15,
        "cv_mid2": middle2,
        "cv_width2": abs(width2),
    }, error


def kvco_spread(vtune, frequency, low=BAND_BOTTOM, high=BAND_TOP):
    """Largest departure of K_VCO from its mean, in %, where the output lies from ``low`` to ``high``."""
    vtune, frequency = np.asarray(vtune, dtype=float), np.asarray(frequency, dtype=float)
    gain = np.gradient(frequency, vtune)
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 3:
        raise BenchError("fewer than three model points lie in the band")
    mean = gain[inside].mean()
    if not mean > 0:
        raise BenchError(f"K_VCO averages {mean:.4g} Hz/V over the band")
    return float(np.max(np.abs(gain[inside] / mean - 1)) * 100), float(mean)


def bench(setting):
    choice, _, table = band.search(setting)
    code = choice.code

    # the whole circuit's sweep in the chosen code, three points from the search
    measured = dict(zip(band.POINTS, table[code]))
    rest = [(code, vtune) for vtune in SWEEP if vtune not in measured]
    swept = band.settled_frequencies(setting, rest, prefix="model")
    measured.update({vtune: value for (_, vtune), value in swept.items()})

    # 0.55 V gives the amplitude too
    amplitude = band.settled_tank(setting, code, MIDDLE)[1]
    tank_frequency = measured[MIDDLE] / 2

    # block runs
    offset = parameter_defaults()["offset"]
    log = setting.run("model_blocks", block_deck(setting, code, tank_frequency, offset))
    names = ["cond_middle", "gate_middle", "cond_off", "l_even", "coil_cond", "v_device"]
    names += [f"{kind}_{state}" for kind in ("vnoise", "zprobe") for state in ("on", "off")]
    names += [f"cap_code{number}" for number in CODES] + [f"cap_cv{index}" for index in range(len(CV_SWEEP))]
    found = values(log, names)
    flicker = setting.waves("model_flicker", ["density"])
    corner = checked(flicker_corner, flicker.time, flicker["density"] ** 2)

    parameters, fit_error = fit_cv(CV_SWEEP, [found[f"cap_cv{index}"] for index in range(len(CV_SWEEP))])
    if fit_error > FIT_ERROR:
        raise BenchError(f"the model's C-V form misses the core by {fit_error * 1e15:.3g} fF")
    code_zero = found["cap_code0"]
    for number in CODES[1:]:
        parameters[f"c_code{number}"] = found[f"cap_code{number}"] - code_zero

    # each varactor gate swings with its tank node through the coupling cap
    swing = found["gate_middle"] * amplitude / 2
    l_even = found["l_even"]
    if not (l_even > 0 and amplitude > 0 and 0 < found["gate_middle"] < 1):
        raise BenchError(
            f"block runs gave L {l_even:.4g} H, amplitude {amplitude:.4g} V, gate share {found['gate_middle']:.4g}"
        )

    # tank loss, noise factor and Q for Leeson's estimate
    temperature = setting.temp + 273.15
    coil_noise = 4 * BOLTZMANN * temperature * found["coil_cond"]
    loss = found["cond_off"] + found["coil_cond"]
    tank_r = 1 / loss
    tank_q = tank_r / (2 * np.pi * tank_frequency * l_even)
    current = {state: (found[f"vnoise_{state}"] / found[f"zprobe_{state}"]) ** 2 for state in ("on", "off")}
    noise_factor = 1 + (current["on"] - current["off"]) / (current["off"] + coil_noise)
    if not (loss > 0 and noise_factor >= 1):
        raise BenchError(f"tank loss {loss:.4g} S and noise factor {noise_factor:.4g} from the block runs")

    # control and tail lines at the model's offset
    lines = values(setting.run("model_control", control_deck(setting, code, offset)), ["v_ctrl", "v_line"])
    v_ctrl, v_line = lines["v_ctrl"], lines["v_line"]
    if not v_ctrl > 0:
        raise BenchError(f"control-line noise of {v_ctrl:.4g} V/sqrt(Hz) from the block run")
    v_device = found["v_device"]
    v_tail = checked(mean_gate_density, v_line, v_device, TAIL_DEVICES)
    k_tail, levels = tail_gain(setting, code)

    parameters.update(
        l_even=l_even,
        c_fixed=0.0,
        swing=swing,
        amplitude=amplitude,
        tank_r=tank_r,
        tank_q=tank_q,
        noise_factor=noise_factor,
        flicker_corner=corner,
        v_ctrl=v_ctrl,
        k_tail=k_tail,
        v_tail=v_tail,
    )

    # the one fixed capacitance, from the whole circuit at 0.55 V
    folder = setting.folder / "model_va"
    unfixed = evaluate(folder, with_defaults(parameters), [(code, MIDDLE)], setting.temp)
    capacitance = 1 / (l_even * (np.pi * measured[MIDDLE]) ** 2)
    parameters["c_fixed"] = capacitance - 1 / (l_even * (np.pi * unfixed.frequencies[(code, MIDDLE)]) ** 2)
    parameters = with_defaults(parameters)
    write_parameters(setting.folder / "model_parameters.txt", parameters, code)

    # the compiled model against the sweep, and its K_VCO over a fine grid
    fine = [round(SWEEP[0] + KVCO_STEP * step, 3) for step in range(round((SWEEP[-1] - SWEEP[0]) / KVCO_STEP) + 1)]
    model = evaluate(folder, parameters, [(code, MIDDLE), *[(code, vtune) for vtune in fine]], setting.temp)
    errors = [model.frequencies[(code, vtune)] / measured[vtune] - 1 for vtune in SWEEP]
    spread, gain = kvco_spread(fine, [model.frequencies[(code, vtune)] for vtune in fine])
    worst = int(np.argmax(np.abs(errors)))

    report(
        freq_err_pct=max(abs(error) for error in errors) * 100,
        kvco_spread_pct=spread,
        pn_1mhz_dbc=model.pn_dbc,
        pn_ctrl_dbc=checked(control_dbc, offset, model.kvco, v_ctrl),
        pn_tail_dbc=checked(pushing_dbc, offset, k_tail, v_tail),
        model_v_ctrl_nv=v_ctrl * 1e9,
        model_v_tail_nv=v_tail * 1e9,
        model_v_tail_line_nv=v_line * 1e9,
        model_v_tail_device_nv=v_device * 1e9,
        model_kvco_ghz_per_v=model.kvco / 1e9,
        model_ktail_ghz_per_v=k_tail / 1e9,
        tail_line_step_mv=(levels[1] - levels[0]) * 1e3,
        band_code=code,
        worst_error_vtune=SWEEP[worst],
        worst_error_signed_pct=errors[worst] * 100,
        kvco_mean_ghz_per_v=gain / 1e9,
        l_even_nh=l_even * 1e9,
        c_fixed_ff=parameters["c_fixed"] * 1e15,
        cv_fit_error_ff=fit_error * 1e15,
        swing_v=swing,
        tank_amplitude_v=amplitude,
        tank_r_ohm=tank_r,
        core_conductance_on_ms=found["cond_middle"] * 1e3,
        tank_q=tank_q,
        noise_factor=noise_factor,
        pair_leaf_flicker_corner_mhz=corner / 1e6,
        **{f"f_{round(vtune * 100):03d}_ghz": measured[vtune] / 1e9 for vtune in SWEEP},
        **{f"model_{round(vtune * 100):03d}_ghz": model.frequencies[(code, vtune)] / 1e9 for vtune in SWEEP},
        cpu_s=setting.cpu_seconds,
    )


def with_defaults(parameters):
    """The block-run parameters over the model's own defaults (quadrature
    points, bit threshold, phase reference, Leeson's offset) and, at nominal,
    the leakage terms that the leakage bench sets."""
    return {**parameter_defaults(), **LEAKAGE_DEFAULTS, **parameters}


# A balanced macro: a trace of fundamental at the taps, equal second harmonics.
LEAKAGE_DEFAULTS = {
    "eps_a_re": 1e-9,
    "eps_a_im": 0.0,
    "eps_b_re": 0.0,
    "eps_b_im": 0.0,
    "eta_a_re": 1.0,
    "eta_a_im": 0.0,
    "eta_b_re": 1.0,
    "eta_b_im": 0.0,
    "phi_ab": 0.0,
    "gain_f1": 1.0,
    "gain_f2": 1.0,
}


def write_parameters(path, parameters, code):
    lines = [f"{name} = {parameters[name]:.9g}" for name in PARAMETERS]
    lines.append(f"band_code = {code}")
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(bench)
