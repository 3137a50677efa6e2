"""Place and route birsta_logic with the kit's OpenROAD flow and print its slack, violations and power."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "birsta_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
PERIOD_NS = 50.0

CONFIG = """\
export DESIGN_NAME = {design}
export DESIGN_NICKNAME = {design}
export PLATFORM = {platform}
export VERILOG_FILES = {rtl}
export SDC_FILE = {work}/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = {corners}
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = {work}/make_tracks.tcl
export FASTROUTE_TCL = {work}/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = {work}/corner_report.tcl
export NUM_CORES = {cores}
"""

# Stages 1, 3, 5 and the flash decide after CLK falls and stages 2, 4, 6 after it rises. Each decision then
# holds for a whole period, and the logic captures it half a period after the edge that made it.
SDC = """\
current_design {design}

create_clock -name clk -period {period} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# decisions, 1 to 5 ns after their edge
set falling_decisions [get_ports {{dh[0] dl[0] dh[2] dl[2] dh[4] dl[4] flash[*]}}]
set rising_decisions [get_ports {{dh[1] dl[1] dh[3] dl[3] dh[5] dl[5]}}]
set_input_delay -clock clk -clock_fall -max 5 $falling_decisions
set_input_delay -clock clk -clock_fall -min 1 $falling_decisions
set_input_delay -clock clk -max 5 $rising_decisions
set_input_delay -clock clk -min 1 $rising_decisions

# pd and test come from outside the IP
set_input_delay -clock clk -max 10 [get_ports {{pd test}}]
set_input_delay -clock clk -min 0 [get_ports {{pd test}}]

set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
"""

GRID_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

CORNER_REPORT = """\
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $report [format "%s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $report
"""


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def corner_slacks(text):
    """{(corner, 'setup' or 'hold'): slack in ns} from the per-corner report."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s+(setup|hold)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*", line)
        if not match:
            raise ReportError(f"unreadable slack line: {line!r}")
        slacks[(match.group(1), match.group(2))] = float(match.group(3))
    return slacks


def worst_slack(slacks, check, corners=CORNERS):
    missing = [corner for corner in corners if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"no {check} slack for corner {', '.join(missing)}")
    worst = min(slacks[(corner, check)] for corner in corners)

    # OpenSTA gives a huge slack where no path is constrained, which must not read as met
    if worst >= PERIOD_NS:
        raise ReportError(f"{check} slack of {worst} ns, longer than the period: nothing is constrained")
    return worst


def route_violations(text):
    """Routing shorts and spacing errors plus nets that break the antenna rule, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"unreadable route metrics: {error}")
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or value < 0:
            raise ReportError(f"no count {key} in the route metrics")
        counts.append(value)
    return sum(counts)


def total_power_mw(text, corners=CORNERS):
    """Largest total power of the corners in the final report, in mW."""
    powers = {}
    corner = None
    for line in text.splitlines():
        header = re.match(r"Corner: (\w+)\s*$", line)
        if header:
            corner = header.group(1)
            continue
        fields = line.split()
        if corner and fields and fields[0] == "Total" and corner not in powers:
            try:
                watts = float(fields[4])
            except (IndexError, ValueError):
                raise ReportError(f"unreadable power line: {line!r}")
            if not watts > 0 or watts == float("inf"):
                raise ReportError(f"unreadable power line: {line!r}")
            powers[corner] = watts * 1e3
    missing = [name for name in corners if name not in powers]
    if missing:
        raise ReportError(f"no total power for corner {', '.join(missing)}")
    return max(powers[name] for name in corners)


def tracks(platform_tracks):
    """The platform's tracks, with Metal1 to Metal5 moved onto the cells' pin grid, which the platform's miss."""
    lines = platform_tracks.splitlines()
    kept = [line for line in lines if set(line.split()[1:2]).isdisjoint(GRID_LAYERS)]
    if len(kept) == len(lines):
        raise ReportError("the platform's track script has no Metal1 to Metal5 tracks to replace")
    grid = [f"make_tracks {layer} -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42" for layer in GRID_LAYERS]
    return "\n".join(grid + kept) + "\n"


def write_design(work, flow_home, cores):
    work.mkdir(parents=True)
    fields = dict(
        design=DESIGN,
        platform=PLATFORM,
        rtl=ROOT / "rtl" / f"{DESIGN}.sv",
        work=work,
        corners=" ".join(CORNERS),
        cores=cores,
        period=PERIOD_NS,
    )
    (work / "config.mk").write_text(CONFIG.format(**fields))
    (work / "constraint.sdc").write_text(SDC.format(**fields))
    platform_tracks = read_report(Path(flow_home) / "platforms" / PLATFORM / "make_tracks.tcl")
    (work / "make_tracks.tcl").write_text(tracks(platform_tracks))
    (work / "fastroute.tcl").write_text(FASTROUTE)
    (work / "corner_report.tcl").write_text(CORNER_REPORT)


def run_flow(work, flow_home, cores):
    environment = dict(os.environ, TMPDIR="/tmp")
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={work / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish",
    ]
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise ReportError(f"the flow stopped with status {status}, see {work / 'flow.log'}")


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    slacks = corner_slacks(read_report(reports / "6_corners.rpt"))
    return {
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
        "violations": route_violations(read_report(logs / "5_2_route.json")),
        "power_mw": total_power_mw(read_report(reports / "6_finish.rpt")),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="run folder (default $SIGNOFF_DIR/orfs or build/flow)")
    parser.add_argument("--cores", type=int, choices=(1, 2), default=2)
    arguments = parser.parse_args(argv)
    work = arguments.work
    if work is None:
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    work = work.resolve()

    if work.exists():
        shutil.rmtree(work)
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise ReportError("FLOW_HOME does not point at OpenROAD-flow-scripts")
        write_design(work, flow_home, arguments.cores)
        run_flow(work, flow_home, arguments.cores)
        results = figures(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in results.items():
        print(f"{name} = {value:g}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
