#!/usr/bin/env python3
"""Known-answer and refusal tests of tools/linearity.py on iip3 logs written here."""

import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import linearity  # noqa: E402

TITLES = {"tt": "tt, 1.2 V, 27 C", "ss_cold": "ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs"}


def known(corner, code):
    """Distinct figures for every run: the corner sets the tens, the code the units."""
    offset = 0.0 if corner == "tt" else 10.0
    return {"ss_gain_db": 20.0 - code / 2 - offset / 5, "p1db_dbm": -30.0 + code / 4 + offset / 10,
            "iip3_dbm": -20.0 + code / 4 + offset / 10}


def write_run(spec, corner, code, body=None, title=None, deck_code=None):
    folder = Path(spec) / "iip3" / f"{corner}_code_{float(code)}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"* run at {TITLES[corner]}\n.param code=31\nx1 a b c\n"
                                   f".param code={deck_code if deck_code is not None else float(code)}\n")
    if body is None:
        figures = known(corner, code)
        body = "".join(f"{name} = {value}\n" for name, value in figures.items())
    (folder / "run.log").write_text(f"Circuit: * run at {(title or TITLES[corner]).lower()}\n"
                                    f"single tone -40 dBm gain drop 0.1 dB\n{body}")


def case(folder):
    spec = Path(folder) / "spec"
    for corner in linearity.CORNERS:
        for code in linearity.CODES:
            write_run(spec, corner, code)
    return spec


def refused(action, words):
    try:
        action()
    except linearity.LinearityError as error:
        return all(word in str(error) for word in words), f"refused: {error}"
    return False, "accepted"


def test_known_answer(folder):
    results = linearity.read_all(case(folder))
    wrong = [key for key, value in results.items() if value != known(*key)]
    text = linearity.table(results, "case logs")
    rows = ["| tt | 8 | 16.00 | -28.0 | -18.0 |", "| ss_cold | 31 | 2.50 | -21.2 | -11.2 |"]
    ok = not wrong and all(row in text.splitlines() for row in rows)
    return ok, f"{len(results)} runs read, wrong {wrong}, rows {'found' if ok else 'missing'}"


def test_order_kept(folder):
    results = linearity.read_all(case(folder))
    keys = list(results)
    expected = [(corner, code) for corner in linearity.CORNERS for code in linearity.CODES]
    return keys == expected, f"order {keys[:3]} ... {keys[-1]}"


def test_error_line(folder):
    spec = case(folder)
    write_run(spec, "tt", 0, body="error: no pair of levels 6 dB apart has the fundamental within 0.2 dB\n")
    results = linearity.read_all(spec)
    text = linearity.table(results, "case logs")
    ok = results[("tt", 0)] == {"error": "no pair of levels 6 dB apart has the fundamental within 0.2 dB"}
    ok = ok and "| tt | 0 | | | no valid figure: no pair of levels" in text
    return ok, f"tt code 0 read as {results[('tt', 0)]}"


def test_missing_run(folder):
    spec = case(folder)
    for name in ("run.log", "run.sp"):
        (spec / "iip3" / "ss_cold_code_24.0" / name).unlink()
    return refused(lambda: linearity.read_all(spec), ("ss_cold", "code 24", "missing"))


def test_garbled_number(folder):
    spec = case(folder)
    write_run(spec, "tt", 16, body="ss_gain_db = 12.0\np1db_dbm = -2x7\niip3_dbm = -17.0\n")
    return refused(lambda: linearity.read_all(spec), ("p1db_dbm", "not a number"))


def test_not_finite(folder):
    spec = case(folder)
    write_run(spec, "tt", 16, body="ss_gain_db = 12.0\np1db_dbm = -27.0\niip3_dbm = nan\n")
    return refused(lambda: linearity.read_all(spec), ("iip3_dbm", "not finite"))


def test_cut_run(folder):
    spec = case(folder)
    write_run(spec, "ss_cold", 8, body="ss_gain_db = 12.0\np1db_dbm = -27.0\n")
    return refused(lambda: linearity.read_all(spec), ("no iip3_dbm", "did not finish"))


def test_wrong_corner(folder):
    spec = case(folder)
    write_run(spec, "ss_cold", 8, title="ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs")
    return refused(lambda: linearity.read_all(spec), ("expected a run at ss_cold", "85 c"))


def test_wrong_code(folder):
    spec = case(folder)
    write_run(spec, "tt", 8, deck_code=16.0)
    return refused(lambda: linearity.read_all(spec), ("last code parameter is 16.0", "not 8"))


def test_command_refuses(folder):
    spec = case(folder)
    (spec / "iip3" / "tt_code_31.0" / "run.log").unlink()
    out = Path(folder) / "doc"
    out.mkdir()
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "linearity.py"), "--spec", str(spec),
                             "--out", str(out), "--run", "case logs"], capture_output=True, text=True)
    written = sorted(path.name for path in out.iterdir())
    ok = result.returncode == 1 and "missing" in result.stderr and not written
    return ok, f"exit {result.returncode}, '{result.stderr.strip()}', {len(written)} files written"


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
