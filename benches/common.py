"""Shared plumbing of the command benches: run folder, deck assembly and ngspice."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure.waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
MODELS = ["spice/xfmr.spice", "spice/trap.spice", "spice/bitchirp.spice"]
LOGIC_MODELS = ["spice/seq_if.spice"]
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Trapezoidal integration keeps the tanks' frequency within about 10 MHz at
# a 1 ps step, where second-order gear reads 50 to 70 MHz low.
OPTIONS = ".options method=trap reltol=1e-3"

# KLU factors the extracted cores' matrix about 1.4 times faster than the
# default solver in a transient, with the same result to nine digits, but it
# breaks .noise, so decks with a noise analysis keep the default.
KLU = ".options klu"
NOISE_ANALYSIS = re.compile(r"^\s*\.?noise\s", re.IGNORECASE | re.MULTILINE)

# ngspice lines that void a run
FATAL = re.compile(
    r"^(error|fatal)|\berror\b|timestep too small|singular matrix|no convergence|"
    r"could not find|unable to open|unknown (subckt|model|parameter)|measure .* failed|aborted",
    re.IGNORECASE,
)


def options(body):
    """Simulator options of a deck: KLU unless the deck runs a noise analysis."""
    return [OPTIONS] if NOISE_ANALYSIS.search(body) else [OPTIONS, KLU]


class BenchError(RuntimeError):
    pass


class Setting:
    """The corner and run folder that signoff hands to a command bench."""

    def __init__(self):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise BenchError("PDK_ROOT is unset")
        self.kit = Path(kit) / "ihp-sg13g2"
        self.folder.mkdir(parents=True, exist_ok=True)
        self._write_spiceinit()

        # signoff heads each cell with its view
        self.core_extracted = "* vco_core, extracted" in self.netlist.read_text()

    @property
    def cpu_seconds(self):
        """CPU time of every simulator run so far (this process's finished children)."""
        times = os.times()
        return times.children_user + times.children_system

    def _write_spiceinit(self):
        # ngspice drops trtol from 7 to 1 for the whole circuit once a deck
        # holds an XSPICE device, such as the sequencer's bridges, and the
        # self-test then steps at 1.5 ps where the error control alone would
        # take 4.5 ps. xtrtol keeps the default of every other deck. After a
        # clock corner the first steps are near 1e-21 s, which only 16
        # printed digits keep apart at 13 ns.
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=15", "set xtrtol=7"]
        for name in OSDI:
            path = self.kit / "libs.tech/ngspice/osdi" / name
            if not path.is_file():
                raise BenchError(f"{path} is missing")
            lines.append(f"osdi {path}")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def deck(self, title, body, logic=False):
        """A deck around ``body`` with the corner, the cells and the project's SPICE models."""
        includes = [f".include {self.header}", f".include {self.netlist}"]
        includes.append(f".include {self.kit / STDCELLS}")
        includes += [f".include {ROOT / model}" for model in MODELS]
        if logic:
            # ngspice lower-cases d_cosim's path, so the compiled sequencer is
            # linked into the run folder under a lower-case name
            link = self.folder / "selftest_seq.vvp"
            if not link.exists():
                compiled = ROOT / "build/rtl/selftest_seq.vvp"
                if not compiled.is_file():
                    raise BenchError(f"{compiled} is missing, run make")
                link.symlink_to(compiled)
            includes += [f".include {ROOT / model}" for model in LOGIC_MODELS]
        return "\n".join([f"* {title}", *includes, *options(body), body.strip(), ".end", ""])

    def run(self, name, deck):
        """Run one deck in batch mode and return its log. Any ngspice error fails the bench."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"ngspice exited {result.returncode} on {name}: {tail(log)}")
        bad = [line for line in log.splitlines() if FATAL.search(line) and "warning" not in line.lower()]
        if bad:
            raise BenchError(f"ngspice reported on {name}: {bad[0].strip()}")
        return log

    def run_together(self, decks, workers=2):
        """Run several decks at once, one ngspice thread each; returns their logs in order."""
        with ThreadPoolExecutor(workers) as pool:
            return list(pool.map(lambda item: self.run(*item), decks))

    def waves(self, name, names):
        return read_wrdata(self.folder / f"{name}.txt", names=names)


def values(log, names):
    """Values that a deck printed as 'RESULT name value'."""
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "RESULT":
            found[parts[1]] = float(parts[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("deck printed no " + ", ".join(missing))
    return found


def tool(name):
    """Path of a program on PATH; a missing one fails the bench."""
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


def run_tool(command, folder, log_name):
    """Run a program in ``folder`` and keep its output in ``log_name``; returns
    stdout and stderr together. A non-zero exit fails the bench."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = folder / log_name
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout + result.stderr


def tail(text, lines=5):
    return " | ".join(text.strip().splitlines()[-lines:])


def report(**figures):
    """Print figures as 'name = value', the form that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(bench):
    """Run a bench function with its Setting; a failure exits non-zero.

    The simulators' CPU time is appended to build/cpu_seconds.txt, one line a
    run, so that CI can print what each bench cost.
    """
    spec = sys.modules["__main__"].__spec__
    name = (spec.name if spec else bench.__module__).rsplit(".", 1)[-1]
    try:
        setting = Setting()
        bench(setting)
    except Exception as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
    record_cpu(name, setting.corner, setting.seed, setting.cpu_seconds)


def record_cpu(name, corner, seed, seconds):
    """Append one run's simulator CPU time to build/cpu_seconds.txt."""
    record = ROOT / "build" / "cpu_seconds.txt"
    record.parent.mkdir(exist_ok=True)
    with record.open("a") as file:
        file.write(f"{name} {corner} sample={seed or 0} {seconds:.1f}\n")
