"""Fundamental leakage under mismatch: each sample's core imbalance, turned into output rejection by the model.

One short transient of the macro's output path gives each core's
fundamental and second harmonic at its centre tap against its own tank
voltage. An AC run of the buffer alone gives its gain at both frequencies.
The compiled model then sums the taps through the buffer.
"""

import numpy as np

from measure.spectrum import mean_frequency, phasor, rejection_db, trapezoidal_frequency

from .circuit import IREF, checked, line_guess, tran
from .common import BenchError, main, report, values
from .model_va import evaluate, parameter_defaults

# Mid band. The search picks codes 2 to 4 over the corners, and the taps'
# imbalance hardly depends on the code, so one code serves every sample.
CODE = 3
VTUNE = 0.55

SETTLE = 2.5e-9
WINDOW = 1e-9
KICK = "pwl(0 0 10p 20u 20p 0)"
NAMES = ("tpa", "tna", "tpb", "tnb", "cta", "ctb", "rfout")

# The figure is a ratio of harmonics that the taps and the tanks share, so
# the trapezoidal rule's 0.19 % frequency error at 2 ps cancels in it. Only the
# buffer's AC gain is read at a frequency, the corrected one.
STEP = 2e-12


def tank_block(setting, code=CODE):
    """The output path of the macro in ``code``: both cores with the bias
    block, the transformer, the traps, the buffer and its load, kicked so that
    every sample starts alike. The detectors, comparator and logic play no
    part in the leakage and are left out, which halves the run."""
    vdd = setting.vdd
    bits = "\n".join(f"VB{bit} b{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(3))
    return line_guess(setting, "") + f"""
VDD vdd 0 {vdd}
IIREF vdd iref {IREF}
VVT vtune 0 {VTUNE}
{bits}
XBIAS iref vdd tailg vb_var vb_buf vb_det vdd 0 bias
XCA tpa tna vtune vb_var b0 b1 b2 tailg vdd vdd 0 vco_core
XCB tpb tnb vtune vb_var b0 b1 b2 tailg vdd vdd 0 vco_core
XX tpa tna cta tpb tnb ctb xfmr
XTA cta vdd trap
XTB ctb vdd trap
XBUF cta ctb rfout vb_buf vdd vdd 0 buffer
RLOAD rfout 0 50

* the macro's wire loads on these nets
CW1 tpa 0 5f
CW2 tna 0 5f
CW3 tpb 0 5f
CW4 tnb 0 5f
CW5 cta 0 20f
CW6 ctb 0 20f
CW7 rfout 0 10f

IKICKA tna tpa {KICK}
IKICKB tnb tpb {KICK}
"""


def buffer_block(setting):
    """The buffer and its bias, both inputs driven in phase from the taps' supply level."""
    vdd = setting.vdd
    return f"""
VDD vdd 0 {vdd}
IIREF vdd iref {IREF}
XBIAS iref vdd tailg vb_var vb_buf vb_det vdd 0 bias
XBUF in in out vb_buf vdd vdd 0 buffer
VIN in_source 0 dc {vdd} ac 1
RIN in_source in 1
RLOAD out 0 50
CW7 out 0 10f
"""


def deck(setting):
    body = tank_block(setting) + tran(SETTLE, STEP)
    saved = " ".join(f"v({node})" for node in NAMES)
    body += f"""
.save {saved}
.control
run
wrdata leakage_taps.txt {saved}
.endc
"""
    return setting.deck("leakage, output path", body)


def gain_deck(setting, frequency):
    body = buffer_block(setting) + f"""
.control
ac lin 3 {frequency:.9g} {frequency * 1.001:.9g}
let gain_f1 = abs(v(out)[0])
echo RESULT gain_f1 $&gain_f1
ac lin 3 {2 * frequency:.9g} {2 * frequency * 1.001:.9g}
let gain_f2 = abs(v(out)[0])
echo RESULT gain_f2 $&gain_f2
.endc
"""
    return setting.deck("leakage, buffer gain", body)


def imbalance(time, waves, start, stop):
    """Model parameters of the taps: each core's fundamental (eps) and second
    harmonic (eta) at its tap over core A's tank amplitude, in the phase of
    its own tank, and core B's tank phase against core A's (phi_ab)."""
    tanks = {core: waves[f"tp{core}"] - waves[f"tn{core}"] for core in "ab"}
    frequency = checked(mean_frequency, time, tanks["a"], start, stop)
    phasors = {core: checked(phasor, time, tank, frequency, start, stop) for core, tank in tanks.items()}
    reference = abs(phasors["a"])
    if not reference > 0:
        raise BenchError("core A's tank does not oscillate")
    angles = {core: np.angle(value) for core, value in phasors.items()}
    parameters = {}
    for core, angle in angles.items():
        tap = waves[f"ct{core}"]
        first = checked(phasor, time, tap, frequency, start, stop) * np.exp(-1j * angle) / reference
        second = checked(phasor, time, tap, 2 * frequency, start, stop, frequency) * np.exp(-2j * angle) / reference
        parameters.update(
            {
                f"eps_{core}_re": first.real,
                f"eps_{core}_im": first.imag,
                f"eta_{core}_re": second.real,
                f"eta_{core}_im": second.imag,
            }
        )
    parameters["phi_ab"] = float(np.angle(np.exp(1j * (angles["b"] - angles["a"]))))
    return frequency, reference, parameters


def bench(setting):
    setting.run("leakage_taps", deck(setting))
    record = setting.waves("leakage_taps", list(NAMES))
    start = SETTLE - WINDOW
    frequency, amplitude, parameters = imbalance(record.time, record, start, SETTLE)
    corrected = checked(trapezoidal_frequency, record.time, frequency, start, SETTLE)

    gains = values(setting.run("leakage_gain", gain_deck(setting, corrected)), ["gain_f1", "gain_f2"])
    parameters.update(gains)

    # The tank's terms stay at the model's defaults: they set frequency and
    # noise, not the ratio of the two harmonics.
    model = evaluate(setting.folder / "model_va", {**parameter_defaults(), **parameters}, [(CODE, VTUNE)], setting.temp)
    # the same run's load, for comparison only
    direct = checked(rejection_db, record.time, record["rfout"], frequency, 2, 1, start, SETTLE)
    eps = [abs(complex(parameters[f"eps_{core}_re"], parameters[f"eps_{core}_im"])) for core in "ab"]
    report(
        h1_rej_db=model.h1rej_db,
        h1_rej_load_db=direct,
        tap_imbalance_a_pct=eps[0] * 100,
        tap_imbalance_b_pct=eps[1] * 100,
        phi_ab_deg=np.degrees(parameters["phi_ab"]),
        tank_amplitude_v=amplitude,
        f0_ghz=corrected / 1e9,
        buffer_gain_f1=gains["gain_f1"],
        buffer_gain_f2=gains["gain_f2"],
        cpu_s=setting.cpu_seconds,
    )


if __name__ == "__main__":
    main(bench)
