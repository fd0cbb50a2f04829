#!/usr/bin/env python3
"""Known-answer and refusal tests of tools/plots.py, on the made-up run logs under tests/cases/plots."""

import shutil
import subprocess
import sys
import tempfile
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402

# The case logs follow simple rules, so every expected value below can be worked out by hand.
# S21 at 2.3 GHz is -9 + 0.75 code dB plus a corner offset (ss_hot -1.4, ss_cold -0.6, ff_hot
# +0.8, ff_cold +0.3), and vctrl is 0.75 - 0.0125 code V. The band S11 sits near -15 dB and the
# band S21 near the code's gain, so a swapped column lands far off. ss_cold prints its codes from
# 31 down to 0. The worst corner is ss_hot for S21 and S11 and ff_hot for the noise figure.
CASES = ROOT / "tests" / "cases" / "plots" / "spec"


def case_copy(folder):
    spec = Path(folder) / "spec"
    shutil.copytree(CASES, spec)
    return spec


def edit_log(spec, bench, corner, change):
    log = spec / bench / corner / "run.log"
    log.write_text(change(log.read_text()))


def expect_refusal(action, words):
    try:
        action()
    except plots.PlotError as error:
        ok = all(word in str(error) for word in words)
        return ok, f"refused: {error}"
    return False, "accepted"


def close(value, expected):
    return abs(value - expected) < 1e-6


def test_gain_by_code(folder):
    data = plots.read_all(CASES)
    tt = data["codes"]["tt"]
    ok = (close(tt["s21_db"][7], -3.75) and close(tt["s21_db"][31], 14.25) and close(tt["vctrl_v"][7], 0.6625)
          and close(data["codes"]["ff_hot"]["s21_db"][0], -8.2))
    return ok, f"tt code 7 {tt['s21_db'][7]} dB at {tt['vctrl_v'][7]} V, code 31 {tt['s21_db'][31]} dB " \
               f"(expected -3.75 dB at 0.6625 V, 14.25 dB)"


def test_reversed_code_order(folder):
    ss_cold = plots.read_codes(CASES, "ss_cold")
    ok = (close(ss_cold["s21_db"][0], -9.6) and close(ss_cold["s21_db"][7], -4.35)
          and close(ss_cold["s21_db"][31], 13.65) and close(ss_cold["vctrl_v"][31], 0.3625))
    return ok, f"ss_cold, printed from code 31 down: code 0 {ss_cold['s21_db'][0]}, code 31 " \
               f"{ss_cold['s21_db'][31]} dB (expected -9.6 and 13.65)"


def test_band_columns(folder):
    tt = plots.read_codes(CASES, "tt")
    s11, s21 = tt["band_s11_db"], tt["band_s21_db"]
    ok = (close(s11[31][4], -12.5) and close(s21[31][4], 14.25) and close(s11[0][0], -15)
          and close(s21[0][0], -9.16) and close(s11[0][8], -13))
    return ok, f"tt code 31 at 2.3 GHz S11 {s11[31][4]}, S21 {s21[31][4]} (expected -12.5 and 14.25); " \
               f"code 0 at 2.1 GHz S11 {s11[0][0]}, S21 {s21[0][0]} (expected -15 and -9.16)"


def test_noise_by_frequency(folder):
    nf = plots.read_noise(CASES, "ff_hot")
    ok = close(nf[0], 4.0) and close(nf[20], 3.6) and close(nf[40], 4.0) and close(nf[10], 3.8)
    return ok, f"ff_hot NF at 2.1, 2.2, 2.3 GHz {nf[0]}, {nf[10]}, {nf[20]} dB (expected 4.0, 3.8, 3.6)"


def test_wake_columns(folder):
    wake = plots.read_wake(CASES)
    at_100 = [wake[key][10] for key in ("vctrl_v", "i1_ma", "i3_ma", "i5_ma", "code")]
    at_1000 = [wake["vctrl_v"][100], wake["code"][100]]
    ok = (all(close(value, expected) for value, expected in zip(at_100, (0.75, 1.72933, 2.85398, 2.41082, 0)))
          and close(at_1000[0], 0.5625) and at_1000[1] == 15)
    return ok, f"at 100 ns vctrl, i1, i3, i5, code {at_100} (expected 0.75, 1.72933, 2.85398, 2.41082, 0); " \
               f"at 1000 ns {at_1000} (expected 0.5625, 15)"


def test_envelope(folder):
    envelope = plots.read_envelope(CASES)
    ok = len(envelope) == 56 and close(envelope[0], 0) and close(envelope[55], 1.5) and close(envelope[4], 0.948181)
    return ok, f"{len(envelope)} windows, first {envelope[0]}, 40 ns {envelope[4]}, last {envelope[55]} mV " \
               f"(expected 56, 0, 0.948181, 1.5)"


def test_worst_corners(folder):
    worst = plots.band_corners(plots.read_all(CASES))
    ok = worst == {"s21": "ss_hot", "s11": "ss_hot", "nf": "ff_hot"}
    return ok, f"worst corners {worst} (expected ss_hot, ss_hot, ff_hot)"


def test_missing_log(folder):
    spec = case_copy(folder)
    (spec / "wake" / "tt" / "run.log").unlink()
    return expect_refusal(lambda: plots.read_all(spec), ("wake", "run.log is missing"))


def test_missing_corner(folder):
    spec = case_copy(folder)
    shutil.rmtree(spec / "noise" / "ff_cold")
    return expect_refusal(lambda: plots.read_all(spec), ("noise", "ff_cold"))


def test_missing_bench(folder):
    spec = case_copy(folder)
    shutil.rmtree(spec / "wake_tone")
    return expect_refusal(lambda: plots.read_all(spec), ("wake_tone",))


def test_garbled_number(folder):
    spec = case_copy(folder)
    edit_log(spec, "codes", "ff_hot", lambda text: text.replace("s21_db 15.05\n", "s21_db 15.0.5\n", 1))
    return expect_refusal(lambda: plots.read_all(spec), ("ff_hot", "15.0.5"))


def test_cut_line(folder):
    spec = case_copy(folder)
    edit_log(spec, "codes", "tt", lambda text: text.replace("code 12 vctrl 0.6 s21_db 0 s11_max_db -12.12",
                                                            "code 12 vctrl 0.6 s21_db", 1))
    return expect_refusal(lambda: plots.read_all(spec), ("garbled code line",))


def test_swapped_keys(folder):
    spec = case_copy(folder)
    edit_log(spec, "codes", "tt", lambda text: text.replace("s11_db -12.5 s21_db 14.25", "s21_db 14.25 s11_db -12.5", 1))
    return expect_refusal(lambda: plots.read_all(spec), ("garbled band line",))


def test_not_finite(folder):
    spec = case_copy(folder)
    edit_log(spec, "noise", "ss_hot", lambda text: text.replace("nf_db 3.5\n", "nf_db nan\n", 1))
    return expect_refusal(lambda: plots.read_all(spec), ("ss_hot", "not finite"))


def test_missing_point(folder):
    spec = case_copy(folder)
    edit_log(spec, "noise", "tt", lambda text: text.replace("nf code 31 f_ghz 2.37 nf_db 2.74\n", "", 1))
    return expect_refusal(lambda: plots.read_all(spec), ("1 of 41 points missing", "2.37"))


def test_missing_code(folder):
    spec = case_copy(folder)
    edit_log(spec, "codes", "ss_hot", lambda text: text.replace("code 30 vctrl", "code 29 vctrl", 1))
    return expect_refusal(lambda: plots.read_all(spec), ("ss_hot", "29 is printed twice"))


def test_cut_run(folder):
    spec = case_copy(folder)
    edit_log(spec, "wake", "tt", lambda text: text[:text.index("wake t_ns 2000 ")])
    return expect_refusal(lambda: plots.read_all(spec), ("101 of 301 points missing",))


def test_off_grid(folder):
    spec = case_copy(folder)
    edit_log(spec, "wake_tone", "tt", lambda text: text.replace("window 20 ns", "window 25 ns", 1))
    return expect_refusal(lambda: plots.read_all(spec), ("25 is not on the bench's grid",))


def test_wrong_corner(folder):
    spec = case_copy(folder)
    shutil.copy(spec / "codes" / "ss_cold" / "run.log", spec / "codes" / "ss_hot" / "run.log")
    return expect_refusal(lambda: plots.read_all(spec), ("expected a run at ss_hot (ss, 1.08 v, 85 c)", "-40 c"))


def png_facts(path):
    """Width, height and the tEXt entries of a PNG."""
    data = path.read_bytes()
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    texts, offset = {}, 8
    while offset < len(data):
        length = int.from_bytes(data[offset:offset + 4], "big")
        kind, body = data[offset + 4:offset + 8], data[offset + 8:offset + 8 + length]
        if kind == b"tEXt":
            key, value = body.split(b"\0", 1)
            texts[key.decode("latin-1")] = value.decode("latin-1")
        elif kind == b"zTXt":
            key, value = body.split(b"\0", 1)
            texts[key.decode("latin-1")] = zlib.decompress(value[1:]).decode("latin-1")
        offset += 12 + length
    return width, height, texts


def test_pngs(folder):
    out = Path(folder) / "doc"
    paths = plots.make_plots(str(CASES), out, run="case logs")
    facts = []
    ok = [path.name for path in paths] == ["gain_vs_code.png", "band.png", "wake.png"]
    for path in paths:
        width, height, texts = png_facts(path)
        size = path.stat().st_size
        facts.append(f"{path.name} {width}x{height} {size} B")
        ok = ok and (width, height) == (800, 500) and size < 100_000
        described = texts.get("Description", "")
        ok = ok and "made by tools/plots.py from spec (case logs)" == described and str(ROOT) not in described
    return ok, ", ".join(facts) + ", each naming its folder in Description without a machine path"


def test_shown_path(folder):
    cases = {
        "/somewhere/clone/build/signoff/semper_gain/spec": "build/signoff/semper_gain/spec",
        "/a/build/x/build/signoff/semper_gain/spec": "build/signoff/semper_gain/spec",
        "build/signoff/semper_gain/spec": "build/signoff/semper_gain/spec",
        "/elsewhere/logs/spec": "spec",
    }
    shown = {given: plots.shown_path(given) for given in cases}
    return shown == cases, ", ".join(f"{given} -> {result}" for given, result in shown.items())


def test_no_png_when_refused(folder):
    spec = case_copy(folder)
    (spec / "noise" / "tt" / "run.log").unlink()
    out = Path(folder) / "doc"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "plots.py"), "--spec", str(spec), "--out", str(out)],
                            capture_output=True, text=True)
    written = sorted(path.name for path in out.glob("*.png")) if out.is_dir() else []
    ok = result.returncode == 1 and "run.log is missing" in result.stderr and not written
    return ok, f"exit {result.returncode}, '{result.stderr.strip()}', {len(written)} PNGs written"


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
