"""Sequencer bench: the Verilator self-checking bench and the Icarus reset test."""

import os
import re
import sys
from pathlib import Path

from .common import BenchError, record_cpu, run_tool, tool

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "selftest_seq.sv"
BENCH = ROOT / "tb" / "seq"


def figure(text, name, log):
    """The count that a bench reports on its RESULT line, which must appear exactly once."""
    found = re.findall(rf"^RESULT checks=(\d+) {name}=(\d+)\s*$", text, re.M)
    if len(found) != 1 or int(found[0][0]) == 0:
        raise BenchError(f"no single RESULT line with {name} in {log}")
    return int(found[0][1])


def verilator_bench(folder):
    folder.mkdir(parents=True, exist_ok=True)
    sources = [RTL, BENCH / "core_model.sv", BENCH / "seq_tb.sv"]
    run_tool([tool("verilator"), "--binary", "--timing", "-j", "2", "--top-module", "seq_tb",
         "-Mdir", str(folder / "obj"), "-o", "seq_tb", *map(str, sources)], folder, "build.log")
    text = run_tool([str(folder / "obj" / "seq_tb")], folder, "run.log")
    sys.stderr.write("".join(line + "\n" for line in text.splitlines() if line.startswith("FAIL")))
    return figure(text, "failures", folder / "run.log")


def icarus_reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    run_tool([tool("iverilog"), "-g2012", "-s", "reset_tb", "-o", str(folder / "reset_tb.vvp"),
         str(RTL), str(BENCH / "reset_tb.sv")], folder, "build.log")
    text = run_tool([tool("vvp"), "-n", str(folder / "reset_tb.vvp")], folder, "run.log")
    return figure(text, "unknown_outputs", folder / "run.log")


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_bench").resolve()
    try:
        failures = verilator_bench(out / "verilator")
        unknown_outputs = icarus_reset_test(out / "icarus")
    except (BenchError, OSError) as error:
        sys.stderr.write(f"seq_bench: {error}\n")
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")

    times = os.times()
    record_cpu("seq_bench", "none", "", times.children_user + times.children_system)
    return 0


if __name__ == "__main__":
    sys.exit(main())
