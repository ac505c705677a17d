"""seq_if in ngspice: one self-test of the sequencer behind its kit buffers and bridges."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "selftest_seq.sv"
VVP = ROOT / "build" / "rtl" / "selftest_seq.vvp"
DECK = ROOT / "tests" / "cases" / "seq_if_demo.sp"
OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]

VDD = 1.2
PERIOD = 5e-9
EDGE_SKEW = 20e-12
TIMING = 0.1e-9


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def build_vvp():
    VVP.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([tool("iverilog"), "-g2012", "-s", "selftest_seq", "-o", str(VVP), str(RTL)],
                   check=True, capture_output=True, text=True)


def expand(path, root):
    """The deck with the project's own includes written out and $ROOT replaced by root."""
    text = path.read_text()

    def inline(match):
        return expand(ROOT / match[1], root)

    text = re.sub(r"(?im)^\.include\s+\$ROOT/(\S+)\s*$", inline, text)
    return text.replace("$ROOT", root)


def run_demo(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    init = ["set num_threads=1"] + [f"osdi {pdk}/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    # ngspice lower-cases the d_cosim file name, so the sequencer and the root are linked in under lower-case names
    (folder / "root").symlink_to(ROOT, target_is_directory=True)
    (folder / "selftest_seq.vvp").symlink_to(VVP)
    (folder / "seq_if_demo.sp").write_text(expand(DECK, "root"))

    result = subprocess.run([tool("ngspice"), "-b", "seq_if_demo.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "seq_if_demo.log").write_text(log)
    assert result.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^\s*(error|fatal)\b|failed|timestep too small|unable to open", log), log[-2000:]
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", log)}


def test_seq_if_demo(tmp_path):
    build_vvp()
    figures = run_demo(tmp_path)

    measured = ["en_a_rise", "en_a_fall", "en_b_rise", "en_a_rise2", "en_a_fall2", "en_b_fall", "en_rf_rise",
                "en_rf_fall", "en_a_before", "strobe_area", "so_valid_rise", "so_valid_fall", "so_area",
                "done_rise", "done_fall"]
    measured += [f"strobe_{edge}{k}" for edge in ("rise", "fall") for k in (1, 2, 3)]
    measured += [f"so_bit{k}" for k in (1, 2, 3)]
    missing = [name for name in measured if name not in figures]
    assert not missing, f"measures missing from the log: {missing}"

    # Core states, 40 ns each, enables moving together
    starts = [figures["en_a_rise"], figures["en_b_rise"], figures["en_a_rise2"]]
    end = figures["en_b_fall"]
    assert figures["en_a_before"] < 0.1 * VDD
    assert abs(figures["en_a_fall"] - figures["en_b_rise"]) < EDGE_SKEW
    assert abs(figures["en_a_fall2"] - end) < EDGE_SKEW
    for start, following in zip(starts, starts[1:] + [end]):
        assert abs(following - start - 8 * PERIOD) < TIMING

    # EN_RF covers the whole test although EN is low
    assert abs(figures["en_rf_rise"] - starts[0]) < EDGE_SKEW
    assert abs(figures["en_rf_fall"] - end) < EDGE_SKEW

    # One strobe per state, from 35 to 40 ns
    for k, start in enumerate(starts, 1):
        assert abs(figures[f"strobe_rise{k}"] - start - 7 * PERIOD) < TIMING
        assert abs(figures[f"strobe_fall{k}"] - start - 8 * PERIOD) < TIMING
    assert abs(figures["strobe_area"] / (3 * PERIOD * VDD) - 1) < 0.05

    # Pass bits 1 0 1 on SO while SO_VALID is high, then DONE until TEST falls
    bits = [figures[f"so_bit{k}"] > 0.5 * VDD for k in (1, 2, 3)]
    assert bits == [True, False, True]
    assert all(abs(figures[f"so_bit{k}"] - VDD * bit) < 0.1 * VDD for k, bit in zip((1, 2, 3), bits))
    assert abs(figures["so_area"] / (2 * PERIOD * VDD) - 1) < 0.05
    assert abs(figures["so_valid_rise"] - end) < EDGE_SKEW
    assert abs(figures["so_valid_fall"] - figures["so_valid_rise"] - 3 * PERIOD) < TIMING
    assert abs(figures["done_rise"] - figures["so_valid_fall"]) < EDGE_SKEW
    assert 180e-9 < figures["done_fall"] < 180e-9 + 4 * PERIOD
