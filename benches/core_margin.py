"""Start-up margin of one drawn core on the lumped transformer, biased by the bias block.

Core A is the cell under test and its twin B sits on the other coil with its tail
off. Both take their tail gate and varactor bias from the schematic bias block,
fed from the 50 uA reference, so the operating point is the macro's. The margin
is read as in the macro's margin bench, from the same AC runs and formula.
"""

from .circuit import band_inputs, logic_input, set_input, sources
from .common import ROOT, BenchError, main, report
from .margin import CODES, SWEEP, TUNING, admittance, admittance_lines, margin_ratio

BIAS = ROOT / "build/xschem/bias.spice"
TANK = ("tpa", "tna")
# The macro's sweep, extended downwards on its 0.4 GHz grid. The first drawn
# core resonated below 10.5 GHz at code 7, and the wider sweep keeps room for
# such a shift (the present core crosses resonance at 11.3 to 13.3 GHz).
SWEEP_DOWN = (9.3e9, SWEEP[1], 14)

# bias block, both cores on the transformer, the macro's tank-node wire loads and the drive
FIXTURE = """
XBIAS iref en_rf tailg vb_var vb_buf vb_det vdd 0 bias
XCA tpa tna vtune vb_var b0 b1 b2 tailg en_a vdd 0 vco_core
XCB tpb tnb vtune vb_var b0 b1 b2 tailg en_b vdd 0 vco_core
XX tpa tna cta tpb tnb ctb xfmr
XTA cta vdd trap
XTB ctb vdd trap
CW1 tpa 0 5f
CW2 tna 0 5f
CW3 tpb 0 5f
CW4 tnb 0 5f
IDRIVE tna tpa dc 0 ac 1
"""


def deck_body(setting):
    # the shared sources also bring the threshold and the 50 ohm load, which stay unused here
    body = f".include {BIAS}\n" + sources(setting, TUNING[0], prefix="") + band_inputs(0, setting)
    for node, level in (("en_a", 0), ("en_b", 0), ("en_rf", 1)):
        body += logic_input(node, level, setting)
    body += FIXTURE + ".options noopiter\n"

    lines = []
    runs = []
    for code in CODES:
        for bit in range(3):
            lines += set_input(f"b{bit}", (code >> bit) & 1, setting)
        for vtune in TUNING:
            lines.append(f"alter vvt dc = {vtune}")
            for tails in ("off", "on"):
                lines += set_input("en_a", int(tails == "on"), setting)
                name = f"y_{code}_{round(vtune * 100)}_{tails}"
                lines += admittance_lines(name, TANK, SWEEP_DOWN)
                runs.append((code, vtune, tails, name))
    return body + ".control\n" + "\n".join(lines) + "\n.endc\n", runs


def bench(setting):
    if not BIAS.is_file():
        raise BenchError(f"{BIAS} is missing, run make netlists")
    body, runs = deck_body(setting)
    setting.run("core_margin", setting.deck("core margin, one drawn core", body))
    loaded = {(code, vtune, tails): admittance(setting, name) for code, vtune, tails, name in runs}

    worst = {}
    for code in CODES:
        for vtune in TUNING:
            ratio = margin_ratio(loaded[(code, vtune, "on")], loaded[(code, vtune, "off")], f"code {code}, {vtune} V")
            worst[code] = min(worst.get(code, ratio), ratio)
    figures = {"ratio": min(worst.values())}
    figures.update({f"ratio_code{code}": value for code, value in worst.items()})
    figures["cpu_s"] = setting.cpu_seconds
    report(**figures)


if __name__ == "__main__":
    main(bench)
