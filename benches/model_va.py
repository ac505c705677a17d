"""The compiled Verilog-A model of the VCO, run in ngspice."""

import math
import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure.waveform import MeasureError, read_wrdata

from .common import FATAL, ROOT, BenchError, tail

SOURCE = ROOT / "model/bitchirp.va"
OSDI = ROOT / "build/model/bitchirp.osdi"
MODULE = "bitchirp_vco"

PARAMETERS = (
    "l_even",
    "c_fixed",
    "cv_base",
    "cv_slope",
    "cv_step1",
    "cv_mid1",
    "cv_width1",
    "cv_step2",
    "cv_mid2",
    "cv_width2",
    "swing",
    "points",
    "c_code1",
    "c_code2",
    "c_code3",
    "c_code4",
    "c_code5",
    "c_code6",
    "c_code7",
    "v_logic",
    "f_ref",
    "eps_a_re",
    "eps_a_im",
    "eps_b_re",
    "eps_b_im",
    "eta_a_re",
    "eta_a_im",
    "eta_b_re",
    "eta_b_im",
    "phi_ab",
    "gain_f1",
    "gain_f2",
    "amplitude",
    "tank_r",
    "tank_q",
    "noise_factor",
    "flicker_corner",
    "v_ctrl",
    "k_tail",
    "v_tail",
    "offset",
    "cores",
)

# integer parameters of the model, with their least value
WHOLE = {"points": 3, "cores": 1}

# The parameters file also names the band code that the model bench chose.
# read_parameters skips that line and band_code returns it.
BAND_CODE = "band_code"
CODES = range(8)

LOGIC_HIGH = 1.2
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# ngspice only warns about these, but each means the model did not get what we asked
MODEL_FATAL = re.compile(r"unrecognized parameter|out of bounds|not available", re.IGNORECASE)


class Evaluation(NamedTuple):
    """Operating-point results, read as attributes or as evaluation["h1rej"], ["pn"] and ["kvco"].
    K_VCO is in Hz/V at the output."""

    frequencies: dict
    h1rej_db: float
    pn_dbc: float
    kvco: float

    def __getitem__(self, key):
        if isinstance(key, str):
            names = {"frequencies": self.frequencies, "h1rej": self.h1rej_db, "pn": self.pn_dbc, "kvco": self.kvco}
            if key not in names:
                raise KeyError(key)
            return names[key]
        return tuple.__getitem__(self, key)


class Chirp(NamedTuple):
    time: np.ndarray
    vtune: np.ndarray
    f_out: np.ndarray
    phase: np.ndarray
    cpu_seconds: float


def parameter_defaults():
    """The model's own default for every parameter, read from its Verilog-A source."""
    found = dict(re.findall(r"^\s*parameter\s+(?:real|integer)\s+(\w+)\s*=\s*([^\s;]+)", SOURCE.read_text(), re.M))
    try:
        return check_parameters({name: float(value) for name, value in found.items()})
    except (BenchError, ValueError) as error:
        raise BenchError(f"{SOURCE}: {error}") from None


def _entries(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    entries = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        name, value = match.groups()
        if name in entries:
            raise BenchError(f"{path}:{number}: {name} is given twice")
        try:
            entries[name] = float(value)
        except ValueError:
            raise BenchError(f"{path}:{number}: {name} is not a number: {value!r}") from None
    return entries


def read_parameters(path):
    """The model parameters in a file of 'name = value' lines, as a dict in PARAMETERS order."""
    entries = _entries(path)
    entries.pop(BAND_CODE, None)
    try:
        return check_parameters(entries)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None


def band_code(path):
    """The band code that the parameters file names."""
    entries = _entries(path)
    if BAND_CODE not in entries:
        raise BenchError(f"{path}: no {BAND_CODE} line")
    code = entries[BAND_CODE]
    if code not in CODES:
        raise BenchError(f"{path}: {BAND_CODE} {code:g} is not a code from 0 to 7")
    return int(code)


def check_parameters(parameters):
    """Every model parameter, finite and nothing else, in PARAMETERS order."""
    unknown = sorted(set(parameters) - set(PARAMETERS))
    if unknown:
        raise BenchError("unknown parameters " + ", ".join(unknown))
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchError("missing parameters " + ", ".join(missing))
    checked = {}
    for name in PARAMETERS:
        try:
            value = float(parameters[name])
        except (TypeError, ValueError):
            raise BenchError(f"{name} is not a number: {parameters[name]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} must be finite, got {value}")
        if name in WHOLE and (value != int(value) or value < WHOLE[name]):
            raise BenchError(f"{name} must be a whole number of at least {WHOLE[name]}, got {value:g}")
        checked[name] = value
    return checked


def model_card(parameters, name="vco"):
    parameters = check_parameters(parameters)
    lines = [f".model {name} {MODULE}"]
    for key, value in parameters.items():
        text = str(int(value)) if key in WHOLE else repr(value)
        lines.append(f"+ {key}={text}")
    return "\n".join(lines)


def _bits(code):
    return [LOGIC_HIGH if code >> bit & 1 else 0.0 for bit in range(3)]


def _circuit(parameters, code, vtune, temperature):
    """The model with its sources; ``vtune`` is the VTUNE source's value, such as 'dc 0.55'."""
    bit_sources = [f"vb{bit} b{bit} 0 dc {level}" for bit, level in enumerate(_bits(code))]
    return [
        model_card(parameters),
        f"vvtune vtune 0 {vtune}",
        *bit_sources,
        "nvco vtune b0 b1 b2 freq phase h1rej pn kvco vco",
        f".temp {temperature}",
    ]


def _check_point(code, vtune):
    if code not in CODES:
        raise BenchError(f"band code {code!r} is not 0 to 7")
    try:
        vtune = float(vtune)
    except (TypeError, ValueError):
        raise BenchError(f"VTUNE {vtune!r} is not a number") from None
    if not math.isfinite(vtune):
        raise BenchError(f"VTUNE must be finite, got {vtune}")
    return int(code), vtune


def _run(folder, name, deck):
    """Run one deck in its own folder, with the compiled model loaded; returns the log."""
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing, run make model")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice reads the run folder's .spiceinit and then no other
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset numdgt=12\nosdi {OSDI}\n")
    (folder / f"{name}.sp").write_text(deck)
    before = os.times()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    after = os.times()
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {name}: {tail(log)}")
    for line in log.splitlines():
        if MODEL_FATAL.search(line) or (FATAL.search(line) and "warning" not in line.lower()):
            raise BenchError(f"ngspice reported on {name}: {line.strip()}")
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return log, cpu


def evaluate(folder, parameters, points, temperature=27.0):
    """f_out in Hz at every (code, vtune) point, and h1rej, pn and K_VCO at the first point.

    All points run as operating points in one ngspice session, the sources
    changed with alter between them.
    """
    points = [_check_point(code, vtune) for code, vtune in points]
    if not points:
        raise BenchError("no points to evaluate")
    first_code, first_vtune = points[0]
    control = [".control"]
    for index, (code, vtune) in enumerate(points):
        control.append(f"alter vvtune dc = {vtune!r}")
        control += [f"alter vb{bit} dc = {level}" for bit, level in enumerate(_bits(code))]
        control += ["op", f"echo POINT {index}", "print v(freq)"]
        if index == 0:
            control.append("print v(h1rej) v(pn) v(kvco)")
    control.append(".endc")
    deck = "\n".join(
        ["* bitchirp_vco operating points", *_circuit(parameters, first_code, f"dc {first_vtune!r}", temperature)]
        + control
        + [".end", ""]
    )
    log, _ = _run(folder, "model_va", deck)

    found = {}
    index = None
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "POINT":
            index = int(words[1])
        elif len(words) == 3 and words[1] == "=" and index is not None:
            found[(index, words[0])] = float(words[2])

    frequencies = {}
    for index, point in enumerate(points):
        if (index, "v(freq)") not in found:
            raise BenchError(f"ngspice printed no frequency at code {point[0]}, VTUNE {point[1]} V")
        frequencies[point] = found[(index, "v(freq)")] * 1e9
    for name in ("v(h1rej)", "v(pn)", "v(kvco)"):
        if (0, name) not in found:
            raise BenchError(f"ngspice printed no {name}")
    values = [*frequencies.values(), found[(0, "v(h1rej)")], found[(0, "v(pn)")], found[(0, "v(kvco)")]]
    if not all(math.isfinite(value) for value in values):
        raise BenchError("the model gave a value that is not finite")
    return Evaluation(frequencies, found[(0, "v(h1rej)")], found[(0, "v(pn)")], found[(0, "v(kvco)")] * 1e9)


def chirp(folder, parameters, code, low=0.15, high=0.95, ramp=20e-6, fall=4e-6, step=5e-9, temperature=27.0):
    """VTUNE ramped from low to high over ``ramp`` and back to low over ``fall``.

    Returns time, VTUNE, f_out in Hz and phase in cycles at every time point,
    and the simulator's CPU seconds. ``step`` is the largest time step.
    ngspice accepts a time point whose Newton solution was linearized about
    the previous point, so f_out is low by f''/2 times the square of each
    step's VTUNE change. The 5 ns step and the 4 us return keep the
    integrated phase within 0.01 cycle of the exact integral.
    """
    code, low = _check_point(code, low)
    _, high = _check_point(code, high)
    for name, value in (("ramp", ramp), ("fall", fall), ("step", step)):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{name} must be positive, got {value}")
    ramp_source = f"pwl(0 {low!r} {ramp!r} {high!r} {ramp + fall!r} {low!r})"
    deck = "\n".join(
        [
            "* bitchirp_vco chirp",
            *_circuit(parameters, code, ramp_source, temperature),
            ".control",
            "save v(vtune) v(freq) v(phase)",
            f"tran {step!r} {ramp + fall!r} 0 {step!r}",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata chirp.txt v(vtune) v(freq) v(phase)",
            ".endc",
            ".end",
            "",
        ]
    )
    _, cpu = _run(folder, "chirp", deck)
    try:
        record = read_wrdata(Path(folder) / "chirp.txt", names=("vtune", "freq", "phase"), single_scale=True)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return Chirp(record.time, record["vtune"], record["freq"] * 1e9, record["phase"], cpu)
