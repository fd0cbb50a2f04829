#!/usr/bin/env python3
"""Corner and crossing sweeps outside CI: runs signoff sim and writes doc/corners.md or doc/crossings.md."""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/semper_gain.toml"
CORNERS = readings.corners()
SAMPLES = 10

# (name, process, vdd, temp, passives, what it crosses, mismatch samples)
# ff_bcs_hot_low gave the lowest range seen (21.48 dB), so it also runs on mismatch samples.
CROSSINGS = (
    ("ss_typ_cold", "ss", 1.08, -40, "typ", "slow and cold at the lowest supply, typical passives", 0),
    ("ff_typ_hot_low", "ff", 1.08, 85, "typ", "fast and hot at the lowest supply", 0),
    ("ff_bcs_hot_low", "ff", 1.08, 85, "bcs", "fast and hot at the lowest supply, fast passives", SAMPLES),
    ("ss_bcs_hot", "ss", 1.08, 85, "bcs", "slow transistors against fast passives, hot", 0),
    ("ss_bcs_cold", "ss", 1.08, -40, "bcs", "slow transistors against fast passives, cold", 0),
    ("ff_wcs_hot", "ff", 1.32, 85, "wcs", "fast transistors against slow passives, hot", 0),
    ("ff_wcs_cold", "ff", 1.32, -40, "wcs", "fast transistors against slow passives, cold", 0),
)
# the shortest bench of each block: the RF core through the whole LNA, the DAC loop, the bias generator
CROSSING_BENCHES = ("codes", "sparam", "noise", "dac_loop", "trim", "powerdown")

BIAS_CONFIG = "signoff/lna_bias.toml"
BIAS_LINES = ("ib1", "ib3", "ibuf", "idac_string", "idac_rep", "idac_amp", "idac_low")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
BIAS_LINE = re.compile(r"^line (\S+) settled_ua (\S+) error_pct (\S+)\s*$")
CODE = re.compile(r"^code (\d+) vctrl (\S+) s21_db (\S+) s11_max_db (\S+)\s*$")
ROW = re.compile(r"^row \w+, (met|missed|measured)\b")


class SweepError(Exception):
    pass


number = partial(readings.number, error=SweepError)



def read_figures(log, wanted):
    """The figures of one run.log, every wanted one present and finite."""
    if not log.is_file():
        raise SweepError(f"{log} is missing")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in wanted:
            figures[match.group(1)] = number(match.group(2), f"{log}: {match.group(1)}")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SweepError(f"{log} lacks {', '.join(missing)}")
    return figures


def read_codes(log):
    """S21 at 2.3 GHz and vctrl of every code, all 32 present once."""
    codes = {}
    for line in log.read_text(errors="replace").splitlines():
        match = CODE.match(line)
        if match:
            code = int(match.group(1))
            if code in codes:
                raise SweepError(f"{log}: code {code} is printed twice")
            codes[code] = (number(match.group(2), f"{log}: vctrl of code {code}"),
                           number(match.group(3), f"{log}: s21 of code {code}"))
    if sorted(codes) != list(range(32)):
        raise SweepError(f"{log} holds {len(codes)} of the 32 codes")
    return codes


def codes_summary(log):
    figures = read_figures(log, ("range_db", "least_step_db", "s11_max_db", "gain_min_code"))
    codes = read_codes(log)
    steps = [codes[k + 1][1] - codes[k][1] for k in range(31)]
    least = min(range(31), key=lambda k: (steps[k], k))
    vctrl = [codes[k][0] for k in range(32)]
    return {
        "range_db": figures["range_db"],
        "least_step_db": figures["least_step_db"],
        "least_step_code": least,
        "gain_min_code": int(figures["gain_min_code"]),
        "s11_max_db": figures["s11_max_db"],
        "s21_code31_db": codes[31][1],
        "vctrl_max_v": max(vctrl),
        "vctrl_min_v": min(vctrl),
    }


def step_error(nominal_log, sample_log):
    """The DAC's differential nonlinearity in nominal steps: for each step of vctrl between
    the string's codes 0 to 30, the sample's step over the nominal run's step, less 1; code 31
    is the fixed low level, not a tap, and is left out. Returns (largest magnitude, step k
    from code k to k + 1, signed value)."""
    nominal, sample = read_codes(nominal_log), read_codes(sample_log)
    worst = None
    for k in range(30):
        expected = nominal[k][0] - nominal[k + 1][0]
        if abs(expected) < 1e-6:
            raise SweepError(f"{nominal_log}: no vctrl step from code {k} to {k + 1}")
        error = (sample[k][0] - sample[k + 1][0]) / expected - 1.0
        if worst is None or abs(error) > abs(worst[2]):
            worst = (abs(error), k, error)
    return worst


def row_lines(text, benches=()):
    """signoff's own lines, as printed: each bench's figures at the corner, then each row's verdict."""
    lines = text.splitlines()
    rows = [line for line in lines if ROW.match(line)]
    if not rows:
        raise SweepError("signoff printed no row verdict")
    summaries = []
    for bench in benches:
        found = [line for line in lines if line.startswith(f"{bench} ") and ": " in line]
        if not found:
            raise SweepError(f"signoff printed no line for the bench {bench}")
        summaries += found
    return summaries + rows


def bench_failed(line):
    return bool(re.search(r"error|failed|no line|not a number", line, re.IGNORECASE))


def read_bias_lines(log):
    """The settled output currents (uA) that one bias_block run printed, every line once."""
    if not log.is_file():
        raise SweepError(f"{log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        if not line.startswith("line "):
            continue
        match = BIAS_LINE.match(line)
        if not match:
            raise SweepError(f"{log}: garbled line '{line}'")
        name = match.group(1)
        if name in found:
            raise SweepError(f"{log}: line {name} printed twice")
        found[name] = number(match.group(2), f"{log}: {name}")
    missing = [name for name in BIAS_LINES if name not in found]
    if missing:
        raise SweepError(f"{log}: no current for {', '.join(missing)}")
    return found


def sigma_over_mean(values, where):
    """Sample standard deviation over mean, in %."""
    if len(values) < 2:
        raise SweepError(f"{where}: {len(values)} samples, at least 2 needed")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise SweepError(f"{where}: mean {mean} is not positive")
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return 100.0 * variance ** 0.5 / mean


def bias_spread(folder, corner, samples):
    """Sigma over mean (%) of each bias output over the mismatch samples of bias_block at a corner."""
    runs = [read_bias_lines(folder / f"{corner}_sample_{k}" / "run.log") for k in range(1, samples + 1)]
    return {name: sigma_over_mean([run[name] for run in runs], f"{folder} {name}") for name in BIAS_LINES}


def untrimmed_spread(folder, corner, samples):
    """Sigma over mean (%) of the whole circuit's supply current at trim 8 over the mismatch samples."""
    values = [read_figures(folder / f"{corner}_sample_{k}" / "run.log", ["idd_untrimmed_ma"])["idd_untrimmed_ma"]
              for k in range(1, samples + 1)]
    return sigma_over_mean(values, f"{folder} idd_untrimmed_ma")


def run_signoff(config, benches, corner, out, samples):
    command = ["signoff", "sim", str(config), *benches, "--corner", corner, "--out", str(out.relative_to(ROOT)),
               "--samples", str(samples), "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, errors="replace")
    return " ".join(command), result.stdout


# corners with mismatch

CORNERS_TOML = f'''# Generated by tools/sweep.py corners: the configuration plus codes rows under mismatch.
include = "{CONFIG}"

[[spec]]
name = "sweep_range"
figure = "codes.range_db"
min = 20
samples = {SAMPLES}
stretch = true
unit = "dB"
about = "control range at 2.3 GHz, each mismatch sample"

[[spec]]
name = "sweep_monotonic"
figure = "codes.least_step_db"
min = 0
samples = {SAMPLES}
stretch = true
unit = "dB"
about = "least step of S21 at 2.3 GHz, each mismatch sample"
'''


def corners_table(results):
    lines = ["<!-- Generated by tools/sweep.py corners (make corners). Do not edit by hand. -->", "",
             "# Gain against code and bias spread at every corner, with mismatch", "",
             f"Each corner ran the codes bench (S21 at 2.3 GHz and S11 over the band at every code) and the "
             f"trim bench once without mismatch and on {SAMPLES} fixed-seed mismatch samples, every device "
             "of the kit drawn with its mismatch, so the bias mirrors, the DAC string and the GCT replica "
             "among them. The RF core, the bias generator and the DAC are their extracted netlists "
             "(Magic's, with identical parallel fingers merged) and the coils their schematics; signoff's "
             "lines say 'on the schematic' for every row of this configuration, which is of kind models. "
             f"The bias generator alone (signoff/lna_bias.toml, bias_block, its extracted netlist) ran on "
             f"{SAMPLES} samples too: the table gives each output's sigma over mean beside that of the whole "
             "circuit's supply current before trim (trim 8).", ""]
    for corner, command, runs, verdicts, error, bias in results:
        lines += [f"## {corner}", "", f"Command: `{command}`", ""]
        if error:
            lines += [f"The sweep failed here: {error}", ""]
            continue
        bias_command, spread, supply = bias
        lines += [f"Bias generator alone: `{bias_command}`", "",
                  "| " + " | ".join(BIAS_LINES) + " | supply before trim |",
                  "|" + "---|" * (len(BIAS_LINES) + 1),
                  "| " + " | ".join(f"{spread[name]:.2f} %" for name in BIAS_LINES) + f" | {supply:.2f} % |", ""]
        lines += ["| run | range dB | least step dB | at code | gain-minimum code | S21 code 31 dB | S11 worst dB | vctrl V | DNL, nominal steps |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for name, summary in runs:
            dnl = summary.get("dnl")
            dnl_text = f"{dnl[2]:+.3f} at {dnl[1]} to {dnl[1] + 1}" if dnl else "(reference)"
            lines.append(f"| {name} | {summary['range_db']:.3f} | {summary['least_step_db']:.4f} | "
                         f"{summary['least_step_code']} to {summary['least_step_code'] + 1} | "
                         f"{summary['gain_min_code']} | {summary['s21_code31_db']:.3f} | "
                         f"{summary['s11_max_db']:.3f} | {summary['vctrl_min_v']:.3f} to {summary['vctrl_max_v']:.3f} | "
                         f"{dnl_text} |")
        lines += ["", "signoff's verdicts:", ""] + [f"- {line}" for line in verdicts] + [""]
    return "\n".join(lines)


def sweep_corner(corner, config, out_root):
    out = out_root / corner
    command, text = run_signoff(config, ["codes", "trim"], corner, out, SAMPLES)
    bias_out = out_root / f"bias_{corner}"
    bias_command, _ = run_signoff(BIAS_CONFIG, ["bias_block"], corner, bias_out, SAMPLES)
    try:
        folder = out / "spec" / "codes"
        runs = [("nominal", codes_summary(folder / corner / "run.log"))]
        runs += [(f"sample {k}", codes_summary(folder / f"{corner}_sample_{k}" / "run.log"))
                 for k in range(1, SAMPLES + 1)]
        for k in range(1, SAMPLES + 1):
            runs[k][1]["dnl"] = step_error(folder / corner / "run.log", folder / f"{corner}_sample_{k}" / "run.log")
        bias = (bias_command, bias_spread(bias_out / "spec" / "bias_block", corner, SAMPLES),
                untrimmed_spread(out / "spec" / "trim", corner, SAMPLES))
        return corner, command, runs, row_lines(text, ("codes", "trim")), None, bias
    except SweepError as error:
        return corner, command, [], [], str(error), None


# crossings of the specification's ranges

def crossings_toml():
    lines = ["# Generated by tools/sweep.py crossings: the configuration plus the crossings as corners.",
             f'include = "{CONFIG}"', ""]
    for name, process, vdd, temp, passives, *_ in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives != "typ":
            lines += [f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"']
        lines.append("")
    lines += ["[[spec]]", 'name = "sweep_supply"', 'figure = "trim.idd_untrimmed_ma"', "stretch = true",
              'unit = "mA"', 'about = "supply current at trim 8, no mismatch"', ""]
    return "\n".join(lines)


def expected_rows(benches):
    """Rows of the configuration and its includes on these benches, less those run only with samples."""
    specs, pending = [], [ROOT / CONFIG]
    while pending:
        with open(pending.pop(), "rb") as handle:
            data = tomllib.load(handle)
        specs += data.get("spec", [])
        if "include" in data:
            pending.append(ROOT / data["include"])
    return [spec["name"] for spec in specs
            if spec["figure"].split(".")[0] in benches and "samples" not in spec]


def sweep_crossing(crossing, config, out_root):
    name, samples = crossing[0], crossing[6]
    out = out_root / name
    command, text = run_signoff(config, list(CROSSING_BENCHES), name, out, samples)
    try:
        lines = row_lines(text, CROSSING_BENCHES)
    except SweepError as error:
        return crossing, command, [], f"{error}; signoff printed: {text.strip()[-400:]}"
    for row in expected_rows(CROSSING_BENCHES):
        if not any(line.startswith(f"row {row},") for line in lines):
            lines.append(f"row {row}: no verdict, because its bench printed no figure for it (failed)")
    return crossing, command, lines, None


def crossings_table(results):
    lines = ["<!-- Generated by tools/sweep.py crossings (make crossings). Do not edit by hand. -->", "",
             "# The blocks at the crossings of the specification's ranges", "",
             "Each crossing ran the shortest bench of each block once: codes, sparam and noise for the RF "
             "core inside the whole LNA, dac_loop for the DAC amplifier, trim at trim 8 and powerdown for "
             "the bias generator. The RF core is its extracted netlist (Magic's, with identical parallel "
             "fingers merged) and the other blocks their schematics; signoff's lines say 'on the "
             "schematic' for every row of this configuration, which is of kind models. The verdicts are "
             "signoff's own lines against the specification's limits, with no mismatch except where the "
             "table gives samples: there every bench ran on that many fixed-seed mismatch samples and "
             "each line gives the range over them.", "",
             "| crossing | process | VDD V | temp C | passives | what it crosses | mismatch samples |",
             "|---|---|---|---|---|---|---|"]
    for name, process, vdd, temp, passives, what, samples in CROSSINGS:
        lines.append(f"| {name} | {process} | {vdd} | {temp} | {passives} | {what} | {samples or 'none'} |")
    lines.append("")
    for (name, *_), command, verdicts, error in results:
        lines += [f"## {name}", "", f"Command: `{command}`", ""]
        if error:
            lines += [f"The run failed here: {error}", ""]
            continue
        lines += [f"- {'**failed:** ' if bench_failed(line) else ''}{line}" for line in verdicts] + [""]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=("corners", "crossings"))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--only", nargs="*", help="some corners or crossings, by name")
    args = parser.parse_args(argv)
    corners = [corner for corner in CORNERS if not args.only or corner in args.only]
    crossings = [crossing for crossing in CROSSINGS if not args.only or crossing[0] in args.only]

    build = ROOT / "build" / "sweep" / args.sweep
    build.mkdir(parents=True, exist_ok=True)
    config = build / f"{args.sweep}.toml"
    if args.sweep == "corners":
        config.write_text(CORNERS_TOML)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda corner: sweep_corner(corner, config.relative_to(ROOT), build),
                                    corners))
        table = corners_table(results)
        failed = [result[0] for result in results if result[4]]
    else:
        config.write_text(crossings_toml())
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda crossing: sweep_crossing(crossing, config.relative_to(ROOT), build),
                                    crossings))
        table = crossings_table(results)
        failed = [result[0][0] for result in results
                  if result[3] or any(bench_failed(line) for line in result[2])]

    target = ROOT / "doc" / f"{args.sweep}.md"
    target.write_text(table + "\n")
    print(f"wrote {target.relative_to(ROOT)}")
    if failed:
        print(f"runs that failed: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
