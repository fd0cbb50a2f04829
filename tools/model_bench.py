#!/usr/bin/env python3
"""Model bench: block runs at one corner, the model's parameter file, and the model against the transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
Z0 = 50.0
FREQ_POINTS = 9
FREQ_START = 2.1e9
FREQ_STOP = 2.5e9
MID = 4
VC_OFF = 0.0
VC_STEP = 0.01
CODES = 32
CLOCK_PERIOD_NS = 31.25
T_PD_FALL_NS = 20.0
T_CODE_STEP_NS = 900.0
T_STOP_NS = 1300.0


class ModelBenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise ModelBenchError(f"{name} is not set: run this bench through signoff")
    return value


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelBenchError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ModelBenchError(f"{where}: '{text}' is not finite")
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


# ngspice runs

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


def deck_head(title, directory):
    return "\n".join([
        f"SEMPER-GAIN model block: {title}",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST_EXPOSED')}",
        f".include {directory / 'semper_gain_split.sp'}",
        f".include {ROOT / 'bench' / 'fixture.inc'}",
    ]) + "\n"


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


def core_four_port(directory):
    """S of the core with its coils (RFIN, RFOUT, channel ends) at VC_OFF, supply current and vctrl per code."""
    pins = "\n".join(f"alter vc{bit} dc = $&v{bit}" for bit in range(5))
    deck = deck_head("the RF core four-port with the GCT off, vctrl per code", directory) + f"""
.param trim=8 code=31
.include {ROOT / 'bench' / 'codepins.inc'}
.csparam vdd_value={{vdd}}
xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 vctrl_dac vctrl_core cha chb semper_gain_split
vcontrol vctrl_core 0 {VC_OFF}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 {Z0}
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 {Z0}
vport3 cha 0 dc 0 ac 0 portnum 3 z0 {Z0}
vport4 chb 0 dc 0 ac 0 portnum 4 z0 {Z0}

.control
set num_threads=1
set noaskquit
op
let idd = -i(vsupply)*1e3
echo "idd_on $&idd"
sp lin {FREQ_POINTS} {FREQ_START} {FREQ_STOP}
let f = 0
while f < {FREQ_POINTS}
  let hz = real(frequency[f])
  echo "freq $&f $&hz"
""" + "".join(f"""  let re = real(s_{r}_{c}[f])
  let im = imag(s_{r}_{c}[f])
  echo "s $&f {r - 1} {c - 1} $&re $&im"
""" for r in range(1, 5) for c in range(1, 5)) + f"""  let f = f + 1
end

* vctrl from the DAC at every code, its output unloaded as at the core's pin
setplot const
let k = 0
while k < {CODES}
""" + "".join(f"""  let v{bit} = vdd_value*(floor(k/{2 ** bit}) - 2*floor(k/{2 ** (bit + 1)}))
""" for bit in range(5)) + pins + """
  op
  let vc = v(vctrl_dac)
  echo "vctrl $&k $&vc"
  setplot const
  let k = k + 1
end

* power-down current, with vctrl at VDD as the DAC leaves it
alter vpd dc = $&vdd_value
alter vcontrol dc = $&vdd_value
op
let idd = -i(vsupply)*1e3
echo "idd_off $&idd"
.endc
.end
"""
    text = run_deck(directory, "core", deck)
    idd_on = records(text, "idd_on", 1)
    idd_off = records(text, "idd_off", 1)
    freqs = records(text, "freq", 2)
    s_lines = records(text, "s", 5)
    vctrl = records(text, "vctrl", 2)
    if len(idd_on) != 1 or len(idd_off) != 1 or len(freqs) != FREQ_POINTS or len(s_lines) != 16 * FREQ_POINTS \
            or len(vctrl) != CODES:
        raise ModelBenchError("core: the run printed too few records")
    s = np.zeros((FREQ_POINTS, 4, 4), dtype=complex)
    for f, r, c, re_part, im_part in s_lines:
        s[int(f), int(r), int(c)] = complex(re_part, im_part)
    return {
        "freq_hz": [hz for _, hz in sorted(freqs)],
        "core_y": [y_from_s(s[f]) for f in range(FREQ_POINTS)],
        "vctrl_code": [v for _, v in sorted(vctrl)],
        "idd_on_ma": idd_on[0][0],
        "idd_off_ma": idd_off[0][0],
    }


def core_noise(directory):
    """Noise factor of the core with the GCT off, referred to a 290 K source, over the band."""
    deck = deck_head("noise of the RF core with the GCT off", directory) + f"""
.param trim=8 code=31
.include {ROOT / 'bench' / 'codepins.inc'}
xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 vctrl_dac vctrl_core cha chb semper_gain_split
vcontrol vctrl_core 0 {VC_OFF}
vsource src 0 dc 0 ac 1
rsource src rfin {Z0} noisy=0
rload rfout 0 {Z0} noisy=0

.control
set num_threads=1
set noaskquit
noise v(rfout) vsource lin {FREQ_POINTS} {FREQ_START} {FREQ_STOP}
setplot noise1
let factor = 1 + inoise_spectrum^2/(4*1.380649e-23*290*{Z0})
let f = 0
while f < {FREQ_POINTS}
  let value = factor[f]
  echo "noise_factor $&f $&value"
  let f = f + 1
end
.endc
.end
"""
    text = run_deck(directory, "noise", deck)
    factors = records(text, "noise_factor", 2)
    if len(factors) != FREQ_POINTS:
        raise ModelBenchError("noise: the run printed too few records")
    return [value for _, value in sorted(factors)]


def gct_sweep(directory, gct_lines, vdd):
    """Y of the GCT channel alone against its gate voltage, ends at 0 V as rhigh holds them."""
    points = int(round(vdd / VC_STEP)) + 1
    deck = "\n".join([
        "SEMPER-GAIN model block: the GCT channel against its gate voltage",
        f".include {environment('SIGNOFF_HEADER')}",
        ".subckt gct_channel d g s b",
        *gct_lines,
        ".ends gct_channel",
        "xgct cha gate chb 0 gct_channel",
        f"vport1 cha 0 dc 0 ac 1 portnum 1 z0 {Z0}",
        f"vport2 chb 0 dc 0 ac 0 portnum 2 z0 {Z0}",
        "vgate gate 0 dc 0",
        "",
        ".control",
        "set num_threads=1",
        "set noaskquit",
        "let k = 0",
        f"while k < {points}",
        f"  let vc = {VC_OFF} + k*{VC_STEP}",
        "  alter vgate dc = $&vc",
        "  op",
        f"  sp lin {FREQ_POINTS} {FREQ_START} {FREQ_STOP}",
        "  echo \"vc $&k $&vc\"",
        "  let f = 0",
        f"  while f < {FREQ_POINTS}",
        *[line for r in (1, 2) for c in (1, 2) for line in (
            f"    let re = real(s_{r}_{c}[f])",
            f"    let im = imag(s_{r}_{c}[f])",
            f"    echo \"gs $&f $&k {r - 1} {c - 1} $&re $&im\"")],
        "    let f = f + 1",
        "  end",
        "  setplot const",
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]) + "\n"
    text = run_deck(directory, "gct", deck)
    vcs = records(text, "vc", 2)
    s_lines = records(text, "gs", 6)
    if len(vcs) != points or len(s_lines) != points * FREQ_POINTS * 4:
        raise ModelBenchError("gct: the run printed too few records")
    s = np.zeros((FREQ_POINTS, points, 2, 2), dtype=complex)
    for f, k, r, c, re_part, im_part in s_lines:
        s[int(f), int(k), int(r), int(c)] = complex(re_part, im_part)
    return [v for _, v in sorted(vcs)], [[y_from_s(s[f, k]) for k in range(points)] for f in range(FREQ_POINTS)]


def wake_transient(directory):
    """Stage currents after pd falls and vctrl after a one-code step, as time constants."""
    deck = deck_head("stage currents after pd falls, vctrl after a one-code step", directory) + f"""
.param trim=8
.csparam t_pd={T_PD_FALL_NS}n
.csparam t_step={T_CODE_STEP_NS}n
xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 vctrl vctrl cha chb semper_gain_split
rsource rfin 0 {Z0}
rload rfout 0 {Z0}

* pd falls, code 30 then 31, through 1 kohm with 0.5 ns edges
vpd pds 0 pwl(0 {{vdd}} {T_PD_FALL_NS}n {{vdd}} {T_PD_FALL_NS + 0.5}n 0)
rpd pds pd 1k
vc4 cs4 0 {{vdd}}
vc3 cs3 0 {{vdd}}
vc2 cs2 0 {{vdd}}
vc1 cs1 0 {{vdd}}
vc0 cs0 0 pwl(0 0 {T_CODE_STEP_NS}n 0 {T_CODE_STEP_NS + 0.5}n {{vdd}})
rc4 cs4 code4 1k
rc3 cs3 code3 1k
rc2 cs2 code2 1k
rc1 cs1 code1 1k
rc0 cs0 code0 1k
.save v(vctrl) i(l.xdut.xls.lcoil) i(l.xdut.xld2.lcoil) i(vsupply)

.control
set num_threads=1
set noaskquit
tran 1n {T_STOP_NS}n 0 2n
let i1 = i(l.xdut.xls.lcoil)
let i3 = i(l.xdut.xld2.lcoil)
meas tran i1_final avg i1 from={T_CODE_STEP_NS - 100}n to={T_CODE_STEP_NS}n
meas tran i3_final avg i3 from={T_CODE_STEP_NS - 100}n to={T_CODE_STEP_NS}n
let i1_mark = 0.632*i1_final
let i3_mark = 0.632*i3_final
meas tran t1 when i1=$&i1_mark rise=1
meas tran t3 when i3=$&i3_mark rise=1
meas tran v_before find v(vctrl) at={T_CODE_STEP_NS - 1}n
meas tran v_after avg v(vctrl) from={T_STOP_NS - 50}n to={T_STOP_NS}n
let v_mark = v_before + 0.632*(v_after - v_before)
meas tran t_dac when v(vctrl)=$&v_mark cross=last
let tau1 = (t1 - t_pd)*1e9
let tau3 = (t3 - t_pd)*1e9
let tau_dac = (t_dac - t_step)*1e9
echo "tau_stage1 $&tau1"
echo "tau_stage2 $&tau3"
echo "tau_dac $&tau_dac"
.endc
.end
"""
    text = run_deck(directory, "wake", deck)
    taus = [records(text, tag, 1) for tag in ("tau_stage1", "tau_stage2", "tau_dac")]
    if any(len(t) != 1 for t in taus):
        raise ModelBenchError("wake: the run printed too few records")
    tau1, tau3, tau_dac = (t[0][0] for t in taus)
    if min(tau1, tau3, tau_dac) <= 0:
        raise ModelBenchError(f"wake: a time constant is not positive ({tau1}, {tau3}, {tau_dac} ns)")
    return max(tau1, tau3), tau_dac


def transistor_codes(directory):
    """S21 at 2.3 GHz and the worst S11 over the band at every code, whole circuit."""
    deck = "\n".join([
        "SEMPER-GAIN model bench: the transistor netlist at every code",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'circuit' / 'semper_gain.sp'}",
        f".include {ROOT / 'bench' / 'fixture.inc'}",
        f".include {ROOT / 'bench' / 'codepins.inc'}",
        ".param trim=8 code=0",
        "xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 semper_gain",
        f"vport1 rfin 0 dc 0 ac 1 portnum 1 z0 {Z0}",
        f"vport2 rfout 0 dc 0 ac 0 portnum 2 z0 {Z0}",
        "",
        ".control",
        "set num_threads=1",
        "set noaskquit",
        "let k = 0",
        f"while k < {CODES}",
        "  alterparam code = $&k",
        "  reset",
        "  op",
        f"  sp lin {FREQ_POINTS} {FREQ_START} {FREQ_STOP}",
        f"  let s21 = db(s_2_1[{MID}])",
        "  let s11 = vecmax(db(s_1_1))",
        "  echo \"transistor $&k $&s21 $&s11\"",
        "  setplot const",
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]) + "\n"
    text = run_deck(directory, "transistors", deck)
    rows = records(text, "transistor", 3)
    if sorted(int(r[0]) for r in rows) != list(range(CODES)):
        raise ModelBenchError("transistors: not every code was run")
    return {int(k): (s21, s11) for k, s21, s11 in rows}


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


def figures(response, wake, transistors):
    """The model's own figures and its largest gap to the transistors at 2.3 GHz."""
    model_mid = {k: min(rows, key=lambda row: abs(row[0] - 2.3e9))[2] for k, rows in response.items()}
    if set(transistors) != set(model_mid):
        raise ModelBenchError("the model and the transistors do not cover the same codes")
    errors = {k: abs(model_mid[k] - transistors[k][0]) for k in model_mid}
    steps = [model_mid[k + 1] - model_mid[k] for k in range(CODES - 1)]
    return {
        "gain_error_db": max(errors.values()),
        "gain_error_code": max(errors, key=errors.get),
        "range_db": model_mid[CODES - 1] - model_mid[0],
        "least_step_db": min(steps),
        "s21_code31_db": model_mid[CODES - 1],
        "nf_db": max(row[4] for row in response[CODES - 1]),
        "s11_max_db": max(row[3] for rows in response.values() for row in rows),
        "s11_error_db": max(abs(max(row[3] for row in response[k]) - transistors[k][1]) for k in model_mid),
        "idd_ma": wake[1],
        "wake_delay_ns": wake[0],
    }


def main():
    directory = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    temp = number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")

    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    exposed, gct_lines = expose_channel(netlist)
    (directory / "cells_exposed.spice").write_text(exposed)
    os.environ["SIGNOFF_NETLIST_EXPOSED"] = str(directory / "cells_exposed.spice")
    (directory / "semper_gain_split.sp").write_text(split_top((ROOT / "circuit" / "semper_gain.sp").read_text()))

    core = core_four_port(directory)
    noise = core_noise(directory)
    vc_grid, gct = gct_sweep(directory, gct_lines, vdd)
    tau_bias, tau_dac = wake_transient(directory)
    parameters = directory / "model_params.txt"
    write_parameters(parameters, corner, vdd, temp, core, noise, vc_grid, gct, tau_bias, tau_dac)

    response, wake = run_model(directory, parameters)
    transistors = transistor_codes(directory)
    for k in range(CODES):
        mid = min(response[k], key=lambda row: abs(row[0] - 2.3e9))
        print(f"code {k} model_s21_db {mid[2]:.3f} transistor_s21_db {transistors[k][0]:.3f} "
              f"model_s11_max_db {max(r[3] for r in response[k]):.3f} transistor_s11_max_db {transistors[k][1]:.3f}")
    print(f"tau_bias_ns {tau_bias:.2f} tau_dac_ns {tau_dac:.2f} idd_off_ma {core['idd_off_ma']:.6f}")
    for name, value in figures(response, wake, transistors).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except ModelBenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
