#!/usr/bin/env python3
"""Model bench: block runs at one corner, the model's parameter file, and the model against the transistors."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
Z0 = 50.0
# frequency points of the model's tables, as the block decks run them
FREQ_POINTS = 9
CODES = 32
CLOCK_PERIOD_NS = 31.25
KIT_CELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
# the noise bench's own band points that the model is held to
NF_POINTS = {2.1e9: "nf_2g1_db", 2.3e9: "nf_2g3_db", 2.5e9: "nf_2g5_db"}
# The logic bench reads the tt table beside the model. Row model_table holds a fresh tt run to it
# (make model-params refreshes it).
TABLE = ROOT / "model" / "semper_gain_model_tt.txt"
TABLE_INDICES = {"freq_hz": 1, "core_noise_factor": 1, "core_y": 3, "vc": 1, "gct_y": 4, "vctrl_code": 1}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class ModelBenchError(Exception):
    pass


number = partial(readings.number, error=ModelBenchError)


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise ModelBenchError(f"{name} is not set: run this bench through signoff")
    return value



# netlists

def joined_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(lines, name):
    """Index of the .subckt line of NAME and of its .ends."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return start, index
    raise ModelBenchError(f"subcircuit {name} is not in the netlist")


def is_channel(words, gate, ends):
    return (len(words) >= 6 and words[0][0] in "xXmM" and words[5] == "sg13_lv_nmos"
            and words[2] == gate and {words[1], words[3]} == ends)


def expose_channel(text):
    """The netlist with the GCT channel's two ends as extra ports of lna_core, and the GCT's own lines.

    The extracted core names the ends xgain_cha and xgain_chb inside lna_core; the schematic keeps
    them as cha and chb inside lna_gain_stage, which is then opened up through lna_core too."""
    lines = joined_lines(text)
    core_start, core_end = subcircuit(lines, "lna_core")
    flat = [lines[i].split() for i in range(core_start + 1, core_end)]
    fingers = [w for w in flat if is_channel(w, "xgain_gg", {"xgain_cha", "xgain_chb"})]
    if fingers:
        lines[core_start] += " xgain_cha xgain_chb"
        gct = [" ".join(["xfinger%d" % i, {"xgain_cha": "d", "xgain_chb": "s"}[w[1]], "g",
                         {"xgain_cha": "d", "xgain_chb": "s"}[w[3]], "b"] + w[5:])
               for i, w in enumerate(fingers)]
        return "\n".join(lines) + "\n", gct

    stage_start, stage_end = subcircuit(lines, "lna_gain_stage")
    flat = [lines[i].split() for i in range(stage_start + 1, stage_end)]
    fingers = [w for w in flat if is_channel(w, "gg", {"cha", "chb"})]
    if not fingers:
        raise ModelBenchError("no GCT channel (gate gg between cha and chb) in lna_core or lna_gain_stage")
    instances = [i for i in range(core_start + 1, core_end) if lines[i].split()[-1:] == ["lna_gain_stage"]]
    if len(instances) != 1:
        raise ModelBenchError("lna_core must hold exactly one lna_gain_stage")
    lines[stage_start] += " cha chb"
    words = lines[instances[0]].split()
    lines[instances[0]] = " ".join(words[:-1] + ["gct_cha", "gct_chb", words[-1]])
    lines[core_start] += " gct_cha gct_chb"
    gct = [" ".join(["xfinger%d" % i, {"cha": "d", "chb": "s"}[w[1]], "g", {"cha": "d", "chb": "s"}[w[3]], "b"]
                    + w[5:]) for i, w in enumerate(fingers)]
    return "\n".join(lines) + "\n", gct


def split_top(text):
    """semper_gain as semper_gain_split: the DAC's output and the core's vctrl pin come out apart,
    with the channel ends after them."""
    lines = joined_lines(text)
    start, end = subcircuit(lines, "semper_gain")
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[-1] == "lna_core":
            words = [("vctrl_core" if w == "vctrl" else w) for w in words[:-1]] + ["cha", "chb", "lna_core"]
        elif words and words[-1] == "lna_dac":
            words = [("vctrl_dac" if w == "vctrl" else w) for w in words]
        body.append(" ".join(words))
    if not any(l.split()[-1:] == ["lna_core"] for l in body) or not any(l.split()[-1:] == ["lna_dac"] for l in body):
        raise ModelBenchError("semper_gain must hold lna_core and lna_dac")
    header = lines[start].split()
    header[1] = "semper_gain_split"
    ports = [word for word in header if "=" not in word]
    params = [word for word in header if "=" in word]
    return "\n".join([" ".join(ports + ["vctrl_dac", "vctrl_core", "cha", "chb"] + params)] + body + [".ends semper_gain_split"]) + "\n"


# two-ports

def y_from_s(s):
    """Y of an N-port from its S, all ports at Z0."""
    identity = np.eye(s.shape[0])
    return (identity - s) @ np.linalg.inv(identity + s) / Z0


# ngspice runs of the decks under bench/

def prepared(name, netlist, directory, params=None):
    """bench/NAME.sp as signoff would run it: its title, the corner's header, the netlist, then the
    deck with its includes of cells that the netlist holds dropped and every other include of a
    bench or circuit file made absolute. Includes of files that the bench writes stay as they are.
    PARAMS set .params again just before the control block, which ngspice takes over the deck's."""
    source = ROOT / "bench" / f"{name}.sp"
    if not source.is_file():
        raise ModelBenchError(f"bench/{name}.sp is missing")
    title, *body = source.read_text().replace("$ROOT", str(ROOT)).splitlines()
    held = {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE)}
    lines = [title, f".include {environment('SIGNOFF_HEADER')}", f".include {netlist}"]
    if "sg13g2_buf_2" not in held:
        lines.append(f".include {Path(environment('PDK_ROOT')) / KIT_CELLS}")
    for line in body:
        if line.strip().lower() == ".control" and params:
            lines += [f".param {key}={value}" for key, value in params.items()]
            params = None
        include = re.match(r"^\.include\s+(\S+)\s*$", line.strip(), re.IGNORECASE)
        if include:
            path = (source.parent / include.group(1)).resolve()
            if path.parent.name == "circuit" and path.stem.lower() in held:
                continue
            if path.is_file():
                line = f".include {with_root(path, directory)}"
        lines.append(line)
    if params:
        raise ModelBenchError(f"bench/{name}.sp has no control block to set {', '.join(params)} before")
    return "\n".join(lines) + "\n"


def with_root(path, directory):
    """PATH, or a copy of it in DIRECTORY with the project's root put in for $ROOT, as signoff does
    for the d_cosim image that the sequencer harness names."""
    text = path.read_text()
    if "$ROOT" not in text:
        return path
    if re.search(r"^\.include\s+[^/$\s]", text, re.MULTILINE | re.IGNORECASE):
        raise ModelBenchError(f"{path.name} names $ROOT and includes a file by a relative path")
    copy = directory / path.name
    copy.write_text(text.replace("$ROOT", str(ROOT)))
    return copy


def run_deck(directory, name, deck):
    path = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path), "-o", str(log)], cwd=directory,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.is_file() else ""
    bad = [l for l in text.splitlines() if re.match(r"^\s*(error|Error|ERROR)\b", l) or "simulation(s) aborted" in l]
    if result.returncode != 0 or bad:
        raise ModelBenchError(f"{name}: ngspice failed (exit {result.returncode}){': ' + bad[0] if bad else ''}, see {log}")
    return text


def run_bench(directory, name, netlist, params=None):
    return run_deck(directory, name, prepared(name, netlist, directory, params))


def records(text, tag, fields):
    """Lines 'TAG v1 v2 ...' with FIELDS numbers each."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [tag]:
            if len(words) != fields + 1:
                raise ModelBenchError(f"garbled line in the {tag} records: '{line}'")
            found.append([number(w, f"{tag} record") for w in words[1:]])
    return found


def printed(text, names, where):
    """Figures printed as 'name = value' by a bench deck."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            values[match.group(1)] = number(match.group(2), f"{where}: {match.group(1)}")
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelBenchError(f"{where} printed no {', '.join(missing)}")
    return values


def core_four_port(directory, exposed):
    """S of the core with its coils (RFIN, RFOUT, channel ends) with the GCT off, supply current and vctrl per code."""
    text = run_bench(directory, "model_core", exposed)
    idd_on = records(text, "idd_on", 1)
    idd_off = records(text, "idd_off", 1)
    freqs = records(text, "freq", 2)
    points = len(freqs)
    s_lines = records(text, "s", 5)
    vctrl = records(text, "vctrl", 2)
    if len(idd_on) != 1 or len(idd_off) != 1 or points < 3 or len(s_lines) != 16 * points or len(vctrl) != CODES:
        raise ModelBenchError("model_core: the run printed too few records")
    s = np.zeros((points, 4, 4), dtype=complex)
    for f, r, c, re_part, im_part in s_lines:
        s[int(f), int(r), int(c)] = complex(re_part, im_part)
    return {
        "freq_hz": [hz for _, hz in sorted(freqs)],
        "core_y": [y_from_s(s[f]) for f in range(points)],
        "vctrl_code": [v for _, v in sorted(vctrl)],
        "idd_on_ma": idd_on[0][0],
        "idd_off_ma": idd_off[0][0],
    }


def core_noise(directory, exposed, points):
    """Noise factor of the core with the GCT off, referred to a 290 K source, over the band."""
    factors = records(run_bench(directory, "model_noise", exposed), "noise_factor", 2)
    if len(factors) != points:
        raise ModelBenchError("model_noise: the run printed too few records")
    return [value for _, value in sorted(factors)]


def gct_sweep(directory, gct_lines, points):
    """Y of the GCT channel alone against its gate voltage, ends at 0 V as rhigh holds them."""
    (directory / "gct_channel.sp").write_text("\n".join([".subckt gct_channel d g s b", *gct_lines, ".ends gct_channel"]) + "\n")
    text = run_deck(directory, "model_gct", prepared("model_gct", directory / "gct_channel.sp", directory))
    vcs = records(text, "vc", 2)
    s_lines = records(text, "gs", 6)
    if len(vcs) < 2 or len(s_lines) != len(vcs) * points * 4:
        raise ModelBenchError("model_gct: the run printed too few records")
    s = np.zeros((points, len(vcs), 2, 2), dtype=complex)
    for f, k, r, c, re_part, im_part in s_lines:
        s[int(f), int(k), int(r), int(c)] = complex(re_part, im_part)
    return [v for _, v in sorted(vcs)], [[y_from_s(s[f, k]) for k in range(len(vcs))] for f in range(points)]


def wake_transient(directory, exposed):
    """Stage currents after pd falls and vctrl after a one-code step, as time constants."""
    text = run_bench(directory, "model_wake", exposed)
    taus = [records(text, tag, 1) for tag in ("tau_stage1", "tau_stage2", "tau_dac")]
    if any(len(t) != 1 for t in taus):
        raise ModelBenchError("model_wake: the run printed too few records")
    tau1, tau3, tau_dac = (t[0][0] for t in taus)
    if min(tau1, tau3, tau_dac) <= 0:
        raise ModelBenchError(f"model_wake: a time constant is not positive ({tau1}, {tau3}, {tau_dac} ns)")
    return max(tau1, tau3), tau_dac


def transistor_codes(directory, netlist, first, last):
    """S21 at 2.3 GHz and the worst S11 over the band at codes FIRST to LAST, whole circuit."""
    name = f"model_transistors_{first}"
    text = run_deck(directory, name, prepared("model_transistors", netlist, directory,
                                              {"code_first": first, "code_last": last}))
    rows = records(text, "transistor", 3)
    if sorted(int(r[0]) for r in rows) != list(range(first, last + 1)):
        raise ModelBenchError(f"{name}: not every code from {first} to {last} was run")
    return {int(k): (s21, s11) for k, s21, s11 in rows}


def noise_bench(directory, netlist):
    """The noise bench's NF at code 31 at the band's ends and middle."""
    noise = printed(run_bench(directory, "noise", netlist), list(NF_POINTS.values()), "the noise bench")
    return {hz: noise[name] for hz, name in NF_POINTS.items()}


def wake_bench(directory, netlist):
    """The wake bench's delay (enable until vctrl stays within one LSB of code 31) and settled supply."""
    # The wake delay and the settled current need no finer step than 1 ns. The bench's own 0.2 ns
    # serves its tone and its hold margin, and at tt gave a delay 0.6 ns longer.
    return printed(run_bench(directory, "wake", netlist, {"print_step": "1n"}), ["wake_delay_ns", "idd_ma"],
                   "the wake bench")


# parameter file and the model in Icarus

def write_parameters(path, corner, vdd, temp, core, noise, vc_grid, gct, tau_bias, tau_dac):
    lines = [f"# semper_gain model parameters at {corner}, written by tools/model_bench.py from its block runs",
             f"vdd {vdd:.6g}", f"temp_c {temp:.6g}", f"clock_period_ns {CLOCK_PERIOD_NS}",
             f"idd_on_ma {core['idd_on_ma']:.8g}", f"idd_off_ma {core['idd_off_ma']:.8g}",
             f"tau_dac_ns {tau_dac:.6g}", f"tau_bias_ns {tau_bias:.6g}"]
    lines += [f"freq_hz {f} {hz:.8g}" for f, hz in enumerate(core["freq_hz"])]
    lines += [f"core_noise_factor {f} {value:.8g}" for f, value in enumerate(noise)]
    lines += [f"core_y {f} {r} {c} {y[r, c].real:.10g} {y[r, c].imag:.10g}"
              for f, y in enumerate(core["core_y"]) for r in range(4) for c in range(4)]
    lines += [f"vc {k} {v:.6g}" for k, v in enumerate(vc_grid)]
    lines += [f"gct_y {f} {k} {r} {c} {y[r, c].real:.10g} {y[r, c].imag:.10g}"
              for f in range(FREQ_POINTS) for k, y in enumerate(gct[f]) for r in range(2) for c in range(2)]
    lines += [f"vctrl_code {k} {v:.8g}" for k, v in enumerate(core["vctrl_code"])]
    path.write_text("\n".join(lines) + "\n")


def table_entries(text, where):
    """Parameter lines as {(key, indices): values}, comments left out."""
    entries = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key, rest = words[0], words[1:]
        count = TABLE_INDICES.get(key, 0)
        if len(rest) <= count:
            raise ModelBenchError(f"{where}: garbled line '{line}'")
        index = tuple(rest[:count])
        if not all(word.isdigit() for word in index):
            raise ModelBenchError(f"{where}: garbled index in '{line}'")
        if (key, index) in entries:
            raise ModelBenchError(f"{where}: '{key} {' '.join(index)}' given twice")
        entries[(key, index)] = [number(word, f"{where}: {key}") for word in rest[count:]]
    if not entries:
        raise ModelBenchError(f"{where} holds no parameter")
    return entries


def table_drift_pct(fresh_text, table_text):
    """Largest change from the table to a fresh parameter file, in % of the largest magnitude under
    its key, and the key where it is."""
    fresh = table_entries(fresh_text, "the fresh parameter file")
    table = table_entries(table_text, "the tt table")
    if set(fresh) != set(table):
        differing = sorted(set(fresh) ^ set(table))[0]
        raise ModelBenchError(f"the tt table and the fresh run differ in their entries ({differing[0]} {' '.join(differing[1])})")
    scale = {}
    for (key, _), values in table.items():
        scale[key] = max([scale.get(key, 0.0)] + [abs(v) for v in values])
    worst, where = 0.0, None
    for entry, values in table.items():
        if len(values) != len(fresh[entry]):
            raise ModelBenchError(f"'{entry[0]}' has {len(fresh[entry])} values in the fresh run, {len(values)} in the table")
        change = max(abs(a - b) for a, b in zip(fresh[entry], values))
        drift = 100 * change / scale[entry[0]] if scale[entry[0]] else (math.inf if change else 0.0)
        if drift > worst or where is None:
            worst, where = drift, entry[0]
    return worst, where


def run_model(directory, parameters):
    binary = directory / "model_tb.vvp"
    sources = [ROOT / "model" / "semper_gain_model.sv", ROOT / "bench" / "model_tb.sv", ROOT / "rtl" / "lna_sequencer.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelBenchError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters}"], capture_output=True, text=True)
    (directory / "model_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise ModelBenchError(f"the model failed in Icarus, see {directory / 'model_tb.log'}")
    return parse_model(ran.stdout)


MODEL_CODE = re.compile(r"^model code (\d+) freq_hz (\S+) vctrl (\S+) s21_db (\S+) s11_db (\S+) nf_db (\S+)$")
MODEL_WAKE = re.compile(r"^model wake_delay_ns (\S+) idd_ma (\S+) gain_db (\S+)$")


def parse_model(text):
    """The model's settled response per code and frequency, and its wake."""
    response = {}
    wake = None
    for line in text.splitlines():
        if not line.startswith("model "):
            continue
        match = MODEL_CODE.match(line)
        if match:
            k = int(match.group(1))
            values = [number(v, f"model line '{line}'") for v in match.groups()[1:]]
            response.setdefault(k, []).append(values)
            continue
        match = MODEL_WAKE.match(line)
        if match and wake is None:
            wake = [number(v, f"model line '{line}'") for v in match.groups()]
            continue
        raise ModelBenchError(f"garbled model line '{line}'")
    if sorted(response) != list(range(CODES)) or any(len(rows) != FREQ_POINTS for rows in response.values()):
        raise ModelBenchError("the model did not print every code at every frequency")
    if wake is None:
        raise ModelBenchError("the model did not print its wake")
    return response, wake


def figures(response, transistors, nf_bench):
    """The model's own figures, its largest gap to the transistors at 2.3 GHz over the codes, and its
    NF at code 31 against the noise bench's."""
    model_mid = {k: min(rows, key=lambda row: abs(row[0] - 2.3e9))[2] for k, rows in response.items()}
    if set(transistors) != set(model_mid):
        raise ModelBenchError("the model and the transistors do not cover the same codes")
    errors = {k: abs(model_mid[k] - transistors[k][0]) for k in model_mid}
    steps = [model_mid[k + 1] - model_mid[k] for k in range(CODES - 1)]
    nf_errors = {}
    for hz, bench_nf in nf_bench.items():
        rows = [row for row in response[CODES - 1] if abs(row[0] - hz) < 1e3]
        if len(rows) != 1:
            raise ModelBenchError(f"the model printed no NF at {hz / 1e9:g} GHz")
        nf_errors[hz] = abs(rows[0][4] - bench_nf)
    return {
        "gain_error_db": max(errors.values()),
        "gain_error_code": max(errors, key=errors.get),
        "range_db": model_mid[CODES - 1] - model_mid[0],
        "least_step_db": min(steps),
        "s21_code31_db": model_mid[CODES - 1],
        "nf_db": max(row[4] for row in response[CODES - 1]),
        "nf_error_db": max(nf_errors.values()),
        "nf_error_ghz": max(nf_errors, key=nf_errors.get) / 1e9,
        "s11_max_db": max(row[3] for rows in response.values() for row in rows),
        "s11_error_db": max(abs(max(row[3] for row in response[k]) - transistors[k][1]) for k in model_mid),
    }


def wake_figures(wake, bench):
    """The model's wake delay and settled supply current against the wake bench's."""
    wake_delay_ns, idd_ma = wake[0], wake[1]
    return {
        "wake_delay_ns": wake_delay_ns,
        "wake_delay_error_pct": abs(wake_delay_ns / bench["wake_delay_ns"] - 1) * 100,
        "idd_ma": idd_ma,
        "idd_error_pct": abs(idd_ma / bench["idd_ma"] - 1) * 100,
    }


def show(values):
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main(arguments):
    if arguments not in ([], ["--wake"]):
        raise ModelBenchError(f"unknown arguments {' '.join(arguments)} (only --wake)")
    directory = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    temp = number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")

    netlist = Path(environment("SIGNOFF_NETLIST"))
    exposed_text, gct_lines = expose_channel(netlist.read_text())
    exposed = directory / "cells_exposed.spice"
    exposed.write_text(exposed_text)
    (directory / "semper_gain_split.sp").write_text(split_top((ROOT / "circuit" / "semper_gain.sp").read_text()))

    # Every ngspice run below is independent of the others, so they run side by side, one thread
    # each. That shortens the planted faults aimed at the model, which signoff runs one or two
    # corners at a time.
    with ThreadPoolExecutor(max_workers=6) as pool:
        core_run = pool.submit(core_four_port, directory, exposed)
        noise_run = pool.submit(core_noise, directory, exposed, FREQ_POINTS)
        gct_run = pool.submit(gct_sweep, directory, gct_lines, FREQ_POINTS)
        wake_run = pool.submit(wake_transient, directory, exposed)
        if arguments == ["--wake"]:
            bench_run = pool.submit(wake_bench, directory, netlist)
        else:
            halves = [pool.submit(transistor_codes, directory, netlist, first, last)
                      for first, last in ((0, CODES // 2 - 1), (CODES // 2, CODES - 1))]
            nf_run = pool.submit(noise_bench, directory, netlist)
        core, noise = core_run.result(), noise_run.result()
        (vc_grid, gct), (tau_bias, tau_dac) = gct_run.result(), wake_run.result()
        if arguments == ["--wake"]:
            bench = bench_run.result()
        else:
            transistors = {**halves[0].result(), **halves[1].result()}
            nf_bench = nf_run.result()

    if len(core["freq_hz"]) != FREQ_POINTS:
        raise ModelBenchError(f"model_core ran {len(core['freq_hz'])} frequency points, the model reads {FREQ_POINTS}")
    parameters = directory / "model_params.txt"
    write_parameters(parameters, corner, vdd, temp, core, noise, vc_grid, gct, tau_bias, tau_dac)
    response, wake = run_model(directory, parameters)
    print(f"tau_bias_ns {tau_bias:.2f} tau_dac_ns {tau_dac:.2f} idd_off_ma {core['idd_off_ma']:.6f}")

    # With --wake, the model's wake against the wake bench, which no fault aims at, since the
    # bench's transient is long.
    if arguments == ["--wake"]:
        print(f"wake_bench wake_delay_ns {bench['wake_delay_ns']:.1f} idd_ma {bench['idd_ma']:.4f}")
        show(wake_figures(wake, bench))
        return

    drift = None
    if corner == "tt":
        if not TABLE.is_file():
            raise ModelBenchError(f"the tt table {TABLE.relative_to(ROOT)} is missing")
        drift = table_drift_pct(parameters.read_text(), TABLE.read_text())
    for k in range(CODES):
        mid = min(response[k], key=lambda row: abs(row[0] - 2.3e9))
        print(f"code {k} model_s21_db {mid[2]:.3f} transistor_s21_db {transistors[k][0]:.3f} "
              f"model_s11_max_db {max(r[3] for r in response[k]):.3f} transistor_s11_max_db {transistors[k][1]:.3f}")
    for hz, bench_nf in nf_bench.items():
        model_nf = next(row[4] for row in response[CODES - 1] if abs(row[0] - hz) < 1e3)
        print(f"nf code 31 f_ghz {hz / 1e9:g} model_nf_db {model_nf:.3f} noise_bench_nf_db {bench_nf:.3f}")
    show(figures(response, transistors, nf_bench))
    if drift is not None:
        print(f"table drift {drift[0]:.4f} % under {drift[1]}, against {TABLE.relative_to(ROOT)}")
        print(f"table_drift_pct = {drift[0]:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ModelBenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
