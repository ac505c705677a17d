"""Whole circuit in normal mode at VTUNE 0.55 V, in the band code chosen at the corner."""

import numpy as np

from measure.spectrum import harmonic_amplitude, mean_frequency, power_dbm

from . import band
from .circuit import (
    ANALOG,
    WHOLE,
    WHOLE_ANALOG,
    WHOLE_TANKS,
    band_inputs,
    checked,
    logic_input,
    noise_density,
    noise_sources,
    pins,
    sources,
    tran,
)
from .common import BenchError, main, report
from .stress import largest_terminal_voltage, saved_nodes

PREFIX = WHOLE_ANALOG
TANKS = WHOLE_TANKS
TAPS = [f"{PREFIX}.cta", f"{PREFIX}.ctb"]
# vectors of main.txt, in the order they are written
RECORD = ["tank", "rfout", "supply", *TAPS]
STOP = 24e-9
WINDOW = 3e-9


def common_mode(setting, code, vtune):
    """Peak of the centre-tap impedance (both taps driven in phase), tails off."""
    body = sources(setting, vtune) + band_inputs(code, setting)
    for node, level in (("en_a", 0), ("en_b", 0), ("en_rf", 1), ("strobe", 0)):
        body += logic_input(node, level, setting)
    body += ANALOG + "\nICMA 0 xana.cta dc 0 ac 1\nICMB 0 xana.ctb dc 0 ac 1\n"
    name = f"cm_{code}_{round(vtune * 100)}"
    body += f"""
.control
op
ac lin 301 10e9 40e9
wrdata {name}.txt mag(v(xana.cta))
.endc
"""
    setting.run(name, setting.deck("common-mode network", body))
    record = setting.waves(name, ["z"])
    frequency, impedance = record.time, record["z"]
    peak = int(np.argmax(impedance))
    if peak in (0, impedance.size - 1):
        raise BenchError(f"common-mode peak at the edge of the sweep, {frequency[peak] / 1e9:.1f} GHz")
    at_fundamental = float(np.interp(12.1e9, frequency, impedance))
    return frequency[peak], impedance[peak], at_fundamental


def bench(setting):
    density = noise_density(setting)
    choice, _, _ = band.search(setting)
    code = choice.code

    # whole circuit, normal mode
    vectors = [f"v({TANKS[0][0]})-v({TANKS[0][1]})", "v(rfout)", "i(VDD)"] + [f"v({node})" for node in TAPS]
    inner = saved_nodes(setting, PREFIX)
    body = sources(setting, 0.55, prefix=f"{PREFIX}.") + pins(setting.vdd, code) + WHOLE + "\n"
    body += noise_sources(setting, density, TANKS) + tran(STOP)
    body += ".save " + " ".join(f"v({node})" for node in [*TANKS[0], "rfout", *TAPS, *inner]) + " i(VDD)\n"
    body += f"""
.control
run
wrdata main.txt {' '.join(vectors)}
wrdata stress.txt {' '.join(f"v({node})" for node in inner)}
.endc
"""
    setting.run("main", setting.deck("bitchirp main", body, logic=True))
    record = setting.waves("main", RECORD)
    time = record.time
    start = STOP - WINDOW

    tank = checked(mean_frequency, time, record["tank"], start, STOP)
    fout = 2 * tank
    second = checked(harmonic_amplitude, time, record["rfout"], fout, start, STOP, base_frequency=tank)
    first = checked(harmonic_amplitude, time, record["rfout"], tank, start, STOP, base_frequency=tank)
    inside = (time >= start) & (time <= STOP)
    supply = -np.trapezoid(record["supply"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    tap_a = checked(harmonic_amplitude, time, record[TAPS[0]], fout, start, STOP, base_frequency=tank)
    tap_b = checked(harmonic_amplitude, time, record[TAPS[1]], fout, start, STOP, base_frequency=tank)
    stress = largest_terminal_voltage(setting, setting.waves("stress", inner), PREFIX)

    peaks = [common_mode(setting, c, v) for c in (0, 7) for v in (0.15, 0.95)]
    report(
        f_out_ghz=fout / 1e9,
        p_out_dbm=checked(power_dbm, second),
        h1_rej_db=20 * np.log10(second / first),
        p_supply_mw=supply * setting.vdd * 1e3,
        band_code=code,
        tap_2f_a_mv=tap_a * 1e3,
        tap_2f_b_mv=tap_b * 1e3,
        cm_peak_low_ghz=min(p[0] for p in peaks) / 1e9,
        cm_peak_high_ghz=max(p[0] for p in peaks) / 1e9,
        cm_peak_ohm=min(p[1] for p in peaks),
        cm_rejection_12g_db=min(20 * np.log10(p[1] / p[2]) for p in peaks),
        core_vmax_v=stress,
        cpu_s=setting.cpu_seconds,
    )


if __name__ == "__main__":
    main(bench)
