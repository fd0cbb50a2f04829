#!/usr/bin/env python3
"""Known-answer tests of flow/run_flow.py, on log excerpts under tests/cases."""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

PROJECT_DIR = Path(__file__).resolve().parent.parent
CASES = PROJECT_DIR / "tests" / "cases"
sys.path.insert(0, str(PROJECT_DIR / "flow"))
import run_flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def refused(action):
    try:
        result = action()
    except run_flow.FlowError as error:
        return True, f"refused: {error}"
    return False, f"accepted as {result}"


def close(value, expected):
    return abs(value - expected) < 1e-9


def test_route_clean(folder):
    violations = run_flow.route_violations(case("flow_route_clean.log"), "")
    return violations == 0, f"{violations} violations (expected 0)"


def test_route_last_count(folder):
    violations = run_flow.route_violations(case("flow_route_violations.log"), case("flow_route_violations.rpt"))
    return violations == 3, f"{violations} violations (expected the last count, 3, not 61, 0 or 12)"


def test_route_report_disagrees(folder):
    return refused(lambda: run_flow.route_violations(case("flow_route_clean.log"), case("flow_route_violations.rpt")))


def test_route_cut_short(folder):
    return refused(lambda: run_flow.route_violations(case("flow_route_cut.log"), ""))


def test_route_log_missing(folder):
    return refused(lambda: run_flow.read_text(Path(folder) / "5_2_route.log"))


def test_slack_ns(folder):
    setup, hold = run_flow.worst_slack_ns(case("flow_sta_slow.log"))
    ok = close(setup, 23.1813) and close(hold, 0.3806)
    return ok, f"setup {setup} ns, hold {hold} ns (expected 23.1813 and 0.3806)"


def test_slack_seconds_to_ns(folder):
    setup, hold = run_flow.worst_slack_ns(case("flow_sta_seconds.log"))
    ok = close(setup, 24.1) and close(hold, 0.101)
    return ok, f"setup {setup} ns, hold {hold} ns from a report in seconds (expected 24.1 and 0.101)"


def test_slack_garbled(folder):
    return refused(lambda: run_flow.worst_slack_ns(case("flow_sta_garbled.log")))


def test_slack_unconstrained(folder):
    return refused(lambda: run_flow.worst_slack_ns(case("flow_sta_unconstrained.log")))


def test_sta_stopped(folder):
    return refused(lambda: run_flow.judged_output(case("flow_sta_stopped.log")))


def worst_of(first, second):
    slacks = {corner: run_flow.worst_slack_ns(case(name)) for corner, name in (first, second)}
    return run_flow.worst_over_corners(slacks)


def test_worst_setup_both_orders(folder):
    results = [worst_of(("slow", "flow_sta_setup_negative.log"), ("fast", "flow_sta_fast.log")),
               worst_of(("fast", "flow_sta_setup_negative.log"), ("slow", "flow_sta_slow.log")),
               worst_of(("fast", "flow_sta_fast.log"), ("slow", "flow_sta_setup_negative.log"))]
    ok = all(close(setup, -0.352) for setup, hold in results)
    return ok, f"worst setup {[round(setup, 4) for setup, hold in results]} ns (expected -0.352 each time)"


def test_worst_hold_both_orders(folder):
    results = [worst_of(("slow", "flow_sta_hold_negative.log"), ("fast", "flow_sta_fast.log")),
               worst_of(("fast", "flow_sta_hold_negative.log"), ("slow", "flow_sta_slow.log")),
               worst_of(("slow", "flow_sta_slow.log"), ("fast", "flow_sta_hold_negative.log"))]
    ok = all(close(hold, -0.047) for setup, hold in results)
    return ok, f"worst hold {[round(hold, 4) for setup, hold in results]} ns (expected -0.047 each time)"


def test_worst_needs_both_corners(folder):
    slacks = {"slow": run_flow.worst_slack_ns(case("flow_sta_slow.log"))}
    return refused(lambda: run_flow.worst_over_corners(slacks))


def test_power(folder):
    power = run_flow.total_power_w(case("flow_sta_fast.log"))
    return close(power, 4.7836e-6), f"{power * 1e6:.4f} uW (expected 4.7836)"


def test_power_cut_short(folder):
    return refused(lambda: run_flow.total_power_w(case("flow_sta_power_cut.log")))


LOGIC_CLEAN = "logic bench on the final netlist: 0 failed checks\nchecks = 788\nfailures = 0\nunknown_outputs = 0\n"


def test_logic_counts(folder):
    counts = run_flow.logic_counts(LOGIC_CLEAN.replace("failures = 0", "failures = 3").replace(
        "unknown_outputs = 0", "unknown_outputs = 2"))
    return counts == (3, 2), f"{counts} (expected (3, 2))"


def test_logic_counts_missing(folder):
    return refused(lambda: run_flow.logic_counts(LOGIC_CLEAN.replace("unknown_outputs = 0\n", "")))


def test_logic_counts_garbled(folder):
    return refused(lambda: run_flow.logic_counts(LOGIC_CLEAN.replace("failures = 0", "failures = x")))


def test_logic_counts_repeated(folder):
    return refused(lambda: run_flow.logic_counts(LOGIC_CLEAN + "failures = 0\n"))


def test_logic_counts_no_check(folder):
    return refused(lambda: run_flow.logic_counts(LOGIC_CLEAN.replace("checks = 788", "checks = 0")))


def test_failed_flow_prints_no_figure(folder):
    environment = dict(os.environ, FLOW_HOME=folder, SIGNOFF_DIR=folder)
    run = subprocess.run([sys.executable, str(PROJECT_DIR / "flow" / "run_flow.py")], env=environment,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    figures = [line for line in run.stdout.splitlines() if " = " in line]
    ok = run.returncode != 0 and not figures
    return ok, f"status {run.returncode}, figures {figures}, message '{run.stderr.strip()}'"


TESTS = [value for name, value in sorted(globals().items()) if name.startswith("test_")]


def main():
    passed = failed = 0
    for test in TESTS:
        with tempfile.TemporaryDirectory() as folder:
            try:
                ok, detail = test(folder)
            except Exception as error:
                ok, detail = False, f"crashed: {type(error).__name__}: {error}"
        print(f"{'PASS' if ok else 'FAIL'} {test.__name__[5:]}: {detail}")
        passed += ok
        failed += not ok
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
