#!/usr/bin/env python3
"""Known-answer tests of tools/model_bench.py and of the model's network maths, on inputs written here."""

import math
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model_bench as bench  # noqa: E402

Z0 = bench.Z0
# the middle of the nine frequency points, 2.3 GHz
MID = 4


def expect_error(action):
    try:
        action()
    except bench.ModelBenchError as error:
        return True, f"refused: {error}"
    return False, "accepted"


# two-ports

def series_s(resistance):
    """S of a series resistor between two Z0 ports."""
    s11 = resistance / (resistance + 2 * Z0)
    s21 = 2 * Z0 / (resistance + 2 * Z0)
    return np.array([[s11, s21], [s21, s11]], dtype=complex)


def test_y_of_series_resistor(folder):
    y = bench.y_from_s(series_s(100.0))
    ok = np.allclose(y, [[0.01, -0.01], [-0.01, 0.01]], atol=1e-12)
    return ok, f"y11 {y[0, 0].real:.5f}, y21 {y[1, 0].real:.5f}"


def test_y_of_one_port(folder):
    impedance = 25 + 25j
    y = bench.y_from_s(np.array([[(impedance - Z0) / (impedance + Z0)]]))
    return abs(y[0, 0] - 1 / impedance) < 1e-12, f"y {y[0, 0]:.6f} against {1 / impedance:.6f}"


# netlists

EXTRACTED = """* lna_core, extracted
.subckt lna_core gate src1 d1 d2 rfout vctrl ib1 ib3 ibuf pd
+ vdd vss
X0 vss xgain_g3 xgain_drain3 vss sg13_lv_nmos w=2u l=0.13u
X5 xgain_chb xgain_gg xgain_cha vss sg13_lv_nmos ad=0.38p w=2u l=0.13u
X8 xgain_cha xgain_gg xgain_chb vss sg13_lv_nmos ad=0.38p w=2u l=0.13u
C1 xgain_cha vss 1f
.ends
"""

SCHEMATIC = """.subckt lna_core gate src1 d1 d2 rfout vctrl ib1 ib3 ibuf pd vdd vss
xin gate src1 d1 ib1 vdd vss lna_input_stage
xgain d1 d2 vctrl ib3 pd vdd vss lna_gain_stage
.ends lna_core
.subckt lna_gain_stage in out vctrl ib3 pd vdd vss
xm3 drain3 g3 vss vss sg13_lv_nmos w=176u l=0.13u ng=88
xgct cha gg chb vss sg13_lv_nmos w=48u l=0.13u ng=24
.ends lna_gain_stage
"""


def test_expose_extracted(folder):
    text, gct = bench.expose_channel(EXTRACTED)
    header = [line for line in text.splitlines() if line.startswith(".subckt lna_core")][0]
    ok = header.endswith("vdd vss xgain_cha xgain_chb") and len(gct) == 2
    # X5 has its drain on chb, so its first node must map to s, not d
    ok = ok and gct[0].split()[1:5] == ["s", "g", "d", "b"] and gct[1].split()[1:5] == ["d", "g", "s", "b"]
    ok = ok and "ad=0.38p" in gct[0] and "X0" not in " ".join(gct)
    return ok, f"header '{header}', fingers {gct}"


def test_expose_schematic(folder):
    text, gct = bench.expose_channel(SCHEMATIC)
    lines = text.splitlines()
    ok = lines[0].endswith("vss gct_cha gct_chb")
    ok = ok and "xgain d1 d2 vctrl ib3 pd vdd vss gct_cha gct_chb lna_gain_stage" in lines
    ok = ok and ".subckt lna_gain_stage in out vctrl ib3 pd vdd vss cha chb" in lines
    ok = ok and gct == ["xfinger0 d g s b sg13_lv_nmos w=48u l=0.13u ng=24"]
    return ok, f"fingers {gct}"


def test_expose_without_gct(folder):
    return expect_error(lambda: bench.expose_channel(SCHEMATIC.replace("xgct cha gg chb", "xgct cha gx chb")))


def test_expose_without_core(folder):
    return expect_error(lambda: bench.expose_channel(SCHEMATIC.replace("lna_core", "other_core")))


def test_split_top(folder):
    top = """.subckt semper_gain rfin rfout iref pd vdd vss
xlg rfin gate coil l=7n
xcore gate src1 d1 d2 rfout vctrl ib1 ib3 ibuf pd vdd vss lna_core
xdac code4 pd vctrl idac_string vdd vss lna_dac
.ends semper_gain
"""
    lines = bench.split_top(top).splitlines()
    ok = lines[0] == ".subckt semper_gain_split rfin rfout iref pd vdd vss vctrl_dac vctrl_core cha chb"
    ok = ok and lines[2] == "xcore gate src1 d1 d2 rfout vctrl_core ib1 ib3 ibuf pd vdd vss cha chb lna_core"
    ok = ok and lines[3] == "xdac code4 pd vctrl_dac idac_string vdd vss lna_dac"
    return ok, " | ".join(lines)


def test_split_top_without_dac(folder):
    top = ".subckt semper_gain a b\nxcore a b vctrl lna_core\n.ends\n"
    return expect_error(lambda: bench.split_top(top))


# records and the model's output

def test_records_garbled(folder):
    return expect_error(lambda: bench.records("vctrl 3 0.5 extra\n", "vctrl", 2))


def test_records_not_a_number(folder):
    return expect_error(lambda: bench.records("vctrl 3 nan\n", "vctrl", 2))


def model_text(gains, drop=None, garble=False):
    lines = []
    for k in range(32):
        for f in range(bench.FREQ_POINTS):
            if (k, f) == drop:
                continue
            hz = 2.1e9 + f * 0.05e9
            s21 = gains[k] - abs(f - MID)
            lines.append(f"model code {k} freq_hz {hz:g} vctrl 0.5 s21_db {s21:.4f} s11_db {-12 - f:.4f} "
                         f"nf_db {3 + 0.1 * f:.4f}")
    lines.append("model wake_delay_ns 1534.000 idd_ma 8.2 gain_db 16.6")
    if garble:
        lines[5] = lines[5].replace("s11_db", "s11db")
    return "\n".join(lines) + "\n"


# The model's NF at code 31 is 3.0, 3.4 and 3.8 dB at 2.1, 2.3 and 2.5 GHz. The noise bench here
# reads 3.1, 3.4 and 3.5 dB.
NF_BENCH = {2.1e9: 3.1, 2.3e9: 3.4, 2.5e9: 3.5}


def test_model_figures(folder):
    gains = [-8 + 0.8 * k for k in range(32)]
    response, wake = bench.parse_model(model_text(gains))
    # the transistors sit 0.3 dB under the model at code 3 and 0.5 dB over it at code 20
    transistors = {k: (gains[k] + (-0.3 if k == 3 else 0.5 if k == 20 else 0.0), -12.0) for k in range(32)}
    figures = bench.figures(response, transistors, NF_BENCH)
    ok = abs(figures["gain_error_db"] - 0.5) < 1e-9 and figures["gain_error_code"] == 20
    ok = ok and abs(figures["range_db"] - 24.8) < 1e-9 and abs(figures["least_step_db"] - 0.8) < 1e-9
    ok = ok and abs(figures["nf_db"] - 3.8) < 1e-9 and abs(figures["s11_max_db"] + 12) < 1e-9
    ok = ok and abs(figures["nf_error_db"] - 0.3) < 1e-9 and figures["nf_error_ghz"] == 2.5
    return ok, f"{figures}"


def test_model_worst_other_order(folder):
    gains = [-8 + 0.8 * k for k in range(32)]
    response, wake = bench.parse_model(model_text(gains))
    transistors = {k: (gains[k] + (0.5 if k == 3 else -0.3 if k == 20 else 0.0), -12.0) for k in range(32)}
    figures = bench.figures(response, transistors, {2.1e9: 2.6, 2.3e9: 3.4, 2.5e9: 3.6})
    ok = abs(figures["gain_error_db"] - 0.5) < 1e-9 and figures["gain_error_code"] == 3
    ok = ok and abs(figures["nf_error_db"] - 0.4) < 1e-9 and figures["nf_error_ghz"] == 2.1
    return ok, f"{figures}"


def test_model_nf_point_missing(folder):
    gains = [-8 + 0.8 * k for k in range(32)]
    response, wake = bench.parse_model(model_text(gains))
    transistors = {k: (gains[k], -12.0) for k in range(32)}
    return expect_error(lambda: bench.figures(response, transistors, {2.1e9: 3.1, 2.32e9: 3.4, 2.5e9: 3.5}))


def test_wake_figures(folder):
    # the model's wake of 1534 ns and 8.2 mA against the wake bench's 1600 ns and 8.0 mA, then the other way
    response, wake = bench.parse_model(model_text([0.0] * 32))
    figures = bench.wake_figures(wake, {"wake_delay_ns": 1600.0, "idd_ma": 8.0})
    other = bench.wake_figures([1600.0, 8.0], {"wake_delay_ns": 1534.0, "idd_ma": 8.2})
    ok = abs(figures["wake_delay_error_pct"] - 66 / 16) < 1e-9 and abs(figures["idd_error_pct"] - 2.5) < 1e-9
    ok = ok and abs(other["wake_delay_error_pct"] - 6600 / 1534) < 1e-9 and abs(other["idd_error_pct"] - 20 / 8.2) < 1e-9
    ok = ok and figures["wake_delay_ns"] == 1534.0 and figures["idd_ma"] == 8.2
    return ok, f"{figures}, {other}"


def test_unknown_argument(folder):
    return expect_error(lambda: bench.main(["--nokit"]))


def test_printed_figures(folder):
    text = "noise bench\nnf_2g1_db = 3.25\nnf_2g5_db = 3.5\nnf_max_db = 3.6\n"
    values = bench.printed(text, ["nf_2g1_db", "nf_2g5_db"], "the noise bench")
    return values == {"nf_2g1_db": 3.25, "nf_2g5_db": 3.5}, f"{values}"


def test_printed_missing(folder):
    return expect_error(lambda: bench.printed("nf_2g1_db = 3.25\n", ["nf_2g1_db", "nf_2g3_db"], "the noise bench"))


def test_printed_garbled(folder):
    return expect_error(lambda: bench.printed("nf_2g1_db = 3.2.5\n", ["nf_2g1_db"], "the noise bench"))


def test_model_missing_point(folder):
    return expect_error(lambda: bench.parse_model(model_text([0.0] * 32, drop=(7, 4))))


def test_model_garbled_line(folder):
    return expect_error(lambda: bench.parse_model(model_text([0.0] * 32, garble=True)))


def test_model_without_wake(folder):
    text = "\n".join(l for l in model_text([0.0] * 32).splitlines() if "wake" not in l)
    return expect_error(lambda: bench.parse_model(text))


# bench decks as the model bench runs them

def test_prepared_wake_deck(folder):
    folder = Path(folder)
    netlist = folder / "cells.spice"
    netlist.write_text(".subckt lna_core a b\n.ends\n.subckt sg13g2_buf_2 x a vdd vss\n.ends\n")
    header = folder / "header.spice"
    header.write_text("* header\n")
    saved = {name: bench.os.environ.get(name) for name in ("SIGNOFF_HEADER", "PDK_ROOT")}
    bench.os.environ.update(SIGNOFF_HEADER=str(header), PDK_ROOT=str(folder))
    try:
        deck = bench.prepared("wake", netlist, folder, {"print_step": "1n"})
    finally:
        for name, value in saved.items():
            if value is None:
                bench.os.environ.pop(name, None)
            else:
                bench.os.environ[name] = value
    includes = [line.split()[1] for line in deck.splitlines() if line.lower().startswith(".include")]
    harness = folder / "sequencer_harness.inc"
    ok = includes[:2] == [str(header), str(netlist)] and not any("lna_core.sp" in i for i in includes)
    ok = ok and str(bench.ROOT / "circuit" / "semper_gain.sp") in includes and str(harness) in includes
    ok = ok and harness.is_file() and "$ROOT" not in harness.read_text() and "stdcell" not in deck
    lines = deck.splitlines()
    ok = ok and lines.index(".param print_step=1n") == lines.index(".control") - 1
    ok = ok and any(line.startswith("xdut ") for line in lines) and lines[0] == (bench.ROOT / "bench" / "wake.sp").read_text().splitlines()[0]
    return ok, f"includes {includes}"


def test_prepared_missing_deck(folder):
    return expect_error(lambda: bench.prepared("nokit_deck", Path(folder) / "cells.spice", Path(folder)))


# the tt table against a fresh run

TABLE = "# header\nvdd 1.2\nfreq_hz 0 2.1e9\nfreq_hz 1 2.5e9\nvctrl_code 0 0.8\nvctrl_code 1 0.4\n" \
        "core_y 0 0 1 0.02 -0.01\n"


def test_table_drift(folder):
    # vctrl_code 1 moves 8 mV (1 % of 0.8 V), core_y's imaginary part 0.0001 (0.5 % of 0.02)
    fresh = TABLE.replace("vctrl_code 1 0.4", "vctrl_code 1 0.408").replace("-0.01", "-0.0101")
    drift, key = bench.table_drift_pct(fresh, TABLE)
    return abs(drift - 1.0) < 1e-9 and key == "vctrl_code", f"{drift} % under {key}"


def test_table_drift_other_order(folder):
    fresh = TABLE.replace("vctrl_code 1 0.4", "vctrl_code 1 0.404").replace("-0.01", "-0.0102")
    drift, key = bench.table_drift_pct(fresh, TABLE)
    return abs(drift - 1.0) < 1e-9 and key == "core_y", f"{drift} % under {key}"


def test_table_missing_entry(folder):
    return expect_error(lambda: bench.table_drift_pct(TABLE.replace("freq_hz 1 2.5e9\n", ""), TABLE))


def test_table_garbled(folder):
    return expect_error(lambda: bench.table_drift_pct(TABLE.replace("vdd 1.2", "vdd one"), TABLE))


def test_table_repeated(folder):
    return expect_error(lambda: bench.table_drift_pct(TABLE + "vctrl_code 1 0.4\n", TABLE))


# the model itself in Icarus, on a network with a known answer

def known_parameters(path, drop=None, garble=None):
    """Ports 3 and 4 tied to ports 1 and 2 by 1 kS, and a channel whose conductance is 0.02 S/V times vc.

    With the core's own noise at zero and the channel at 290 K, code 31 (vc 0.5 V, 100 ohm in series)
    gives S21 = S11 = -6.02 dB and NF = 10 log(1 + 100/50) = 4.77 dB; code 0 (vc 1 V, 50 ohm) gives
    S21 = -3.52 dB and S11 = 20 log(1/3) = -9.54 dB."""
    tie = 1e3
    lines = ["# known-answer parameters", "vdd 1.2", "temp_c 16.85", "clock_period_ns 31.25",
             "idd_on_ma 8.5", "idd_off_ma 0.001", "tau_dac_ns 10", "tau_bias_ns 50"]
    for f in range(bench.FREQ_POINTS):
        lines.append(f"freq_hz {f} {2.1e9 + f * 0.05e9:g}")
        lines.append(f"core_noise_factor {f} 1")
        y = np.zeros((4, 4))
        for a, b in ((0, 2), (1, 3)):
            y[a, a] += tie
            y[b, b] += tie
            y[a, b] -= tie
            y[b, a] -= tie
        lines += [f"core_y {f} {r} {c} {y[r, c]:g} 0" for r in range(4) for c in range(4)]
    for k, vc in enumerate((0.0, 0.5, 1.0)):
        lines.append(f"vc {k} {vc}")
        g = 0.02 * vc
        for f in range(bench.FREQ_POINTS):
            lines += [f"gct_y {f} {k} 0 0 {g:g} 0", f"gct_y {f} {k} 0 1 {-g:g} 0",
                      f"gct_y {f} {k} 1 0 {-g:g} 0", f"gct_y {f} {k} 1 1 {g:g} 0"]
    lines += [f"vctrl_code {k} {1.0 - 0.5 * k / 31:.6f}" for k in range(32)]
    if drop:
        lines = [l for l in lines if not l.startswith(drop)]
    if garble:
        lines = [l.replace(garble[0], garble[1]) if l.startswith(garble[0]) else l for l in lines]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_model_known_network(folder):
    folder = Path(folder)
    response, wake = bench.run_model(folder, known_parameters(folder / "params.txt"))
    code31 = response[31][MID]
    code0 = response[0][MID]
    expected31 = (20 * math.log10(0.5), 20 * math.log10(0.5), 10 * math.log10(3))
    expected0 = (20 * math.log10(100 / 150), 20 * math.log10(1 / 3))
    ok = all(abs(a - b) < 0.01 for a, b in zip(code31[2:5], expected31))
    ok = ok and all(abs(a - b) < 0.01 for a, b in zip(code0[2:4], expected0))
    # the wake: within one LSB from code 30, reached on the 49th clock edge after enable
    ok = ok and 47 * 31.25 < wake[0] < 50 * 31.25 + 50 and abs(wake[1] - 8.5) < 0.01
    return ok, f"code 31 {code31[2:5]}, code 0 {code0[2:4]}, wake {wake}"


def test_model_missing_parameter(folder):
    folder = Path(folder)
    return expect_error(lambda: bench.run_model(folder, known_parameters(folder / "p.txt", drop="tau_dac_ns")))


def test_model_missing_gct_point(folder):
    folder = Path(folder)
    return expect_error(lambda: bench.run_model(folder, known_parameters(folder / "p.txt", drop="gct_y 4 2 1 1")))


def test_model_garbled_parameter(folder):
    folder = Path(folder)
    return expect_error(lambda: bench.run_model(
        folder, known_parameters(folder / "p.txt", garble=("idd_on_ma", "idd_on_ma eight"))))


def test_model_missing_file(folder):
    return expect_error(lambda: bench.run_model(Path(folder), Path(folder) / "absent.txt"))


def main():
    passed = failed = 0
    tests = [value for name, value in globals().items() if name.startswith("test_")]
    for test in tests:
        with tempfile.TemporaryDirectory() as folder:
            try:
                ok, detail = test(folder)
            except Exception as error:  # a crash is a failed test
                ok, detail = False, f"crashed: {error!r}"
        print(f"{'PASS' if ok else 'FAIL'} {test.__name__[5:]}: {detail}")
        passed += ok
        failed += not ok
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
