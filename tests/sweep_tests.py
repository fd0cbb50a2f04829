#!/usr/bin/env python3
"""Known-answer tests of tools/sweep.py, on run logs written here."""

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import sweep  # noqa: E402


def codes_log(folder, gains, vctrl=None, figures=None, drop=None, twice=None, garble=None):
    """A codes run.log with the given S21 per code, and the figures the bench would print."""
    vctrl = vctrl or [0.86 - 0.015 * code for code in range(32)]
    lines = ["Doing analysis at TEMP = 27.000000"]
    for code in range(32):
        if code == drop:
            continue
        gain = "1.2.3" if code == garble else f"{gains[code]:.6g}"
        lines.append(f"code {code} vctrl {vctrl[code]:.6g} s21_db {gain} s11_max_db -12.5")
        if code == twice:
            lines.append(lines[-1])
    steps = [gains[k + 1] - gains[k] for k in range(31)]
    printed = {"range_db": gains[31] - gains[0], "least_step_db": min(steps), "s11_max_db": -12.5,
               "gain_min_code": gains.index(min(gains))}
    printed.update(figures or {})
    lines += [f"{name} = {value}" for name, value in printed.items() if value is not None]
    path = Path(folder) / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def expect_error(action):
    try:
        action()
    except sweep.SweepError as error:
        return True, f"refused: {error}"
    return False, "accepted"


def ramp(step_at=None, size=0.8):
    """S21 rising 0.8 dB a code, except a step of size dB from code step_at to the next."""
    gains = [-10 + 0.8 * code for code in range(32)]
    if step_at is not None:
        gains = [gain + (size - 0.8) * (code > step_at) for code, gain in enumerate(gains)]
    return gains


def test_least_step_early(folder):
    gains = ramp(3, 0.1)
    summary = sweep.codes_summary(codes_log(folder, gains))
    ok = summary["least_step_code"] == 3 and abs(summary["least_step_db"] - 0.1) < 1e-6
    return ok, f"least step {summary['least_step_db']:.4f} dB at code {summary['least_step_code']} (expected 0.1 at 3)"


def test_least_step_late(folder):
    gains = ramp(27, 0.1)
    summary = sweep.codes_summary(codes_log(folder, gains))
    ok = summary["least_step_code"] == 27 and abs(summary["least_step_db"] - 0.1) < 1e-6
    return ok, f"least step {summary['least_step_db']:.4f} dB at code {summary['least_step_code']} (expected 0.1 at 27)"


def test_falling_step_sign(folder):
    gains = ramp(12, -0.3)
    summary = sweep.codes_summary(codes_log(folder, gains))
    ok = abs(summary["least_step_db"] + 0.3) < 1e-6 and summary["least_step_code"] == 12
    return ok, f"least step {summary['least_step_db']:.4f} dB (expected -0.3, a fall)"


def test_vctrl_span(folder):
    vctrl = [0.9 - 0.02 * code for code in range(32)]
    vctrl[5], vctrl[20] = 0.95, 0.05
    summary = sweep.codes_summary(codes_log(folder, ramp(), vctrl=vctrl))
    ok = summary["vctrl_max_v"] == 0.95 and summary["vctrl_min_v"] == 0.05
    return ok, f"vctrl {summary['vctrl_min_v']} to {summary['vctrl_max_v']} (expected 0.05 to 0.95)"


def test_range_and_code31(folder):
    summary = sweep.codes_summary(codes_log(folder, ramp()))
    ok = abs(summary["range_db"] - 24.8) < 1e-6 and abs(summary["s21_code31_db"] - 14.8) < 1e-4
    return ok, f"range {summary['range_db']:.3f} dB, code 31 {summary['s21_code31_db']:.3f} dB (expected 24.8, 14.8)"


def test_missing_code(folder):
    return expect_error(lambda: sweep.codes_summary(codes_log(folder, ramp(), drop=17)))


def test_code_twice(folder):
    return expect_error(lambda: sweep.codes_summary(codes_log(folder, ramp(), twice=4)))


def test_garbled_gain(folder):
    return expect_error(lambda: sweep.codes_summary(codes_log(folder, ramp(), garble=9)))


def test_missing_figure(folder):
    return expect_error(lambda: sweep.codes_summary(codes_log(folder, ramp(), figures={"range_db": None})))


def test_nan_figure(folder):
    return expect_error(lambda: sweep.codes_summary(codes_log(folder, ramp(), figures={"least_step_db": "nan"})))


def test_missing_log(folder):
    return expect_error(lambda: sweep.codes_summary(Path(folder) / "absent" / "run.log"))


def test_no_verdict(folder):
    return expect_error(lambda: sweep.row_lines("codes tt: range_db=20\nNot a sign-off.\n", ("codes",)))


def test_no_bench_line(folder):
    text = "row control_range, met on the schematic: 22 dB (at least 20) at tt\n"
    return expect_error(lambda: sweep.row_lines(text, ("codes", "noise")))


def test_bench_failure_flagged(folder):
    good = "codes tt: range_db=22.9, least_step_db=0.18"
    bad = "dac_loop tt: ngspice: error: no valid loop gain; see run.log"
    ok = not sweep.bench_failed(good) and sweep.bench_failed(bad)
    return ok, "a bench's error line is flagged and a clean line is not"


def bias_logs(folder, currents, corner="tt", garble=None, drop=None, twice=None):
    """bias_block sample logs under folder, currents[k] giving sample k+1's settled uA per line."""
    for k, sample in enumerate(currents, start=1):
        run = Path(folder) / f"{corner}_sample_{k}"
        run.mkdir(parents=True)
        lines = []
        for name in sweep.BIAS_LINES:
            if (k, name) == drop:
                continue
            value = "2.5.1" if (k, name) == garble else f"{sample.get(name, 100.0):.6g}"
            lines.append(f"line {name} settled_ua {value} error_pct 1e-08")
            if (k, name) == twice:
                lines.append(lines[-1])
        lines.append("settle_error_pct = 1e-08")
        (run / "run.log").write_text("\n".join(lines) + "\n")
    return Path(folder)


def test_bias_spread_known_answer(folder):
    # ib1 100, 110, 90 uA: sigma 10, mean 100, so 10 %; ib3 50, 51, 52: sigma 1, mean 51, so 1.96 %
    currents = [{"ib1": 100, "ib3": 50}, {"ib1": 110, "ib3": 51}, {"ib1": 90, "ib3": 52}]
    spread = sweep.bias_spread(bias_logs(folder, currents), "tt", 3)
    ok = abs(spread["ib1"] - 10.0) < 1e-6 and abs(spread["ib3"] - 100 / 51) < 1e-6 and spread["ibuf"] == 0
    return ok, f"ib1 {spread['ib1']:.4f} %, ib3 {spread['ib3']:.4f} %, ibuf {spread['ibuf']:.4f} % (expected 10, 1.9608, 0)"


def test_bias_spread_order_free(folder):
    # the same currents in the other order give the same spread
    one = sweep.bias_spread(bias_logs(Path(folder) / "a", [{"ib1": 90}, {"ib1": 110}]), "tt", 2)
    two = sweep.bias_spread(bias_logs(Path(folder) / "b", [{"ib1": 110}, {"ib1": 90}]), "tt", 2)
    ok = abs(one["ib1"] - two["ib1"]) < 1e-9 and abs(one["ib1"] - 100 * (200 ** 0.5) / 100) < 1e-6
    return ok, f"ib1 {one['ib1']:.4f} % and {two['ib1']:.4f} % (expected 14.1421 both)"


def test_bias_garbled_current(folder):
    return expect_error(lambda: sweep.bias_spread(bias_logs(folder, [{}, {}], garble=(2, "ibuf")), "tt", 2))


def test_bias_missing_line(folder):
    return expect_error(lambda: sweep.bias_spread(bias_logs(folder, [{}, {}], drop=(1, "idac_low")), "tt", 2))


def test_bias_line_twice(folder):
    return expect_error(lambda: sweep.bias_spread(bias_logs(folder, [{}, {}], twice=(1, "ib3")), "tt", 2))


def test_bias_missing_sample(folder):
    return expect_error(lambda: sweep.bias_spread(bias_logs(folder, [{}, {}]), "tt", 3))


def test_untrimmed_spread(folder):
    for k, value in enumerate((8.0, 8.5, 9.0), start=1):
        run = Path(folder) / f"tt_sample_{k}"
        run.mkdir()
        (run / "run.log").write_text(f"idd_ma = 8.5\nidd_untrimmed_ma = {value}\n")
    spread = sweep.untrimmed_spread(Path(folder), "tt", 3)
    return abs(spread - 100 * 0.5 / 8.5) < 1e-6, f"{spread:.4f} % (expected 5.8824)"


def test_dnl_known_answer(folder):
    # nominal steps 15 mV; the sample's step from code 4 to 5 is 18 mV (+0.2) and from 7 to 8
    # 13.5 mV (-0.1): the worst is +0.2 at 4 to 5
    nominal = [0.86 - 0.015 * code for code in range(32)]
    sample = list(nominal)
    for code in range(5, 32):
        sample[code] -= 0.003
    for code in range(8, 32):
        sample[code] += 0.0015
    a, b = Path(folder) / "nominal", Path(folder) / "sample"
    a.mkdir(), b.mkdir()
    worst = sweep.step_error(codes_log(a, ramp(), vctrl=nominal), codes_log(b, ramp(), vctrl=sample))
    ok = worst[1] == 4 and abs(worst[2] - 0.2) < 1e-6
    return ok, f"worst {worst[2]:+.4f} at step {worst[1]} (expected +0.2 at 4)"


def test_dnl_sign_and_order(folder):
    # a short step (-0.3) and a long one (+0.25), the short one first and then last: the worst is
    # the short one wherever it is
    nominal = [0.86 - 0.015 * code for code in range(32)]
    results = []
    for short_at, long_at in ((2, 20), (20, 2)):
        sample = list(nominal)
        for code in range(short_at + 1, 32):
            sample[code] += 0.0045
        for code in range(long_at + 1, 32):
            sample[code] -= 0.00375
        a, b = Path(folder) / f"n{short_at}", Path(folder) / f"s{short_at}"
        a.mkdir(), b.mkdir()
        results.append(sweep.step_error(codes_log(a, ramp(), vctrl=nominal), codes_log(b, ramp(), vctrl=sample)))
    ok = results[0][1] == 2 and abs(results[0][2] + 0.3) < 1e-6 and results[1][1] == 20 and abs(results[1][2] + 0.3) < 1e-6
    return ok, f"worst {results[0][2]:+.3f} at {results[0][1]}, then {results[1][2]:+.3f} at {results[1][1]} (expected -0.3 at 2, then -0.3 at 20)"


def test_dnl_flat_nominal(folder):
    flat = [0.5] * 32
    a, b = Path(folder) / "n", Path(folder) / "s"
    a.mkdir(), b.mkdir()
    return expect_error(lambda: sweep.step_error(codes_log(a, ramp(), vctrl=flat), codes_log(b, ramp(), vctrl=flat)))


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
