"""Bench circuitry around the macro: sources with real impedance, loads and start-up noise."""

import numpy as np

from measure.waveform import MeasureError

from .common import ROOT, BenchError, values

IREF = 50e-6
THRESHOLD = 0.075
NOISE_BAND = (10.5e9, 13.5e9)
NOISE_SPACING = 100e6
TANKS = (("xana.tpa", "xana.tna"), ("xana.tpb", "xana.tnb"))
ANALOG = "XANA vdd 0 iref vtune b0 b1 b2 en_a en_b en_rf vth strobe comp rfout bitchirp_analog"
WHOLE = "XTOP vdd 0 iref vtune band0 band1 band2 en clk rst_n test vth rfout so so_valid done bitchirp"

# Inner nets of a core below its instance. The extracted core is flat, and
# signoff writes a net x3/vs of the schematic as x3_vs.
CORE_NETS = {
    False: {"tail": "tail", "vs": "x3.vs", "gp": "x3.gp", "gn": "x3.gn"},
    True: {"tail": "tail", "vs": "x3_vs", "gp": "x3_gp", "gn": "x3_gn"},
}
for name in ("leg", "dump", "enb"):
    CORE_NETS[False][name] = f"x2.{name}"
    CORE_NETS[True][name] = f"x2_{name}"
for bit in range(3):
    for side in "pn":
        CORE_NETS[False][f"s{bit}{side}"] = f"x4.s{bit}{side}"
        CORE_NETS[True][f"s{bit}{side}"] = f"x4_s{bit}{side}"


def leaf(name):
    """A leaf of the core's schematic as subcircuit NAME_leaf, for block runs at a core's operating point.

    The extracted core is flat and its devices are renumbered, so device
    figures such as gm, gds and flicker noise come from this copy of the
    leaf, biased at the voltages that the macro's operating point gives.
    """
    netlist = ROOT / "build/xschem/vco_core.spice"
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing, run make")
    text = netlist.read_text()
    start = text.find(f".subckt {name} ")
    end = text.find(".ends", start)
    if start < 0 or end < 0:
        raise BenchError(f"{netlist} holds no {name} subcircuit")
    return f".subckt {name}_leaf " + text[start + len(f".subckt {name} ") : end] + ".ends\n"


def pair_leaf():
    return leaf("pair")


def pair_leaf_bias(setting, label=""):
    """Control lines that solve the operating point and bias the pair leaf's
    sources VLEAFD and VLEAFS at core A's tank and tail voltages."""
    tail = f"xana.xca.{core_net(setting, 'tail')}"
    return [
        "op",
        f"let drain{label} = v(xana.tpa)",
        f"let source{label} = v({tail})",
        f"alter vleafd dc = $&drain{label}",
        f"alter vleafs dc = $&source{label}",
    ]


def core_net(setting, name):
    """A core's inner net in the netlist that the run simulates."""
    return CORE_NETS[setting.core_extracted][name]


# the analog macro inside WHOLE, and its tanks
WHOLE_ANALOG = "xtop.xana"
WHOLE_TANKS = tuple((f"{WHOLE_ANALOG}.tp{core}", f"{WHOLE_ANALOG}.tn{core}") for core in "ab")


LINES = ("tailg", "vb_var")


def line_levels(setting):
    """DC levels of the tail line and VB_VAR at the corner, as {net: volts},
    from an operating point of the bias block with both tail leaves on it,
    kept on ``setting``."""
    found = getattr(setting, "lines", None)
    if found is None:
        vdd = setting.vdd

        # vco_core's own configuration simulates the core alone
        bias = ROOT / "build/xschem/bias.spice"
        include = "" if ".subckt bias " in setting.netlist.read_text() else f".include {bias}\n"
        body = include + f"""
VDD vdd 0 {vdd}
IIREF vdd iref {IREF}
RIREF vdd iref 1meg
XBIAS iref vdd tailg vb_var vb_buf vb_det vdd 0 bias
{leaf("tail")}
XTA tail tailg vdd vdd 0 tail_leaf
XTB tail tailg vdd vdd 0 tail_leaf
VTAIL tail 0 {vdd / 2}
.control
op
let tailg = v(tailg)
let vb_var = v(vb_var)
echo RESULT tailg $&tailg
echo RESULT vb_var $&vb_var
.endc
"""
        found = values(setting.run("line_levels", setting.deck("bias line levels", body)), list(LINES))
        if not all(0 < level < vdd for level in found.values()):
            raise BenchError(f"bias lines at {found}")
        setting.lines = found
    return found


def line_guess(setting, prefix="xana."):
    """Starting guesses for the tail line and VB_VAR at their own levels,
    for the nets ``prefix`` + tailg and ``prefix`` + vb_var.

    Started from zero, Newton does not converge with the gates' leakage
    flowing through the lines' megohms, and every operating point falls back
    to gmin stepping. A guess within about 25 mV of the level lets Newton
    converge, and one 57 mV off does not.
    """
    levels = line_levels(setting)
    return ".nodeset " + " ".join(f"v({prefix}{net})={levels[net]:.4f}" for net in LINES) + "\n"


def sources(setting, vtune, threshold=THRESHOLD, prefix="xana."):
    """Supply, reference current, tuning voltage, comparator threshold, the
    50 ohm load and the bias lines' starting guesses."""
    vdd = setting.vdd
    return line_guess(setting, prefix) + f"""
VDD vdd 0 {vdd}
IIREF vdd iref {IREF}
RIREF vdd iref 1meg
VVT vtune_source 0 {vtune}
RVT vtune_source vtune 1k
CVT vtune 0 1p
VVTH vth_source 0 {vdd / 2 + threshold}
RVTH vth_source vth 1k
RLOAD rfout 0 50
"""


# frequency at which the held buffer's output is read, the tanks'
HOLD_FREQUENCY = 12e9


def held_drive(setting):
    """Output resistance and capacitance of a kit buffer (sg13g2_buf_1) holding
    1 and 0, as {level: (ohm, farad)}, from an AC run of the cell at the corner.

    The run is made once for each bench run and kept on ``setting``. At tt
    it reads 1.7 kohm high and 0.97 kohm low, about 1.7 fF, flat to 12 GHz
    within 7 %.
    """
    found = getattr(setting, "held", None)
    if found is None:
        vdd = setting.vdd
        body = f"""
VDD vdd 0 {vdd}
VHIGH in_high 0 {vdd}
VLOW in_low 0 0
XHIGH out_high in_high vdd 0 sg13g2_buf_1
XLOW out_low in_low vdd 0 sg13g2_buf_1
IHIGH 0 out_high dc 0 ac 1
ILOW 0 out_low dc 0 ac 1
.control
ac lin 3 {HOLD_FREQUENCY:.9g} {HOLD_FREQUENCY * 1.001:.9g}
let yhigh = 1 / v(out_high)[0]
let ylow = 1 / v(out_low)[0]
let r1 = 1 / real(yhigh)
let c1 = imag(yhigh) / (2 * pi * {HOLD_FREQUENCY:.9g})
let r0 = 1 / real(ylow)
let c0 = imag(ylow) / (2 * pi * {HOLD_FREQUENCY:.9g})
echo RESULT r1 $&r1
echo RESULT c1 $&c1
echo RESULT r0 $&r0
echo RESULT c0 $&c0
.endc
"""
        read = values(setting.run("held_drive", setting.deck("kit buffer holding a level", body)), ["r1", "c1", "r0", "c0"])
        found = {level: (read[f"r{level}"], read[f"c{level}"]) for level in (0, 1)}
        if not all(ohm > 0 and farad > 0 for ohm, farad in found.values()):
            raise BenchError(f"kit buffer output reads {found}")
        setting.held = found
    return found


def logic_input(node, level_or_pwl, setting):
    """A digital input as on-chip logic drives it.

    An input with edges (a PWL string) goes through a kit buffer fed from a
    100 ohm source, so its edges are the cell's own. An input held at 0 or 1
    is a source behind the buffer's output resistance and capacitance at the
    corner, which loads the macro alike without the buffer's four
    transistors.
    """
    if isinstance(level_or_pwl, str):
        return (
            f"V{node} {node}_source 0 {level_or_pwl}\n"
            f"R{node} {node}_source {node}_drive 100\n"
            f"X{node} {node} {node}_drive vdd 0 sg13g2_buf_1\n"
        )
    level = held_level(level_or_pwl)
    ohm, farad = held_drive(setting)[level]
    return (
        f"V{node} {node}_source 0 {level * setting.vdd}\n"
        f"R{node} {node}_source {node} {ohm:.6g}\n"
        f"C{node} {node} 0 {farad:.6g}\n"
    )


def held_level(level):
    if level not in (0, 1):
        raise BenchError(f"a held logic input is 0 or 1, got {level!r}")
    return int(level)


def set_input(node, level, setting):
    """Control lines that move a held input to ``level``, with the buffer's resistance at that level."""
    level = held_level(level)
    return [f"alter v{node} dc = {level * setting.vdd}", f"alter r{node} = {held_drive(setting)[level][0]:.6g}"]


def band_inputs(code, setting, names=("b0", "b1", "b2")):
    return "".join(logic_input(name, (code >> bit) & 1, setting) for bit, name in enumerate(names))


def pins(vdd, code, enable=True, test=False):
    """Pins of the whole macro: a 200 MHz clock, reset, EN and TEST released at 0.2 ns, and the band.

    The input synchronisers pass EN to the tails at the third clock edge,
    about 10.5 ns later, and a rising TEST starts core A's state as late.
    """
    level = {True: vdd, False: 0}
    lines = [
        f"VCLK clk_source 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)",
        "RCLK clk_source clk 50",
        # a reset held low from time zero gives the co-simulated flops no edge
        f"VRST rst_source 0 pwl(0 {vdd} 0.05n {vdd} 0.1n 0 0.2n 0 0.25n {vdd})",
        "RRST rst_source rst_n 100",
        f"VEN en_source 0 pwl(0 0 0.2n 0 0.25n {level[enable]})",
        "REN en_source en 100",
        f"VTEST test_source 0 pwl(0 0 0.2n 0 0.25n {level[test]})",
        "RTEST test_source test 100",
    ]
    for bit in range(3):
        lines.append(f"VBAND{bit} band{bit}_source 0 {level[bool(code >> bit & 1)]}")
        lines.append(f"RBAND{bit} band{bit}_source band{bit} 1k")
    return "\n".join(lines) + "\n"


def noise_sources(setting, density, tanks=TANKS):
    """Seeded noise currents across each tank, as tones with random phases.

    Tones NOISE_SPACING apart over NOISE_BAND, each of amplitude
    sqrt(2 S df), carry the current density S where the cores oscillate.
    A sampled noise source would set a breakpoint at every sample and cut
    the step each time, which tones do not.
    """
    if not density > 0:
        raise BenchError(f"noise density must be positive, got {density}")
    low, high = NOISE_BAND
    frequencies = np.arange(low, high + NOISE_SPACING / 2, NOISE_SPACING)
    amplitude = np.sqrt(2 * density**2 * NOISE_SPACING)
    seed = int(setting.seed or 0)
    lines = []
    for index, (positive, negative) in enumerate(tanks):
        phases = np.random.default_rng([seed, index]).uniform(0, 360, frequencies.size)
        for tone, (frequency, phase) in enumerate(zip(frequencies, phases)):
            lines.append(
                f"INOISE{index}_{tone} {positive} {negative} dc 0 sin(0 {amplitude:.4g} {frequency:.6g} 0 0 {phase:.2f})"
            )
    return "\n".join(lines) + "\n"


def noise_density(setting, code=3, vtune=0.55):
    """Current noise density across a tank in A/sqrt(Hz), from .noise at the tank.

    The tails are off, so the tank is passive and its noise is the loss's own.
    The current density is the tank's noise voltage over its impedance.
    """
    body = sources(setting, vtune) + band_inputs(code, setting)
    body += logic_input("en_a", 0, setting) + logic_input("en_b", 0, setting)
    body += logic_input("en_rf", 1, setting) + logic_input("strobe", 0, setting)
    body += ANALOG + "\nIPROBE xana.tpa xana.tna dc 0 ac 1\nVNOISEIN noise_in 0 dc 0 ac 1\nRNOISEIN noise_in 0 1k\n"
    body += """
.control
noise v(xana.tpa, xana.tna) VNOISEIN lin 5 11.6e9 12.4e9
setplot noise1
let density = mean(onoise_spectrum)
echo RESULT density $&density
ac lin 5 11.6e9 12.4e9
let impedance = mean(abs(v(xana.tpa) - v(xana.tna)))
echo RESULT impedance $&impedance
.endc
"""
    found = values(setting.run("noise_density", setting.deck("start-up noise", body)), ["density", "impedance"])
    if not (found["density"] > 0 and found["impedance"] > 0):
        raise BenchError(f"tank noise run gave {found}")
    return found["density"] / found["impedance"]


def tran(stop, step=1e-12, start=0):
    """A transient whose step never exceeds ``step``."""
    return f".tran {step} {stop} {start} {step}\n"


def checked(function, *args, **kwargs):
    """Run a measurement; a measurement that fails fails the bench."""
    try:
        return function(*args, **kwargs)
    except MeasureError as error:
        raise BenchError(f"{function.__name__}: {error}") from None
