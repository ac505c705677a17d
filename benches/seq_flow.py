"""Sequencer flow: selftest_seq through the stock ORFS flow, then timed at the slow and fast corners."""

import math
import os
import re
import sys
from pathlib import Path

from .common import BenchError, record_cpu, run_tool, tool

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
SDC = FLOW / "constraint.sdc"
RESULTS = Path("results/ihp-sg13g2/selftest_seq/base")

LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
CORNERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}

# The SDC carries the same derate. It is set again here so that the figures
# never depend on it.
TIMING = """\
read_liberty {{{liberty}}}
read_db {{{odb}}}
read_sdc {{{sdc}}}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef {{{spef}}}

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

# The detailed router's own checker runs again on the final database, so
# that the fill cells placed after routing are checked too.
LAYOUT = """\
read_db {{{odb}}}
report_cell_usage

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach {{name box}} [list core [$block getCoreArea] die [$block getDieArea]] {{
  puts [format "%s box %.4f %.4f %.4f %.4f um" $name \\
    [expr {{[$box xMin] / double($dbu)}}] [expr {{[$box yMin] / double($dbu)}}] \\
    [expr {{[$box xMax] / double($dbu)}}] [expr {{[$box yMax] / double($dbu)}}]]
}}

drt::check_drc -output_file {{{drc}}}
check_antennas -report_file {{{antenna}}}
"""


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


# Report parsers

def worst_slack(text, side):
    """The one finite slack that report_worst_slack printed for side max (setup) or min (hold)."""
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one 'worst slack {side}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"worst slack {side} is not a number: {found[0]}") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise BenchError(f"worst slack {side} is {found[0]}, so no path was timed")
    return value


def setup_problems(text):
    """What check_setup printed between the bench's markers; an empty list means none."""
    match = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if not match:
        raise BenchError("check_setup markers are missing")
    return [line for line in match[1].splitlines() if line.strip()]


def worst(by_corner):
    """The corner and value of the smallest slack."""
    if not by_corner:
        raise BenchError("no corner was timed")
    corner = min(by_corner, key=by_corner.get)
    return corner, by_corner[corner]


def drc_violations(text):
    """Violations in a DRC report of the detailed router; each is a type, a srcs and a bbox line."""
    patterns = [r"violation type: \S.*", r"\tsrcs: .*", r"\tbbox = \(.*\) - \(.*\) on Layer \S+"]
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % len(patterns):
        raise BenchError(f"DRC report has {len(lines)} lines, not whole violations")
    for number, line in enumerate(lines):
        if not re.fullmatch(patterns[number % len(patterns)], line):
            raise BenchError(f"unexpected line in DRC report: {line!r}")
    return len(lines) // len(patterns)


def antenna_violations(text):
    """Nets that check_antennas found in violation; it must have reported exactly once."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one antenna summary (ANT-0002), found {len(found)}")
    return int(found[0])


def cell_usage(text):
    """Rows of report_cell_usage as {kind: (count, area)}, ending at its Total row."""
    lines = text.splitlines()
    heads = [number for number, line in enumerate(lines) if line.startswith("Cell type report:")]
    if len(heads) != 1:
        raise BenchError(f"expected one cell usage report, found {len(heads)}")
    rows = {}
    for line in lines[heads[0] + 1:]:
        match = re.fullmatch(r"  (\S.*?)\s+(\d+)\s+([\d.]+)", line)
        if not match:
            raise BenchError(f"unexpected line in cell usage report: {line!r}")
        rows[match[1]] = (int(match[2]), float(match[3]))
        if match[1] == "Total":
            break
    if "Total" not in rows:
        raise BenchError("cell usage report has no Total row")
    if sum(count for kind, (count, _) in rows.items() if kind != "Total") != rows["Total"][0]:
        raise BenchError("cell usage rows do not add up to their Total")
    return rows


def box_area(text, name):
    """Area in um2 of the box that the layout script printed as 'NAME box x0 y0 x1 y1 um'."""
    number = r"(-?[\d.]+)"
    found = re.findall(rf"^{name} box {number} {number} {number} {number} um$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one {name} box, found {len(found)}")
    x0, y0, x1, y1 = map(float, found[0])
    if x1 <= x0 or y1 <= y0:
        raise BenchError(f"{name} box is empty")
    return (x1 - x0) * (y1 - y0)


# Flow and analysis

def run_flow(work):
    run_tool([str(FLOW / "run.sh"), str(work)], work, "flow.log")
    results = work / RESULTS
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {results / name}")
    return results


def openroad(script, folder, log_name):
    return run_tool([tool("openroad"), "-no_init", "-no_splash", "-threads", "2", "-exit", script.name], folder, log_name)


def time_corner(results, corner, folder):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is unset")
    liberty = Path(kit) / LIBERTY.format(CORNERS[corner])
    if not liberty.is_file():
        raise BenchError(f"{liberty} is missing")
    script = folder / f"{corner}.tcl"
    script.write_text(TIMING.format(liberty=liberty, odb=results / "6_final.odb", sdc=SDC,
                                    spef=results / "6_final.spef"))
    text = openroad(script, folder, f"{corner}.log")
    problems = setup_problems(text)
    if problems:
        raise BenchError(f"check_setup at {corner}: {problems[0]}")
    return worst_slack(text, "max"), worst_slack(text, "min")


def check_layout(results, folder):
    drc = folder / "final_drc.rpt"
    antenna = folder / "final_antenna.rpt"
    for path in (drc, antenna):
        path.unlink(missing_ok=True)
    script = folder / "layout.tcl"
    script.write_text(LAYOUT.format(odb=results / "6_final.odb", drc=drc, antenna=antenna))
    text = openroad(script, folder, "layout.log")
    usage = cell_usage(text)
    fill_count, fill_area = usage.get("Fill cell", (0, 0.0))
    return {
        "route_drc_violations": drc_violations(read(drc)),
        "antenna_violations": antenna_violations(text),
        "cell_count": usage["Total"][0] - fill_count,
        "cell_area_um2": usage["Total"][1] - fill_area,
        "core_area_um2": box_area(text, "core"),
        "die_area_um2": box_area(text, "die"),
    }


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_flow").resolve()
    try:
        work.mkdir(parents=True, exist_ok=True)
        results = run_flow(work)
        analysis = work / "analysis"
        analysis.mkdir(exist_ok=True)
        setup, hold = {}, {}
        for corner in CORNERS:
            setup[corner], hold[corner] = time_corner(results, corner, analysis)
        layout = check_layout(results, analysis)
    except (BenchError, OSError) as error:
        sys.stderr.write(f"seq_flow: {error}\n")
        return 1

    print(f"setup_slack_ns = {worst(setup)[1]:.4f}")
    print(f"hold_slack_ns = {worst(hold)[1]:.4f}")

    # Nets that break the antenna rule count as routing violations too
    print(f"route_violations = {layout['route_drc_violations'] + layout['antenna_violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"route_drc_violations = {layout['route_drc_violations']}")
    print(f"antenna_violations = {layout['antenna_violations']}")
    print(f"cell_count = {layout['cell_count']}")
    print(f"cell_area_um2 = {layout['cell_area_um2']:.1f}")
    print(f"core_area_um2 = {layout['core_area_um2']:.1f}")
    print(f"die_area_um2 = {layout['die_area_um2']:.1f}")

    times = os.times()
    record_cpu("seq_flow", "none", "", times.children_user + times.children_system)
    return 0


if __name__ == "__main__":
    sys.exit(main())
