#!/usr/bin/env python3
"""The datasheet's tables at every corner, from one signoff run of the whole circuit.

Reads the spec folder that `signoff run signoff/semper_gain.toml` leaves (its values.csv and the
benches' logs) and writes doc/tables/results.rst and doc/tables/package.rst, which the datasheet
includes (`make datasheet-tables SPEC=folder RUN="what made it"`). A missing row, corner, log or
figure, or a value that is not a finite number, stops it with nothing written."""

import argparse
import csv
import re
import sys
from functools import partial
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = readings.corners()
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class TableError(Exception):
    pass


number = partial(readings.number, error=TableError)



class Run:
    """One spec folder: values.csv by (row, where) and the benches' printed figures."""

    def __init__(self, spec):
        self.spec = Path(spec)
        path = self.spec / "values.csv"
        if not path.is_file():
            raise TableError(f"{path} is missing")
        self.values = {}
        with open(path, newline="") as handle:
            for line in csv.DictReader(handle):
                if "row" not in line or "where" not in line or "value" not in line:
                    raise TableError(f"{path}: no row, where and value columns")
                self.values[(line["row"], line["where"])] = number(line["value"], f"{path}: {line['row']} {line['where']}")

    def row(self, name, corner):
        key = (name, corner)
        if key not in self.values:
            raise TableError(f"{self.spec / 'values.csv'} has no row {name} at {corner}")
        return self.values[key]

    def samples(self, name):
        found = [value for (row, where), value in self.values.items()
                 if row == name and re.fullmatch(r"\w+ sample \d+", where)]
        if not found:
            raise TableError(f"{self.spec / 'values.csv'} has no samples of row {name}")
        return found

    def sample_where(self, name, value):
        return next(where for (row, where), found in self.values.items() if row == name and found == value)

    def figure(self, bench, corner, name, log="run.log"):
        path = self.spec / bench / corner / log
        if not path.is_file():
            raise TableError(f"{path} is missing")
        found = None
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match and match.group(1) == name:
                found = number(match.group(2), f"{path}: {name}")
        if found is None:
            raise TableError(f"{path} prints no {name}")
        return found


def fixed(digits):
    return lambda value: f"{value:.{digits}f}"


def sci(value):
    return f"{value:.1e}".replace("e-0", "e-")


RESULTS = [
    # label, limit, source, how a corner's cell is read, format
    ("S21 at code 31, lowest over band (dB)", ">= 11", "extracted", ("row", "s21_max"), fixed(2)),
    ("control range at 2.3 GHz (dB)", ">= 20", "extracted", ("row", "control_range"), fixed(2)),
    ("least step, code k to k+1 (dB)", ">= 0", "extracted", ("row", "monotonic"), fixed(3)),
    ("NF at code 31, highest over band (dB)", "<= 5.0", "extracted", ("row", "noise_figure"), fixed(2)),
    ("S11, every code, highest over band (dB)", "<= -8", "extracted", ("row", "s11"), fixed(2)),
    ("S22 at code 31, highest over band (dB, stretch)", "<= -10", "extracted", ("row", "s22"), fixed(2)),
    ("mu, 0.1 to 20 GHz, every code", ">= 1", "extracted", ("row", "lna_stability"), fixed(3)),
    ("ringing after an input kick, every code", "<= 0.01", "extracted", ("row", "inner_stability"), sci),
    ("gain woken by the sequencer to code 31 (dB)", ">= 11", "extracted", ("row", "function"), fixed(2)),
    ("drain current error 1 us after enable (%)", "<= 1", "extracted", ("row", "wake_bias"), fixed(3)),
    ("vctrl error 2 us after enable (LSB)", "<= 1", "extracted", ("row", "wake_vctrl"), fixed(3)),
    ("vctrl against its code-0 level during the wake (mV)", ">= 0", "extracted", ("row", "wake_hold"), sci),
    ("output envelope during the wake over its code-0 level", "<= 1", "extracted", ("row", "wake_envelope"),
     fixed(3)),
    ("static code-0 gain over the envelope in the hold (dB)", ">= 0", "extracted", ("row", "wake_hold_envelope"),
     fixed(4)),
    ("vctrl over its static code-0 level at the end of the hold (mV)", "reported", "extracted",
     ("figure", "wake_tone", "hold_vctrl_end_mv"), fixed(3)),
    ("0.1 dB less the envelope's rise over the code-31 gain, ramp (dB)", ">= 0", "extracted",
     ("row", "wake_ramp_envelope"), fixed(4)),
    ("power at code 31 (mW)", "<= 20 at tt", "extracted", ("figure", "wake", "power_mw"), fixed(2)),
    ("spread before trim, sigma over mean, including the reference stand-in's own mismatch (%)",
     "reported", "extracted", ("percent", "untrimmed_spread"), fixed(2)),
    ("power-down current, VDD and IREF pin (uA)", "<= 10 at ff_hot", "extracted",
     ("only", "ff_hot", "powerdown_current"), fixed(2)),
    ("vctrl at code 0 (V)", "<= 0.9", "extracted", ("row", "vctrl_ceiling"), fixed(3)),
    ("GCT filter input at code 31, the low level (V)", ">= 0.1", "extracted", ("row", "vctrl_floor"), fixed(3)),
    ("DAC amplifier phase margin (deg)", ">= 60", "extracted", ("row", "dac_stability"), fixed(1)),
    ("model against transistors, S21 at 2.3 GHz, every code (dB)", "<= 1", "model", ("row", "model_agreement"),
     fixed(3)),
    ("control range (dB)", ">= 20", "model", ("row", "model_range"), fixed(2)),
    ("NF at code 31, highest over band (dB)", "", "model", ("figure", "model", "nf_db", "command.log"), fixed(2)),
    ("NF against the noise bench, 2.1, 2.3 and 2.5 GHz (dB)", "<= 0.2", "model", ("row", "model_nf"), fixed(3)),
    ("worst S11 against the transistors, every code (dB)", "<= 0.2", "model", ("row", "model_s11"), fixed(4)),
    ("supply current at code 31 (mA)", "", "model", ("figure", "model_wake", "idd_ma", "command.log"), fixed(2)),
    ("supply current against the wake bench (%)", "<= 10", "model", ("row", "model_supply"), fixed(2)),
    ("wake to vctrl within 1 LSB of code 31 (ns)", "", "model", ("figure", "model_wake", "wake_delay_ns", "command.log"),
     fixed(0)),
    ("wake delay against the wake bench (%)", "<= 10", "model", ("row", "model_wake_delay"), fixed(2)),
]

PACKAGE = [
    ("S21 at code 31, lowest over band (dB)", ">= 11", ("row", "package_s21"), fixed(2)),
    ("S11, every code, highest over band (dB)", "<= -8", ("row", "package_s11"), fixed(2)),
    ("mu, 10 MHz to 0.5 GHz, every code", ">= 1", ("at", "package_sparam", "mu_low_min", "mu_low_ghz", 1000.0, "MHz"),
     fixed(4)),
    ("mu, 0.5 to 40 GHz, every code", ">= 1", ("at", "package_sparam", "mu_high_min", "mu_high_ghz", 1.0, "GHz"),
     fixed(4)),
    ("ringing after an input kick, every code", "<= 0.01", ("row", "package_inner_stability"), sci),
    ("supply impedance at VDD, 2.1 to 2.5 GHz (ohm)", "<= 10", ("row", "package_supply_impedance"), fixed(2)),
    ("supply impedance peak (ohm, at GHz)", "reported", ("at", "package_supply", "z_peak_ohm", "z_peak_ghz", 1.0, ""),
     fixed(1)),
]


def cell(run, how, corner, fmt):
    kind = how[0]
    if kind == "row":
        return fmt(run.row(how[1], corner))
    if kind == "percent":
        return fmt(100.0 * run.row(how[1], f"{corner}, sigma/mean of 30 samples"))
    if kind == "only":
        return fmt(run.row(how[2], corner)) if corner == how[1] else ""
    if kind == "figure":
        return fmt(run.figure(how[1], corner, how[2], *how[3:]))
    if kind == "at":
        _, bench, value, where, scale, unit = how
        at = run.figure(bench, corner, where) * scale
        return f"{fmt(run.figure(bench, corner, value))} at {at:.3g}{(' ' + unit) if unit else ''}"
    raise TableError(f"unknown cell kind {kind}")


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(str(w) for w in widths), ""]
    for index, row in enumerate([header] + rows):
        for column, text in enumerate(row):
            lines.append(("   * - " if column == 0 else "     - ") + text if text else ("   * -" if column == 0 else "     -"))
    return lines


def trim_extremes(run, name, worst):
    """(worst value over every sample, where, the other extreme) of a one-trim row."""
    values = run.samples(name)
    pick = min(values) if worst == "low" else max(values)
    other = max(values) if worst == "low" else min(values)
    return pick, run.sample_where(name, pick), other


def tables(run, label):
    note = [f".. Generated by tools/datasheet_tables.py from {label}. Do not edit by hand.", ""]
    rows = [[name, limit] + [cell(run, how, corner, fmt) for corner in CORNERS] + [source]
            for name, limit, source, how, fmt in RESULTS]
    supply = run.samples("supply_trimmed")
    rows.insert(17, ["supply after trim, 30 samples a corner (mA)", "8.075 to 8.925",
                     f"{min(supply):.3f} to {max(supply):.3f} over all {len(supply)} samples", "", "", "", "",
                     "extracted"])
    results = note + list_table(["figure", "limit"] + list(CORNERS) + ["source"], rows, [34, 12, 9, 9, 9, 9, 9, 9])
    package_rows = [[name, limit] + [cell(run, how, corner, fmt) for corner in CORNERS]
                    for name, limit, how, fmt in PACKAGE]
    package = note + list_table(["packaged figure", "limit"] + list(CORNERS), package_rows, [34, 12, 9, 9, 9, 9, 9])
    low, low_where, low_other = trim_extremes(run, "supply_one_trim_low", "low")
    high, high_where, high_other = trim_extremes(run, "supply_one_trim_high", "high")
    count = len(run.samples("supply_one_trim_low"))
    package += [""] + list_table(
        ["figure", "limit", f"{count} samples, every corner"],
        [["supply current at 1.08 V and 1.32 V, the lower of the two (mA)", ">= 8.075",
          f"{low:.3f} ({low_where}) to {low_other:.3f}"],
         ["supply current at 1.08 V and 1.32 V, the higher of the two (mA)", "<= 8.925",
          f"{high_other:.3f} to {high:.3f} ({high_where})"]], [40, 20, 40])
    return "\n".join(results) + "\n", "\n".join(package) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", required=True, help="the spec folder of a signoff run of semper_gain")
    parser.add_argument("--run", required=True, help="what made that run, for the tables' header")
    parser.add_argument("--out", default=str(ROOT / "doc" / "tables"))
    args = parser.parse_args(argv)
    try:
        results, package = tables(Run(args.spec), args.run)
    except TableError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.rst").write_text(results)
    (out / "package.rst").write_text(package)
    print(f"datasheet_tables: wrote {out / 'results.rst'} and {out / 'package.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
