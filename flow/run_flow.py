#!/usr/bin/env python3
"""Sequencer through the kit's OpenROAD flow, judged in OpenSTA one corner at a time."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

PROJECT_DIR = Path(__file__).resolve().parent.parent
FLOW_DIR = PROJECT_DIR / "flow"
DESIGN = "lna_sequencer"
PLATFORM = "ihp-sg13g2"

STDCELL_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
POWER_CORNER = "fast"
POWER_CORNER_SUPPLY_V = 1.32

UNIT_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
END_MARKER = "judgement complete"

# Power-down activity: the 32 MHz clock keeps the activity of its create_clock, enable is held
# low and rst_n high by case analysis, and the other inputs are still. OpenSTA does not carry
# the held clear through a register (it takes the synchroniser's tied-high input as a Q that
# sits at 1, which would open the clock gate), so every register output is set still by hand.
# What toggles is then the synchroniser's two clock pins and the clock gate's. Left out: the
# charge of the clk wire (its driver is the chip's), and leakage above -40 C, because the
# fast Liberty exists at -40 C only.
STA_SCRIPT = """\
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design lna_sequencer
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]
set_cmd_units -time ns
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

if {$::env(FLOW_POWER) == 1} {
  set_case_analysis 0 [get_ports enable]
  set_case_analysis 1 [get_ports rst_n]
  set_power_activity -input -activity 0
  set register_outputs [get_pins -of_objects [all_registers -cells] -filter "direction == output"]
  if {[llength $register_outputs] == 0} { error "no register outputs to hold" }
  set_power_activity -pins $register_outputs -activity 0 -duty 0
  report_power -digits 4
}
puts "%s"
""" % END_MARKER


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def route_violations(route_log, drc_report):
    """Violations after detailed routing: the last DRT-0199 count, checked against the DRC report."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", route_log, re.M)
    if not counts:
        raise FlowError("the route log has no DRT-0199 line")
    violations = int(counts[-1])
    if violations == 0 and drc_report.strip():
        raise FlowError("the route log counts no violation but the DRC report is not empty")
    if violations > 0 and not drc_report.strip():
        raise FlowError(f"the route log counts {violations} violations but the DRC report is empty")
    return violations


def time_unit_s(sta_output):
    match = re.search(r"^\s*time 1([munpf]?)s\s*$", sta_output, re.M)
    if not match:
        raise FlowError("OpenSTA reported no time unit")
    return UNIT_PREFIX[match.group(1)]


def worst_slack_ns(sta_output):
    """Setup and hold slack in ns from report_units and report_worst_slack."""
    scale = time_unit_s(sta_output) / 1e-9
    slack = {}
    for check in ("max", "min"):
        lines = re.findall(rf"^worst slack {check} (\S+)\s*$", sta_output, re.M)
        if len(lines) != 1:
            raise FlowError(f"expected one 'worst slack {check}' line, found {len(lines)}")
        try:
            value = float(lines[0]) * scale
        except ValueError:
            raise FlowError(f"unparsed slack '{lines[0]}'")
        # An unconstrained design reports an infinite slack.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"slack {lines[0]} is not a timed path")
        slack[check] = value
    return slack["max"], slack["min"]


def total_power_w(sta_output):
    if not re.search(r"Power \(Watts\)", sta_output):
        raise FlowError("the power report has no header in watts")
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", sta_output, re.M)
    if len(totals) != 1:
        raise FlowError(f"expected one Total line in the power report, found {len(totals)}")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0])
    except ValueError:
        raise FlowError(f"unparsed power total {' '.join(totals[0])}")
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3, abs_tol=1e-12):
        raise FlowError("the power total is not the sum of its parts")
    return total


def judged_output(sta_output):
    if END_MARKER not in sta_output:
        raise FlowError("OpenSTA stopped before the end of its script")
    errors = [line for line in sta_output.splitlines() if line.startswith("Error")]
    if errors:
        raise FlowError(f"OpenSTA: {errors[0]}")
    return sta_output


def worst_over_corners(corner_slacks):
    """Worst setup and hold slack over the corners, each a (setup, hold) pair in ns."""
    if set(corner_slacks) != set(CORNER_LIBERTY):
        raise FlowError(f"slack for corners {sorted(corner_slacks)}, expected {sorted(CORNER_LIBERTY)}")
    setup = min(slack[0] for slack in corner_slacks.values())
    hold = min(slack[1] for slack in corner_slacks.values())
    return setup, hold


def logic_counts(output):
    """Failed checks and unknown outputs from the logic bench's summary lines, each printed once."""
    counts = {}
    for name in ("checks", "failures", "unknown_outputs"):
        lines = re.findall(rf"^{name} = (\S+)\s*$", output, re.M)
        if len(lines) != 1 or not lines[0].isdigit():
            raise FlowError(f"the logic bench printed {len(lines)} readable '{name}' lines, expected one")
        counts[name] = int(lines[0])
    if counts["checks"] == 0:
        raise FlowError("the logic bench made no check on the final netlist")
    return counts["failures"], counts["unknown_outputs"]


def run_logic(results, work_home):
    """The logic bench and reset test on the flow's final netlist, with the kit's cell models."""
    netlist = results / "6_final.v"
    if not netlist.is_file():
        raise FlowError(f"missing {netlist}")
    run = subprocess.run(["bash", str(PROJECT_DIR / "tools" / "logic_bench.sh"), "--netlist", str(netlist)],
                         env=dict(os.environ, SIGNOFF_DIR=str(work_home / "logic")),
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work_home / "logic.log").write_text(run.stdout)
    if run.returncode != 0:
        raise FlowError(f"the logic bench on the final netlist exited with status {run.returncode}")
    return logic_counts(run.stdout)


def run_orfs(work_home):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={work_home}", f"NUM_CORES={os.environ.get('NUM_CORES', '2')}"]

    # Make does not notice an edited config.mk, so every run starts clean.
    with open(work_home / "flow.log", "w") as log:
        for target in ("clean_all", "finish"):
            status = subprocess.run(make + [target], stdout=log, stderr=subprocess.STDOUT).returncode
            if status != 0:
                raise FlowError(f"make {target} failed with status {status} (see {work_home / 'flow.log'})")


def run_sta(corner, results, work_home):
    liberty = Path(os.environ.get("PDK_ROOT", ""), STDCELL_LIB, CORNER_LIBERTY[corner])
    inputs = {
        "FLOW_LIBERTY": liberty,
        "FLOW_NETLIST": results / "6_final.v",
        "FLOW_SPEF": results / "6_final.spef",
        "FLOW_SDC": FLOW_DIR / f"{DESIGN}.sdc",
    }
    for path in inputs.values():
        if not path.is_file():
            raise FlowError(f"missing {path}")

    script = work_home / "judge.tcl"
    script.write_text(STA_SCRIPT)
    environment = dict(os.environ, FLOW_POWER="1" if corner == POWER_CORNER else "0",
                       **{name: str(path) for name, path in inputs.items()})
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], env=environment,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work_home / f"sta_{corner}.log").write_text(run.stdout)
    if run.returncode != 0:
        raise FlowError(f"OpenSTA at the {corner} corner exited with status {run.returncode}")
    return judged_output(run.stdout)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR") or str(PROJECT_DIR / "build" / "flow")
    work_home = Path(run_dir).resolve()
    work_home.mkdir(parents=True, exist_ok=True)
    results = work_home / "results" / PLATFORM / DESIGN / "base"
    reports = work_home / "reports" / PLATFORM / DESIGN / "base"
    logs = work_home / "logs" / PLATFORM / DESIGN / "base"

    try:
        start = time.monotonic()
        run_orfs(work_home)
        wall_time = time.monotonic() - start

        violations = route_violations(read_text(logs / "5_2_route.log"), read_text(reports / "5_route_drc.rpt"))

        corner_slacks = {}
        for corner in CORNER_LIBERTY:
            output = run_sta(corner, results, work_home)
            corner_slacks[corner] = worst_slack_ns(output)
            if corner == POWER_CORNER:
                power_uw = total_power_w(output) * 1e6
        setup, hold = worst_over_corners(corner_slacks)
        netlist_failures, netlist_unknown = run_logic(results, work_home)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow wall time {wall_time:.0f} s")
    for corner, (corner_setup, corner_hold) in corner_slacks.items():
        print(f"{corner} corner: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"pd_power_uw = {power_uw:.3f}")
    print(f"pd_current_ua = {power_uw / POWER_CORNER_SUPPLY_V:.3f}")
    print(f"netlist_failures = {netlist_failures}")
    print(f"netlist_unknown_outputs = {netlist_unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
