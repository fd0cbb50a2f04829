#!/usr/bin/env python3
"""Known-answer tests of tools/datasheet_tables.py, on a spec folder written here."""

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_tables as dt  # noqa: E402

ROWS = ["s21_max", "control_range", "monotonic", "noise_figure", "s11", "s22", "lna_stability", "inner_stability",
        "function", "wake_bias", "wake_vctrl", "wake_hold", "wake_envelope", "wake_hold_envelope",
        "wake_ramp_envelope", "vctrl_ceiling", "vctrl_floor", "dac_stability", "model_agreement", "model_range",
        "model_nf", "model_s11", "model_supply", "model_wake_delay", "package_s21", "package_s11", "package_inner_stability",
        "package_supply_impedance"]


def spec(folder, value=None, drop=None, garble=None, trim=None):
    """A spec folder whose every row reads 1.5 plus the corner's index, unless value gives it;
    trim gives the one-trim rows' samples as (where, low, high)."""
    folder = Path(folder)
    lines = ["row,where,value,unit,netlist"]
    for index, corner in enumerate(dt.CORNERS):
        for row in ROWS:
            if (row, corner) == drop:
                continue
            text = "abc" if (row, corner) == garble else str((value or {}).get((row, corner), 1.5 + index))
            lines.append(f"{row},{corner},{text},,schematic")
        lines.append(f'untrimmed_spread,"{corner}, sigma/mean of 30 samples",0.0{index + 1},,schematic')
        for bench, log, figures in (("wake", "run.log", {"power_mw": 9.8 + index}),
                                    ("wake_tone", "run.log", {"hold_vctrl_end_mv": 0.6}),
                                    ("model", "command.log", {"nf_db": 3.0}),
                                    ("model_wake", "command.log", {"idd_ma": 8.2, "wake_delay_ns": 1690}),
                                    ("package_sparam", "run.log", {"mu_low_min": 1.0015, "mu_low_ghz": 0.01,
                                                                   "mu_high_min": 1.0022, "mu_high_ghz": 39.7164}),
                                    ("package_supply", "run.log", {"z_peak_ohm": 11.6, "z_peak_ghz": 0.841169})):
            run = folder / bench / corner
            run.mkdir(parents=True, exist_ok=True)
            (run / log).write_text("".join(f"{name} = {number}\n" for name, number in figures.items()))
    lines.append("powerdown_current,ff_hot,2.72,uA,schematic")
    for where, low, high in trim or [("tt sample 1", 8.40, 8.50), ("ss_cold sample 2", 8.31, 8.60)]:
        lines.append(f"supply_trimmed,{where},8.5,mA,schematic")
        lines.append(f"supply_one_trim_low,{where},{low},mA,schematic")
        lines.append(f"supply_one_trim_high,{where},{high},mA,schematic")
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def expect_error(action):
    try:
        action()
    except dt.TableError as error:
        return True, f"refused: {error}"
    return False, "accepted"


def cells(text, label):
    lines = text.splitlines()
    start = lines.index(f"   * - {label}")
    return [line.strip()[2:] for line in lines[start + 1:start + 8]]


def test_known_answer(folder):
    results, package = dt.tables(dt.Run(spec(folder, value={("s21_max", "ss_hot"): 13.456})), "a test run")
    row = cells(results, "S21 at code 31, lowest over band (dB)")
    ok = row[:6] == [">= 11", "1.50", "13.46", "3.50", "4.50", "5.50"] and "from a test run" in results
    return ok, f"S21 row {row[:6]}"


def test_percent_and_only(folder):
    results, _ = dt.tables(dt.Run(spec(folder)), "run")
    spread = cells(results, "spread before trim, sigma over mean, including the reference stand-in's own mismatch (%)")[1:6]
    down = cells(results, "power-down current, VDD and IREF pin (uA)")[1:6]
    ok = spread == ["1.00", "2.00", "3.00", "4.00", "5.00"] and down == ["", "", "", "2.72", ""]
    return ok, f"spread {spread}, power-down {down} (expected 1 to 5 %, and 2.72 at ff_hot only)"


def test_one_trim_extremes_both_orders(folder):
    out = []
    for name, trim in (("a", [("tt sample 1", 8.40, 8.50), ("ss_cold sample 2", 8.31, 8.60)]),
                       ("b", [("ss_cold sample 2", 8.31, 8.60), ("tt sample 1", 8.40, 8.50)])):
        _, package = dt.tables(dt.Run(spec(Path(folder) / name, trim=trim)), "run")
        lines = package.splitlines()
        out.append([lines[lines.index("   * - " + label) + 2].strip()
                    for label in ("supply current at 1.08 V and 1.32 V, the lower of the two (mA)",
                                  "supply current at 1.08 V and 1.32 V, the higher of the two (mA)")])
    expected = ["- 8.310 (ss_cold sample 2) to 8.400", "- 8.500 to 8.600 (ss_cold sample 2)"]
    return out[0] == expected and out[1] == expected, f"{out[0]} and {out[1]}"


def test_mu_frequency(folder):
    _, package = dt.tables(dt.Run(spec(folder)), "run")
    low = cells(package, "mu, 10 MHz to 0.5 GHz, every code")[1]
    high = cells(package, "mu, 0.5 to 40 GHz, every code")[1]
    return low == "1.0015 at 10 MHz" and high == "1.0022 at 39.7 GHz", f"{low}; {high}"


def test_missing_row(folder):
    return expect_error(lambda: dt.tables(dt.Run(spec(folder, drop=("noise_figure", "ff_cold"))), "run"))


def test_garbled_value(folder):
    return expect_error(lambda: dt.Run(spec(folder, garble=("s11", "tt"))))


def test_nan_value(folder):
    return expect_error(lambda: dt.Run(spec(folder, value={("s22", "tt"): "nan"})))


def test_missing_log(folder):
    run = spec(folder)
    (run / "model" / "ss_hot" / "command.log").unlink()
    return expect_error(lambda: dt.tables(dt.Run(run), "run"))


def test_missing_values(folder):
    return expect_error(lambda: dt.Run(Path(folder) / "absent"))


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
