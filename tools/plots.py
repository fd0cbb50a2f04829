#!/usr/bin/env python3
"""Datasheet plots from the curves that the codes, noise, wake and wake_tone benches print in their run.log files."""

import argparse
import re
import sys
from functools import partial
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readings  # noqa: E402

DEFAULT_SPEC = "build/signoff/semper_gain/spec"
DEFAULT_OUT = "doc"
CORNERS = readings.corners()
# how the title line of each corner's deck begins: process, supply and temperature
CORNER_TITLES = {
    "tt": "tt, 1.2 v, 27 c",
    "ss_hot": "ss, 1.08 v, 85 c",
    "ss_cold": "ss, 1.08 v, -40 c",
    "ff_hot": "ff, 1.32 v, 85 c",
    "ff_cold": "ff, 1.32 v, -40 c",
}
WIDTH_PX, HEIGHT_PX, DPI = 800, 500, 100
MAX_BYTES = 100_000

# the grids the benches print on
CODES = tuple(range(32))
BAND_CODES = (0, 31)
BAND_GHZ = tuple(2.1 + 0.05 * point for point in range(9))
NF_CODE = 31
NF_GHZ = tuple(2.1 + 0.01 * point for point in range(41))
WAKE_NS = tuple(10.0 * sample for sample in range(301))
WINDOW_NS = tuple(10.0 * window for window in range(56))
# the wake bench applies its 2.3 GHz tone 2.8 us after enable, so the last samples carry it
TONE_NS = 2800.0

NUMBER = r"(\S+)"
LINES = {
    "code": re.compile(rf"^code (\d+) vctrl {NUMBER} s21_db {NUMBER} s11_max_db {NUMBER}$"),
    "band": re.compile(rf"^band code (\d+) f_ghz {NUMBER} s11_db {NUMBER} s21_db {NUMBER}$"),
    "nf": re.compile(rf"^nf code (\d+) f_ghz {NUMBER} nf_db {NUMBER}$"),
    "wake": re.compile(rf"^wake t_ns {NUMBER} vctrl_v {NUMBER} i1_ma {NUMBER} i3_ma {NUMBER} i5_ma {NUMBER} code (\d+)$"),
    "window": re.compile(rf"^window {NUMBER} ns amplitude_mv {NUMBER}$"),
}
TITLE = re.compile(r"^Circuit: \* run at (.+)$")


class PlotError(Exception):
    pass


number = partial(readings.number, error=PlotError)



def read_lines(spec, bench, corner, kinds):
    """The curve lines of one run.log, as lists of numbers by kind. A line that starts like a
    curve line and does not match its pattern is refused rather than skipped."""
    log = Path(spec) / bench / corner / "run.log"
    if not log.parent.is_dir():
        raise PlotError(f"{log.parent} is missing (no {bench} run at {corner})")
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    found = {kind: [] for kind in kinds}
    titles = set()
    for number_in_file, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        title = TITLE.match(line)
        if title:
            titles.add(title.group(1))
        kind = line.split(" ", 1)[0]
        if kind not in kinds:
            continue
        where = f"{log}:{number_in_file}"
        match = LINES[kind].match(line)
        if not match:
            raise PlotError(f"{where}: garbled {kind} line '{line}'")
        found[kind].append([number(text, where) for text in match.groups()])
    expected = CORNER_TITLES[corner]
    if not titles or any(not (title + ",").startswith(expected + ",") for title in titles):
        seen = "; ".join(sorted(titles)) or "no run"
        raise PlotError(f"{log}: expected a run at {corner} ({expected}), the log names {seen}")
    return log, found


def on_grid(values, grid, tolerance, where):
    """Values keyed by a grid coordinate, every point exactly once and nothing off the grid."""
    points = {}
    for coordinate, value in values:
        index = min(range(len(grid)), key=lambda k: abs(grid[k] - coordinate))
        if abs(grid[index] - coordinate) > tolerance:
            raise PlotError(f"{where}: {coordinate:g} is not on the bench's grid")
        if index in points:
            raise PlotError(f"{where}: {coordinate:g} is printed twice")
        points[index] = value
    missing = [f"{grid[k]:g}" for k in range(len(grid)) if k not in points]
    if missing:
        raise PlotError(f"{where}: {len(missing)} of {len(grid)} points missing ({', '.join(missing[:5])})")
    return [points[k] for k in range(len(grid))]


def read_codes(spec, corner):
    """S21 at 2.3 GHz and vctrl by code, and the band curves of codes 0 and 31."""
    log, found = read_lines(spec, "codes", corner, ("code", "band"))
    codes = on_grid([(code, (s21, vctrl)) for code, vctrl, s21, _ in found["code"]], CODES, 0, f"{log} codes")
    band = {}
    for band_code in BAND_CODES:
        rows = [(f_ghz, (s11, s21)) for code, f_ghz, s11, s21 in found["band"] if code == band_code]
        band[band_code] = on_grid(rows, BAND_GHZ, 1e-4, f"{log} band of code {band_code}")
    stray = sorted({int(code) for code, *_ in found["band"]} - set(BAND_CODES))
    if stray:
        raise PlotError(f"{log}: band lines of code {stray[0]}, expected codes {BAND_CODES} only")
    return {
        "s21_db": [s21 for s21, _ in codes],
        "vctrl_v": [vctrl for _, vctrl in codes],
        "band_s11_db": {code: [s11 for s11, _ in band[code]] for code in BAND_CODES},
        "band_s21_db": {code: [s21 for _, s21 in band[code]] for code in BAND_CODES},
    }


def read_noise(spec, corner):
    log, found = read_lines(spec, "noise", corner, ("nf",))
    if any(code != NF_CODE for code, *_ in found["nf"]):
        raise PlotError(f"{log}: nf lines of a code other than {NF_CODE}")
    return on_grid([(f_ghz, nf) for _, f_ghz, nf in found["nf"]], NF_GHZ, 1e-4, f"{log} nf")


def read_wake(spec, corner="tt"):
    log, found = read_lines(spec, "wake", corner, ("wake",))
    rows = on_grid([(row[0], row[1:]) for row in found["wake"]], WAKE_NS, 1e-3, f"{log} wake")
    return {
        "vctrl_v": [row[0] for row in rows],
        "i1_ma": [row[1] for row in rows],
        "i3_ma": [row[2] for row in rows],
        "i5_ma": [row[3] for row in rows],
        "code": [int(row[4]) for row in rows],
    }


def read_envelope(spec, corner="tt"):
    log, found = read_lines(spec, "wake_tone", corner, ("window",))
    return on_grid([(window_ns, amplitude) for window_ns, amplitude in found["window"]],
                   WINDOW_NS, 1e-3, f"{log} windows")


def read_all(spec):
    """Everything the three plots need, read and checked before any plot is drawn."""
    return {
        "codes": {corner: read_codes(spec, corner) for corner in CORNERS},
        "noise": {corner: read_noise(spec, corner) for corner in CORNERS},
        "wake": read_wake(spec),
        "envelope": read_envelope(spec),
    }


def worst_corner(curves, pick):
    """The corner whose curve is worst by pick (max or min of its values)."""
    return pick(CORNERS, key=lambda corner: pick(curves[corner]))


def band_corners(data):
    """tt and, per quantity, the corner that is worst over the band."""
    s21 = {corner: data["codes"][corner]["band_s21_db"][31] for corner in CORNERS}
    s11 = {corner: sum(data["codes"][corner]["band_s11_db"].values(), []) for corner in CORNERS}
    return {
        "s21": worst_corner({corner: [-value for value in s21[corner]] for corner in CORNERS}, max),
        "s11": worst_corner(s11, max),
        "nf": worst_corner(data["noise"], max),
    }


def shown_path(spec):
    """The logs' folder as the project names it, so no caption holds a machine's own path."""
    path = Path(spec)
    if not path.is_absolute():
        return path.as_posix()
    parts = path.parts
    if "build" in parts:
        return Path(*parts[len(parts) - 1 - parts[::-1].index("build"):]).as_posix()
    return path.name


def source_note(spec, run):
    text = f"made by tools/plots.py from {shown_path(spec)}"
    return f"{text} ({run})" if run else text


def figure(plt):
    return plt.figure(figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)


def save(fig, path, title, note):
    fig.text(0.005, 0.005, note, fontsize=7, color="0.4", ha="left", va="bottom")
    fig.savefig(path, dpi=DPI, metadata={"Title": title, "Description": note, "Software": "tools/plots.py"})
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path} ({size} bytes), {note}")


def plot_gain(plt, data, path, note):
    fig = figure(plt)
    axes = fig.add_subplot(1, 1, 1)
    for corner in CORNERS:
        axes.plot(CODES, data["codes"][corner]["s21_db"], marker=".", linewidth=1.5 if corner == "tt" else 1,
                  label=corner)
    axes.set_xlabel("gain code")
    axes.set_ylabel("S21 at 2.3 GHz (dB)")
    axes.set_xlim(0, 31)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    axes.set_title("Gain against code, five corners", fontsize=10)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, path, "S21 at 2.3 GHz against gain code", note)
    plt.close(fig)


def plot_band(plt, data, path, note):
    worst = band_corners(data)
    fig = figure(plt)
    s21_axes, s11_axes, nf_axes = fig.subplots(1, 3)

    def corners_of(quantity):
        return ("tt",) if worst[quantity] == "tt" else ("tt", worst[quantity])

    for corner in corners_of("s21"):
        style = "-" if corner == "tt" else "--"
        for code in BAND_CODES:
            s21_axes.plot(BAND_GHZ, data["codes"][corner]["band_s21_db"][code], style, marker=".",
                          label=f"code {code}, {corner}")
    for corner in corners_of("s11"):
        style = "-" if corner == "tt" else "--"
        for code in BAND_CODES:
            s11_axes.plot(BAND_GHZ, data["codes"][corner]["band_s11_db"][code], style, marker=".",
                          label=f"code {code}, {corner}")
    for corner in corners_of("nf"):
        style = "-" if corner == "tt" else "--"
        nf_axes.plot(NF_GHZ, data["noise"][corner], style, label=f"code {NF_CODE}, {corner}")

    for axes, label in ((s21_axes, "S21 (dB)"), (s11_axes, "S11 (dB)"), (nf_axes, "NF, 290 K source (dB)")):
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(label)
        axes.set_xlim(2.1, 2.5)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    fig.suptitle("Over the band: tt solid, the worst corner of each quantity dashed", fontsize=10)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, path, "S21, S11 and noise figure over 2.1 to 2.5 GHz", note)
    plt.close(fig)


def plot_wake(plt, data, path, note):
    wake = data["wake"]
    fig = figure(plt)
    vctrl_axes, current_axes, envelope_axes = fig.subplots(3, 1, sharex=True)

    vctrl_axes.plot(WAKE_NS, wake["vctrl_v"], color="C0", label="vctrl")
    vctrl_axes.set_ylabel("vctrl (V)")
    code_axes = vctrl_axes.twinx()
    code_axes.step(WAKE_NS, wake["code"], where="post", color="C3", linewidth=0.8, label="code")
    code_axes.set_ylabel("code")
    code_axes.set_ylim(-1, 32)

    for key, label in (("i1_ma", "stage 1"), ("i3_ma", "stage 2"), ("i5_ma", "buffer and the rest")):
        current_axes.plot(WAKE_NS, wake[key], label=label)
    current_axes.set_ylabel("current (mA)")
    current_axes.legend(fontsize=7, loc="lower center")

    envelope_axes.plot([window + 5 for window in WINDOW_NS], data["envelope"], marker=".", color="C2")
    envelope_axes.set_ylabel("2.3 GHz out (mV)")
    envelope_axes.set_xlabel("time after enable (ns); the envelope bench ends with the code-0 hold")

    for axes in (vctrl_axes, current_axes, envelope_axes):
        axes.grid(True, alpha=0.3)
    current_axes.axvline(TONE_NS, color="0.5", linestyle=":", linewidth=1)
    current_axes.annotate("tone on", (TONE_NS, 0.5), xycoords=("data", "axes fraction"), fontsize=7,
                          color="0.4", ha="right", xytext=(-3, 0), textcoords="offset points")
    envelope_axes.set_xlim(0, WAKE_NS[-1])
    fig.suptitle("Wake-up at tt: control voltage and code, stage currents, output envelope", fontsize=10)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, path, "Wake-up at tt", note)
    plt.close(fig)


def load_pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed for this python3") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def make_plots(spec, out, run=None):
    data = read_all(spec)
    plt = load_pyplot()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    note = source_note(spec, run)
    paths = [out / "gain_vs_code.png", out / "band.png", out / "wake.png"]
    plot_gain(plt, data, paths[0], note)
    plot_band(plt, data, paths[1], note)
    plot_wake(plt, data, paths[2], note)
    return paths


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default=DEFAULT_SPEC,
                        help=f"signoff output folder holding BENCH/CORNER/run.log (default {DEFAULT_SPEC})")
    parser.add_argument("--out", default=DEFAULT_OUT, help=f"folder for the PNGs (default {DEFAULT_OUT})")
    parser.add_argument("--run", help="the run that made the logs, for the caption (for example a commit)")
    args = parser.parse_args(argv)
    try:
        make_plots(args.spec, args.out, args.run)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
