"""Pushing from the VDD and IREF pins to the output frequency at 1 MHz, band code 3, VTUNE 0.55 V."""

import copy
import math

import numpy as np

from measure.phasenoise import pushing_gain

from . import band
from .circuit import ANALOG, IREF, TANKS, band_inputs, checked, logic_input, sources, tran
from .common import BenchError, main, report, values
from .phasenoise import control_voltage

CODE = 3
VTUNE = 0.55
OFFSET = 1e6
CORES = ("xana.xca", "xana.xcb")
TAIL = band.LINE
VARACTOR_BIAS = "xana.vb_var"

# the phase-noise total is kept this far inside its row
MARGIN_DB = 2.0

# each settled pair steps one input this far each way
STEP = 20e-3
WORKERS = 2

# The ngspice AC sweep returns only its first point for two points, so it
# takes three and the first, at OFFSET, is read.
SWEEP = f"lin 3 {OFFSET:.9g} {OFFSET * 1.002:.9g}"

# settled pairs, stepping the supply, the tail gates or the varactor bias
PAIRS = ("supply", "tail", "bias")


def stimulus(setting, vdd):
    """Pins at supply ``vdd``, both cores and the buffer on. The held logic
    inputs sit at ``vdd`` too, as the on-chip logic runs from the same pin."""
    moved = copy.copy(setting)
    moved.vdd = vdd
    body = sources(moved, VTUNE) + band_inputs(CODE, moved)
    for node in ("en_a", "en_b", "en_rf"):
        body += logic_input(node, 1, moved)
    body += logic_input("strobe", 0, moved)
    return body + ANALOG + "\n"


# transfers at OFFSET


def transfer_deck(setting):
    """The operating point of both filtered nodes, and AC transfers at OFFSET
    from VDD (1 V) and from IREF (50 uA, one unit of fractional change) to
    the tail gates and the control voltage."""
    lines = ["op"]
    for name, node in (("tail_op", TAIL), ("bias_op", VARACTOR_BIAS)):
        lines += [f"let {name} = v({node})", f"echo RESULT {name} $&{name}"]
    for pin, source, magnitude in (("vdd", "vdd", 1), ("iref", "iiref", IREF)):
        lines += [f"alter {source} acmag = {magnitude:.6g}", f"ac {SWEEP}"]
        for output, node in (("tail", TAIL), ("ctrl", "ctrl")):
            for part in ("real", "imag"):
                name = f"{pin}_{output}_{part}"
                lines += [f"let {name} = {part}(v({node})[0])", f"echo RESULT {name} $&{name}"]
        lines.append(f"alter {source} acmag = 0")
    body = stimulus(setting, setting.vdd) + f"BCTRL ctrl 0 v={control_voltage(setting, CORES)}\n"
    body += ".control\n" + "\n".join(lines) + "\n.endc\n"
    return setting.deck("pin transfers at 1 MHz", body)


def transfers(log):
    """Operating points and complex transfers {(pin, output): H} from the transfer deck's log."""
    names = ["tail_op", "bias_op"] + [
        f"{pin}_{output}_{part}" for pin in ("vdd", "iref") for output in ("tail", "ctrl") for part in ("real", "imag")
    ]
    found = values(log, names)
    response = {
        (pin, output): complex(found[f"{pin}_{output}_real"], found[f"{pin}_{output}_imag"])
        for pin in ("vdd", "iref")
        for output in ("tail", "ctrl")
    }
    return found["tail_op"], found["bias_op"], response


# settled runs with the filtered nodes held


def settled_deck(setting, name, vdd, held):
    """A settled run of band.band_deck's shape at supply ``vdd``, with each
    node of ``held`` forced to its voltage by an ideal source through 1 ohm."""
    body = stimulus(setting, vdd)
    for index, (node, volts) in enumerate(held.items()):
        body += f"VHOLD{index} hold{index} 0 {volts:.9g}\nRHOLD{index} hold{index} {node} 1\n"
    body += "".join(
        f"IKICK{index} {positive} {negative} {band.KICK}\n" for index, (positive, negative) in enumerate(TANKS)
    )
    body += tran(band.SETTLE, band.STEP)
    body += f"""
.save v(xana.tpa) v(xana.tna)
.control
run
wrdata {name}.txt v(xana.tpa)-v(xana.tna)
.endc
"""
    return name, setting.deck(f"settled at {vdd:.4g} V, held {', '.join(held)}", body)


def pair_name(pair, sign):
    return f"{pair}_{'up' if sign > 0 else 'down'}"


def pair_decks(setting, tail_op, bias_op):
    decks = []
    for pair in PAIRS:
        for sign in (-1, 1):
            step = sign * STEP
            vdd = setting.vdd + step * (pair == "supply")
            held = {TAIL: tail_op + step * (pair == "tail"), VARACTOR_BIAS: bias_op + step * (pair == "bias")}
            decks.append(settled_deck(setting, band.record_name(pair_name(pair, sign), CODE, VTUNE), vdd, held))
    return decks


# pure figures


def pin_gain(k_tail, k_ctrl, h_tail, h_ctrl, k_direct=0.0):
    """Complex gain from a pin to the output frequency at the offset, in Hz per pin unit."""
    parts = (k_tail, k_ctrl, k_direct, h_tail, h_ctrl)
    if not all(isinstance(part, (int, float, complex)) and np.isfinite(part) for part in parts):
        raise BenchError(f"gains and transfers must be finite numbers, got {parts}")
    return k_tail * complex(h_tail) + k_ctrl * complex(h_ctrl) + k_direct


def allowed_density(total_dbc, gain, ceiling_dbc, offset=OFFSET):
    """Largest pin noise density (pin units per sqrt(Hz)) that keeps the
    phase noise at ``offset`` at or below ``ceiling_dbc``, with the rest
    ``total_dbc`` already there; 0 where the total reaches the ceiling.

    A density v at a pin with gain K moves the frequency by K v per
    sqrt(Hz), and narrow-band FM puts (K v / offset)^2 / 2 into each sideband.
    """
    figures = (total_dbc, gain, ceiling_dbc, offset)
    if not all(isinstance(part, (int, float, complex)) and np.isfinite(part) for part in figures):
        raise BenchError(f"phase noise, gain and offset must be finite numbers, got {figures}")
    if not abs(gain) > 0 or not offset > 0:
        raise BenchError(f"a pin gain of {abs(gain):.3g} at {offset:.3g} Hz gives no bound")
    room = 10 ** (ceiling_dbc / 10) - 10 ** (total_dbc / 10)
    if room <= 0:
        return 0.0
    return math.sqrt(2) * offset * math.sqrt(room) / abs(gain)


def bench(setting):
    tail_op, bias_op, transfer = transfers(setting.run("transfers", transfer_deck(setting)))

    # At the operating point the varactor gates sit at VB_VAR and VS at
    # VTUNE, so the bias pair steps the control voltage by its own step.
    setting.run_together(pair_decks(setting, tail_op, bias_op), workers=WORKERS)
    frequencies = {
        pair: [band.settled_tank(setting, CODE, VTUNE, prefix=pair_name(pair, sign))[0] for sign in (-1, 1)]
        for pair in PAIRS
    }
    pushing = {pair: checked(pushing_gain, frequencies[pair], (-STEP, STEP)) for pair in PAIRS}

    tail, ctrl = pushing["tail"], pushing["bias"]
    k_vdd = pin_gain(tail, ctrl, transfer[("vdd", "tail")], transfer[("vdd", "ctrl")], pushing["supply"])
    k_iref = pin_gain(tail, ctrl, transfer[("iref", "tail")], transfer[("iref", "ctrl")])
    transfer_figures = {}
    for (pin, output), gain in transfer.items():
        unit = "mv_per_v" if pin == "vdd" else "mv_per_unit"
        transfer_figures[f"h_{pin}_{output}_{unit}"] = abs(gain) * 1e3
        transfer_figures[f"h_{pin}_{output}_deg"] = math.degrees(np.angle(gain))
    report(
        band_code=CODE,
        f_out_ghz=np.mean(frequencies["supply"]) / 1e9,
        tail_op_v=tail_op,
        vb_var_op_v=bias_op,
        **transfer_figures,
        k_tail_mhz_per_v=tail / 1e6,
        k_ctrl_mhz_per_v=ctrl / 1e6,
        k_direct_mhz_per_v=pushing["supply"] / 1e6,
        k_vdd_mhz_per_v=abs(k_vdd) / 1e6,
        k_vdd_deg=math.degrees(np.angle(k_vdd)),
        k_iref_mhz_per_unit=abs(k_iref) / 1e6,
        k_iref_deg=math.degrees(np.angle(k_iref)),
        cpu_s=setting.cpu_seconds,
    )


if __name__ == "__main__":
    main(bench)
