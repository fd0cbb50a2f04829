#!/usr/bin/env python3
"""Known-answer tests of the figures that the benches compute, run on ideal stand-ins."""

import math
import re
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench_runner import BENCH, BUILD, CASES, FIGURES, ROOT, SetupError, run_bench
from twoport import HOLD, PAD_6DB, PAD_10DB, UNEQUAL, Z0, db, mu, parallel, series_element, tee_pad

KNOWN_MISSES = CASES / "known_misses.txt"
WORKERS = 8
T0 = 290.0
KELVIN = 273.15


# checks

class Outcome:
    def __init__(self):
        self.items = []
        self.ok = True

    def note(self, ok, text):
        self.items.append(text)
        self.ok = self.ok and ok

    def close(self, run, name, expected, tolerance):
        seen = run.value(name)
        ok = seen is not None and abs(seen - expected) <= tolerance
        shown = f"{seen:.4g}" if seen is not None else repr(run.figures.get(name, "absent"))
        self.note(ok, f"{name} {shown} (expected {expected:.4g} +- {tolerance:g})")

    def within(self, run, name, low, high):
        seen = run.value(name)
        ok = seen is not None and low <= seen <= high
        shown = f"{seen:.4g}" if seen is not None else repr(run.figures.get(name, "absent"))
        self.note(ok, f"{name} {shown} (expected {low:g} to {high:g})")

    def below(self, run, name, limit):
        seen = run.value(name)
        ok = seen is not None and seen < limit
        shown = f"{seen:.4g}" if seen is not None else repr(run.figures.get(name, "absent"))
        self.note(ok, f"{name} {shown} (expected below {limit:g})")


def clean(run, outcome):
    reason = run.failure()
    if reason:
        outcome.note(False, f"run failed: {reason}")
        return False
    return True


def sparam_case(expected_s21_band, expected_mu, band_s=None):
    """Band figures at code 31 from band_s(f) when given, else a flat S21, and mu over codes."""
    def check(run):
        outcome = Outcome()
        if clean(run, outcome):
            outcome.close(run, "s21_min_db", expected_s21_band, 0.01)
            outcome.close(run, "mu_min", expected_mu, 0.005 * expected_mu)
            if band_s:
                sweep = [band_s(2.1e9 + 0.01e9 * k) for k in range(41)]
                outcome.close(run, "s11_code31_max_db", max(db(s[0][0]) for s in sweep), 0.01)
                outcome.close(run, "s22_max_db", max(db(s[1][1]) for s in sweep), 0.01)
        return outcome
    return check


def noise_factor_db(temp_c, extra):
    """NF over a 290 K source when the circuit's own noise is extra * kT/kT0 of the source's."""
    return 10 * math.log10(1 + extra * (temp_c + KELVIN) / T0)


def noise_case(expected_max_db, expected_mid_db):
    def check(run):
        outcome = Outcome()
        if clean(run, outcome):
            outcome.close(run, "nf_max_db", expected_max_db, 0.01)
            outcome.close(run, "nf_2g3_db", expected_mid_db, 0.01)
        return outcome
    return check


def shunt_branch_nf_db(reactance):
    """Series R and X across the input, sensed by a unity VCVS: F = 1 + Rs R / |R + jX|^2 at 290 K."""
    def nf(f):
        branch = complex(50, reactance(f))
        return 10 * math.log10(1 + Z0 * 50 / abs(branch) ** 2)
    sweep = [nf(2.1e9 + 0.01e9 * k) for k in range(41)]
    return max(sweep), nf(2.3e9)


CODE_LINE = re.compile(r"^code (\d+) vctrl \S+ s21_db (\S+) s11_max_db \S+\s*$", re.MULTILINE)


def codes_case(gain_db, input_ohm=50, coil=None):
    """Gain of 2*10^(g/20) behind 50 ohm, and with a coil also the S21 at 2.3 GHz of every code."""
    gains = [gain_db(code) for code in range(32)]
    steps = [gains[k + 1] - gains[k] for k in range(31)]
    lowest = min(gains)
    zin = parallel(input_ohm, HOLD)
    s11_db = db((zin - Z0) / (zin + Z0))

    def check(run):
        outcome = Outcome()
        if clean(run, outcome):
            outcome.close(run, "range_db", gains[31] - gains[0], 0.01)
            outcome.close(run, "least_step_db", min(steps), 0.01)
            outcome.close(run, "gain_min_code", gains.index(lowest), 0)
            if input_ohm == 50:
                outcome.below(run, "s11_max_db", -60)
            else:
                outcome.close(run, "s11_max_db", s11_db, 0.01)
            if coil:
                load = parallel(Z0, HOLD)
                path = 2 * zin / (zin + Z0) * 2 * load / complex(load + 50, 2 * math.pi * 2.3e9 * coil)
                seen = {int(code): float(value) for code, value in CODE_LINE.findall(run.output)}
                worst = max((abs(seen[code] - gains[code] - db(path)) for code in seen), default=None)
                ok = len(seen) == 32 and worst <= 0.01
                outcome.note(ok, f"s21_db at 2.3 GHz on {len(seen)} of 32 codes, worst error "
                             f"{worst if worst is None else f'{worst:.4f}'} dB (expected g(code) {db(path):+.4f} dB +- 0.01)")
        return outcome
    return check


def bench_param(bench, name):
    text = (BENCH / f"{bench}.sp").read_text()
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise SetupError(f"bench/{bench}.sp sets no .param {name}")
    return float(match.group(1))


def iip3_case(a1, a3, coil=0.0, cap=0.0, gain_tolerance=0.01, p1db_tolerance=0.03):
    """Single tone and two tones at rfin into a1*v + a3*v^3, behind 50 ohm and a series coil or capacitor."""
    rin = parallel(50, HOLD)
    load = parallel(50, HOLD)

    def scale(f):
        series = complex(0, 2 * math.pi * f * coil - (1 / (2 * math.pi * f * cap) if cap else 0))
        return abs(2 * load / (50 + load + series))

    def amplitude(pin_dbm):
        vtone = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
        return vtone * rin / (50 + rin)

    def dbm(peak):
        return 10 * math.log10(peak ** 2 / 100 / 1e-3)

    # single-tone compression of the cubic: a1*A + 3/4*a3*A^3 falls 1 dB short of a1*A
    a_1db = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * abs(a1 / a3))
    p1db = 10 * math.log10((a_1db * (50 + rin) / rin) ** 2 / (8 * 50) / 1e-3)

    def check(run):
        outcome = Outcome()
        if not clean(run, outcome):
            return outcome
        outcome.close(run, "ss_gain_db", db(2 * a1 * rin / (50 + rin) * scale(2.30e9)), 0.01)
        outcome.close(run, "p1db_dbm", p1db, p1db_tolerance)
        measured_p1db, level = run.value("p1db_dbm"), run.value("pin_two_tone_dbm")
        # the highest pair that a cubic passes is 12 and 18 dB below the compression point
        outcome.close(run, "pin_two_tone_dbm", measured_p1db - 12, 1e-4)
        a = amplitude(level)
        fundamental = a1 * a + 9 / 4 * a3 * a ** 3
        product3 = 3 / 4 * a3 * a ** 3
        tones = [abs(fundamental) * scale(f) for f in (2.30e9, 2.40e9)]
        products = [abs(product3) * scale(f) for f in (2.20e9, 2.50e9)]
        drop = max(abs(db(a1 * a * scale(f)) - db(tone)) for f, tone in zip((2.30e9, 2.40e9), tones))
        outcome.close(run, "tone_gain_db", dbm(min(tones)) - level, gain_tolerance)
        outcome.close(run, "gain_drop_db", drop, gain_tolerance)
        outcome.close(run, "im3_dbm", dbm(max(products)), 0.05)
        outcome.close(run, "im3_slope", 3, 0.02)
        outcome.close(run, "iip3_dbm", level + (dbm(min(tones)) - dbm(max(products))) / 2, 0.03)
        return outcome
    return check


def split_case(a0, a1, o0, o1):
    """Node A at a0 + a1*code dB over v(rfin), rfout at o0 + o1*code dB over node A, 50 ohm each end."""
    rin = parallel(50, HOLD)
    load = parallel(50, HOLD)
    source = db(rin / (50 + rin))
    output = db(2 * load / (50 + load))

    def check(run):
        outcome = Outcome()
        if clean(run, outcome):
            outcome.close(run, "gain_a_code0_db", a0 + source, 0.01)
            outcome.close(run, "gain_a_code31_db", a0 + 31 * a1 + source, 0.01)
            outcome.close(run, "gain_out_code0_db", o0 + output, 0.01)
            outcome.close(run, "gain_out_code31_db", o0 + 31 * o1 + output, 0.01)
            outcome.close(run, "node_a_share_db", 31 * a1, 0.01)
            outcome.close(run, "stage2_share_db", 31 * o1, 0.01)
        return outcome
    return check


def trim_case(current):
    currents = [current(t) for t in range(16)]
    best = min(range(16), key=lambda t: (abs(currents[t] - 8.5e-3), t))

    def check(run):
        outcome = Outcome()
        if clean(run, outcome):
            outcome.close(run, "trim_code", best, 0)
            outcome.close(run, "idd_ma", currents[best] * 1e3, 1e-3)
            outcome.close(run, "idd_untrimmed_ma", currents[8] * 1e3, 1e-3)
        return outcome
    return check


def trim_drift_fails(run):
    outcome = Outcome()
    stopped = run.returncode != 0 or bool(run.errors)
    outcome.note(stopped, f"exit {run.returncode}, error lines {len(run.errors)}"
                 + (f" ('{run.errors[0]}')" if run.errors else ""))
    outcome.note("idd_ma" not in run.figures, f"idd_ma {run.figures.get('idd_ma', 'absent')} (expected absent)")
    return outcome


def kick_case(expected=None, tolerance=None, limit=None):
    def check(run):
        outcome = Outcome()
        if clean(run, outcome):
            if expected is not None:
                outcome.close(run, "ringing_ratio_max", expected, tolerance)
            else:
                outcome.below(run, "ringing_ratio_max", limit)
        return outcome
    return check


def powerdown_case(supply_ua, iref_ua):
    def check(run):
        outcome = Outcome()
        if clean(run, outcome):
            outcome.close(run, "idd_ua", abs(supply_ua) + abs(iref_ua), 1e-3)
            outcome.close(run, "vdd_only_ua", abs(supply_ua), 1e-3)
            outcome.close(run, "iref_pin_ua", abs(iref_ua), 1e-3)
        return outcome
    return check


LOOP_POLE_HZ = 1e3


def crossing(function, low, high):
    """Bisection on a log scale for the root of function between low and high, which bracket it."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def two_pole_loop(dc_gain, second_pole_hz):
    """Phase margin, unity-gain frequency and closed-loop -3 dB frequency of the stand-in's loop."""
    def gain(f):
        return dc_gain / ((1 + 1j * f / LOOP_POLE_HZ) * (1 + 1j * f / second_pole_hz))

    def closed_db(f):
        return db(gain(f) / (1 + gain(f))) - db(dc_gain / (1 + dc_gain)) + 3

    unity = crossing(lambda f: abs(gain(f)) - 1, 10, 1e9)
    margin = 180 + math.degrees(math.atan2(gain(unity).imag, gain(unity).real))
    grid = [10 * 10 ** (k / 1000) for k in range(8001)]
    above = next(k for k in range(len(grid) - 1) if closed_db(grid[k]) > 0 and closed_db(grid[k + 1]) <= 0)
    bandwidth = crossing(closed_db, grid[above], grid[above + 1])
    return margin, unity, bandwidth


def dac_loop_case(*gains_and_poles):
    """Loop figures at codes 0, 15 and 31 from the DC gain and second pole of each, with vctrl = 0.8 - 0.015*code."""
    loops = [two_pole_loop(gain, pole) for gain, pole in gains_and_poles]
    worst = min(range(3), key=lambda k: loops[k][0])

    def check(run):
        outcome = Outcome()
        if clean(run, outcome):
            for code, (margin, _, _) in zip((0, 15, 31), loops):
                outcome.close(run, f"pm_code{code}", margin, 0.1)
            outcome.close(run, "phase_margin_deg", loops[worst][0], 0.1)
            outcome.close(run, "unity_gain_hz", loops[worst][1], 0.005 * loops[worst][1])
            lowest = min(loop[2] for loop in loops)
            outcome.close(run, "closed_loop_bw_hz", lowest, 0.005 * lowest)
            for code in (0, 15, 31):
                outcome.close(run, f"vctrl_code{code}_v", 0.8 - 0.015 * code, 1e-5)
            outcome.close(run, "lsb_mv", 15, 1e-3)
            outcome.close(run, "idd_dac_ua", 20, 1e-3)
            outcome.close(run, "idac_feed_ua", 25, 1e-3)
        return outcome
    return check


# the harness's enable edge, the bench's check time and its settled window
T_ENABLE = 100e-9
# The stand-ins' vctrl steps by one LSB a code through 10 ns. The step to code 31 reaches the pins
# 30 clock periods after the first, which the sequencer makes on clock edge 22 (687.5 ns) plus
# 0.6 ns to the pins, and vctrl is then 1 + exp(-31.25/10) LSB from its end, back within one
# LSB 10 ln(1 + exp(-3.125)) ns later.
WAKE_DELAY_NS = 687.5 + 0.6 + 30 * 31.25 + 10 * math.log(1 + math.exp(-3.125)) - 100
T_CHECK = T_ENABLE + 1e-6
SETTLED = (2.7e-6, 2.9e-6)


def wake_stage(final, share, tau):
    """Error in % at the check, and the settled mean, of final*(1 - share*exp(-(t - t_enable)/tau))."""
    def settle(t):
        return 1 - share * math.exp(-(t - T_ENABLE) / tau)
    start, stop = SETTLED
    mean = 1 - share * tau / (stop - start) * (math.exp(-(start - T_ENABLE) / tau) - math.exp(-(stop - T_ENABLE) / tau))
    return abs(settle(T_CHECK) / mean - 1) * 100, final * mean


def wake_case(stages, lsb_v, tail_v, hold_mv, gain, delay_ns=WAKE_DELAY_NS):
    """Wake figures of three stages (final A, share, tau), vctrl's LSB and tail at 2.1 us, its dip, the voltage
    gain and the wake delay."""
    errors, means = zip(*(wake_stage(*stage) for stage in stages))

    def check(run):
        outcome = Outcome()
        if clean(run, outcome):
            for name, error in zip(("m1_error_pct", "m3_error_pct", "m5_error_pct"), errors):
                outcome.close(run, name, error, 0.002)
            outcome.close(run, "bias_error_pct", max(errors), 0.002)
            outcome.close(run, "lsb_mv", lsb_v * 1e3, 1e-3)
            outcome.close(run, "vctrl_error_lsb", abs(tail_v) / lsb_v, 1e-3)
            if hold_mv == 0:
                outcome.within(run, "hold_margin_mv", 0, 0.01)
            else:
                outcome.close(run, "hold_margin_mv", hold_mv, 0.01)
            outcome.close(run, "power_mw", 1.2 * sum(means) * 1e3, 1e-3)
            outcome.close(run, "idd_ma", sum(means) * 1e3, 1e-3)
            outcome.close(run, "wake_delay_ns", delay_ns, 1)
            # Loose here, so that these cases keep checking the rest. wake_gain_accuracy holds the tone to 0.05 dB.
            outcome.close(run, "gain_db", db(gain / 2), 0.3)
        return outcome
    return check


def wake_gain_case(gain):
    def check(run):
        outcome = Outcome()
        if clean(run, outcome):
            outcome.close(run, "gain_db", db(gain / 2), 0.05)
        return outcome
    return check


def hold_case(margin_db, vctrl_min_mv=0.0, vctrl_end_mv=0.0):
    """Hold figures of the envelope stand-in, whose code-0 gain is -10 dB."""
    def check(run):
        outcome = Outcome()
        if clean(run, outcome):
            outcome.close(run, "static_code0_gain_db", -10, 0.005)
            outcome.close(run, "hold_envelope_margin_db", margin_db, 0.005)
            outcome.close(run, "hold_vctrl_min_mv", vctrl_min_mv, 0.01)
            outcome.close(run, "hold_vctrl_end_mv", vctrl_end_mv, 0.01)
        return outcome
    return check


def envelope_ratio_case(expected):
    def check(run):
        outcome = Outcome()
        if clean(run, outcome):
            outcome.close(run, "envelope_ratio", expected, 1e-3)
        return outcome
    return check


def ramp_case(over_db):
    """Ramp figures of the envelope stand-in: 30 steps of one clock period, settling at 8.6 dB."""
    def check(run):
        outcome = Outcome()
        if clean(run, outcome):
            outcome.close(run, "ramp_ns", 30 * 31.25, 0.5)
            outcome.close(run, "static_final_gain_db", -10 + 0.6 * 31, 0.005)
            outcome.close(run, "ramp_over_final_db", over_db, 0.005)
            outcome.close(run, "ramp_margin_db", 0.1 - over_db, 0.005)
            outcome.close(run, "ramp_end_error_db", 0, 0.005)
        return outcome
    return check


def must_fail(run):
    outcome = Outcome()
    reason = run.failure()
    seen = ", ".join(f"{name} = '{run.figures.get(name, 'absent')}'" for name in FIGURES[run.bench])
    outcome.note(reason is not None, f"run failed ({reason}) with {seen}" if reason else f"run passed as clean: {seen}")
    return outcome


def must_refuse(run):
    """A failed run in which the bench printed none of its figures."""
    outcome = must_fail(run)
    printed = [name for name in FIGURES[run.bench] if name in run.figures]
    outcome.note(not printed, f"printed {', '.join(printed)}" if printed else "no figure printed")
    return outcome


# A tank of 1 nH and C at 2.3 GHz with -1 kohm grows as exp(t/(2RC)); the bench
# takes the late peak near 12 ns over the early one near 5.5 ns.
TANK_C = 4.78834e-12
GROWTH = math.exp(6.5e-9 / (2 * 1000 * TANK_C))

CASES_LIST = [
    # S-parameters and mu
    ("sparam_pad_6db", "sparam", "pad_6db.sp", 27,
     sparam_case(db(tee_pad(*PAD_6DB)[1][0]), mu(tee_pad(*PAD_6DB)), lambda f: tee_pad(*PAD_6DB))),
    ("sparam_pad_10db", "sparam", "pad_10db.sp", 27,
     sparam_case(db(tee_pad(*PAD_10DB)[1][0]), mu(tee_pad(*PAD_10DB)), lambda f: tee_pad(*PAD_10DB))),
    ("sparam_unequal_ports", "sparam", "twoport_unequal.sp", 27,
     sparam_case(db(UNEQUAL[1][0]), mu(UNEQUAL), lambda f: UNEQUAL)),
    ("sparam_worst_mu_code0", "sparam", "pad_6db_code0.sp", 27,
     sparam_case(db(tee_pad(*PAD_10DB)[1][0]), mu(tee_pad(*PAD_6DB)))),
    ("sparam_worst_mu_code31", "sparam", "pad_6db_code31.sp", 27,
     sparam_case(db(tee_pad(*PAD_6DB)[1][0]), mu(tee_pad(*PAD_6DB)))),
    ("sparam_band_falling", "sparam", "series_inductor.sp", 27,
     sparam_case(db(series_element(complex(0, 2 * math.pi * 2.5e9 * 2e-9))[1][0]), 1.0,
                 lambda f: series_element(complex(0, 2 * math.pi * f * 2e-9)))),
    ("sparam_band_rising", "sparam", "series_capacitor.sp", 27,
     sparam_case(db(series_element(complex(0, -1 / (2 * math.pi * 2.1e9 * 1e-12)))[1][0]), 1.0,
                 lambda f: series_element(complex(0, -1 / (2 * math.pi * f * 1e-12))))),
    ("sparam_open_output", "sparam", "open_output.sp", 27, must_fail),
    ("sparam_missing_standin", "sparam", "no_such_standin.sp", 27, must_fail),

    # noise figure against a 290 K source
    ("noise_pad_290k", "noise", "pad_6db.sp", 16.85,
     noise_case(noise_factor_db(16.85, 3), noise_factor_db(16.85, 3))),
    ("noise_pad_85c", "noise", "pad_6db.sp", 85,
     noise_case(noise_factor_db(85, 3), noise_factor_db(85, 3))),
    ("noise_worst_high_end", "noise", "shunt_rc.sp", 16.85,
     noise_case(*shunt_branch_nf_db(lambda f: -1 / (2 * math.pi * f * 1e-12)))),
    ("noise_worst_low_end", "noise", "shunt_rl.sp", 16.85,
     noise_case(*shunt_branch_nf_db(lambda f: 2 * math.pi * f * 4e-9))),
    ("noise_open_output", "noise", "open_output.sp", 27, must_fail),
    ("noise_missing_port", "noise", "missing_port.sp", 27, must_fail),

    # gain against code
    ("codes_ramp", "codes", "gain_ramp.sp", 27, codes_case(lambda c: -10 + 0.8 * c)),
    ("codes_dip_late", "codes", "gain_dip.sp", 27,
     codes_case(lambda c: 0.25 * abs(c - 7) - 0.55 * (c >= 21))),
    ("codes_dip_early", "codes", "gain_rise.sp", 27,
     codes_case(lambda c: 0.25 * abs(c - 24) + 0.55 * (c <= 10))),
    ("codes_input_100ohm", "codes", "gain_ramp_100ohm.sp", 27,
     codes_case(lambda c: -10 + 0.8 * c, input_ohm=100)),
    ("codes_tilt", "codes", "gain_ramp_tilt.sp", 27, codes_case(lambda c: -10 + 0.8 * c, coil=10e-9)),
    ("codes_open_output", "codes", "open_output.sp", 27, must_fail),

    # two-tone IIP3
    ("iip3_cubic", "iip3", "cubic.sp", 27, iip3_case(2, -20)),
    ("iip3_cubic_4x", "iip3", "cubic_strong.sp", 27, iip3_case(2, -80)),
    # The transient's 5 ps step costs a reactive stand-in about 0.02 dB of tone gain against .ac,
    # which moves the compression point found by about 0.07 dB.
    ("iip3_coil", "iip3", "cubic_coil.sp", 27,
     iip3_case(2, -20, coil=10e-9, gain_tolerance=0.03, p1db_tolerance=0.1)),
    ("iip3_capacitor", "iip3", "cubic_cap.sp", 27,
     iip3_case(2, -20, cap=1e-12, gain_tolerance=0.03, p1db_tolerance=0.1)),
    ("iip3_squashed_fundamental", "iip3", "cubic_squashed.sp", 27, must_refuse),
    ("iip3_fifth_order", "iip3", "quintic.sp", 27, must_refuse),
    ("iip3_fixed_tone1_upper", "iip3", "cubic_tone1_upper.sp", 27, must_refuse),
    ("iip3_fixed_tone2_lower", "iip3", "cubic_tone2_lower.sp", 27, must_refuse),
    ("iip3_open_output", "iip3", "open_output.sp", 27, must_fail),

    # gain split at node A
    ("split_stage2_more", "split", "split_stage2_more.sp", 27, split_case(2, 0.3, -16, 0.45)),
    ("split_node_a_more", "split", "split_node_a_more.sp", 27, split_case(2, 0.5, -16, 0.2)),
    ("split_no_node_a", "split", "open_output.sp", 27, must_fail),

    # trim search
    ("trim_rising", "trim", "trim_rising.sp", 27, trim_case(lambda t: 8.62e-3 + (t - 5) * 0.3e-3)),
    ("trim_falling", "trim", "trim_falling.sp", 27, trim_case(lambda t: 8.38e-3 - (t - 11) * 0.3e-3)),
    ("trim_drift_held", "trim", "trim_drift_small.sp", 27, trim_case(lambda t: 8.62e-3 + (t - 5) * 0.3e-3)),
    ("trim_drift_caught", "trim", "trim_drift.sp", 27, trim_drift_fails),

    # kicked transient
    ("kick_damped", "kick", "tank_damped.sp", 27, kick_case(limit=0.01)),
    ("kick_growing_code0", "kick", "tank_growing_code0.sp", 27, kick_case(GROWTH, 0.05 * GROWTH)),
    ("kick_growing_code31", "kick", "tank_growing_code31.sp", 27, kick_case(GROWTH, 0.05 * GROWTH)),
    ("kick_open_output", "kick", "open_output.sp", 27, must_fail),

    # power-down current, supply and reference pin
    ("powerdown_supply_3ua", "powerdown", "standby_supply_3ua.sp", 27, powerdown_case(3, 1.5)),
    ("powerdown_iref_3ua", "powerdown", "standby_iref_3ua.sp", 27, powerdown_case(1.5, 3)),
    ("powerdown_supply_sourcing", "powerdown", "standby_supply_sourcing.sp", 27, powerdown_case(-3, 1.5)),
    ("powerdown_missing_port", "powerdown", "missing_port.sp", 27, must_fail),

    # DAC loop gain by loop break
    ("dac_loop_worst_code31", "dac_loop", "loop_pm45_code31.sp", 27,
     dac_loop_case((1000, 1.495e6), (250, 0.8855e6), (1000, 0.704e6))),
    ("dac_loop_worst_code0", "dac_loop", "loop_pm45_code0.sp", 27,
     dac_loop_case((1000, 0.704e6), (1000, 3.589e6), (1000, 1.495e6))),
    ("dac_loop_worst_code15", "dac_loop", "loop_pm45_code15.sp", 27,
     dac_loop_case((1000, 1.495e6), (1000, 0.704e6), (1000, 3.589e6))),
    ("dac_loop_positive_feedback", "dac_loop", "loop_positive.sp", 27, must_refuse),
    ("dac_loop_no_crossing_code15", "dac_loop", "loop_flat_code15.sp", 27, must_refuse),
    ("dac_loop_no_break_node", "dac_loop", "loop_no_fb.sp", 27, must_refuse),
    ("dac_loop_missing_standin", "dac_loop", "no_such_standin.sp", 27, must_fail),

    # wake through the sequencer
    ("wake_m1_slowest", "wake", "wake_m1_slowest.sp", 27,
     wake_case(((4e-3, 1, 188.739e-9), (2e-3, 1, 160.911e-9), (3e-3, -0.5, 160.911e-9)), 0.015, 6e-3, 0, 4)),
    ("wake_m5_slowest", "wake", "wake_m5_slowest.sp", 27,
     wake_case(((5e-3, 1, 144.765e-9), (1e-3, -1, 160.911e-9), (2e-3, -1, 188.739e-9)), 0.02, -9e-3, -20, 8)),
    ("wake_late_dip", "wake", "wake_late_dip.sp", 27,
     wake_case(((4e-3, 1, 188.739e-9), (2e-3, 1, 160.911e-9), (3e-3, -0.5, 160.911e-9)), 0.015, 6e-3, -20, 4)),
    ("wake_step_feedthrough", "wake", "wake_step_feedthrough.sp", 27,
     wake_case(((4e-3, 1, 188.739e-9), (2e-3, 1, 160.911e-9), (3e-3, -0.5, 160.911e-9)), 0.015, 6e-3, 0, 4)),
    ("wake_late_excursion", "wake", "wake_late_excursion.sp", 27,
     wake_case(((4e-3, 1, 188.739e-9), (2e-3, 1, 160.911e-9), (3e-3, -0.5, 160.911e-9)), 0.015, 20e-3, 0, 4,
               delay_ns=2325 - 100)),
    ("wake_gain_accuracy", "wake", "wake_m1_slowest.sp", 27, wake_gain_case(4)),
    ("wake_no_probe", "wake", "wake_no_coil.sp", 27, must_fail),

    # output envelope over the hold and the ramp, against static runs in the same deck
    ("hold_flat", "wake_tone", "envelope_hold_flat.sp", 27, hold_case(0, -5, 3)),
    ("hold_spike_high_first", "wake_tone", "envelope_hold_high_first.sp", 27, hold_case(-db(1.2))),
    ("hold_spike_high_last", "wake_tone", "envelope_hold_high_last.sp", 27, hold_case(-db(1.2))),
    ("hold_spike_before_enable", "wake_tone", "envelope_hold_before_enable.sp", 27, hold_case(0)),
    ("envelope_ratio_constant_gain", "wake_tone", "envelope_hold_flat.sp", 27, envelope_ratio_case(1)),
    ("hold_no_probe", "wake_tone", "envelope_no_vctrl.sp", 27, must_fail),
    ("ramp_clean", "wake_ramp", "envelope_ramp_clean.sp", 27, ramp_case(0)),
    ("ramp_spike_high_first", "wake_ramp", "envelope_ramp_high_first.sp", 27, ramp_case(0.3)),
    ("ramp_spike_high_last", "wake_ramp", "envelope_ramp_high_last.sp", 27, ramp_case(0.3)),
    ("ramp_spikes_outside", "wake_ramp", "envelope_ramp_outside.sp", 27, ramp_case(0)),
    ("ramp_open_output", "wake_ramp", "open_output.sp", 27, must_fail),
]


def read_known_misses():
    if not KNOWN_MISSES.is_file():
        raise SetupError(f"{KNOWN_MISSES.relative_to(ROOT)} is missing")
    misses = {}
    for line in KNOWN_MISSES.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        misses[name] = reason.strip() or "no reason given"
    return misses


def run_case(case, scratch):
    name, bench, standin, temp_c, check = case
    try:
        run = run_bench(bench, standin, scratch / name, temp_c)
        outcome = check(run)
        return outcome.ok, "; ".join(outcome.items)
    except (SetupError, OSError) as error:
        return False, f"could not run: {error}"
    except Exception as error:
        return False, f"check crashed: {type(error).__name__}: {error}"


def main(selected):
    cases = [case for case in CASES_LIST if not selected or case[0] in selected]
    unknown = sorted(set(selected) - {case[0] for case in CASES_LIST})
    BUILD.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix="measures-", dir=BUILD))
    passed = failed = 0
    misses_seen = []

    try:
        misses = read_known_misses()
    except SetupError as error:
        print(f"FAIL known_misses: {error}")
        misses, failed = {}, 1

    names = {case[0] for case in CASES_LIST}
    for name in sorted(set(misses) - names):
        print(f"FAIL known_misses: '{name}' names no test")
        failed += 1
    for name in unknown:
        print(f"FAIL {name}: no such test")
        failed += 1

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = pool.map(lambda case: run_case(case, scratch), cases)
        for case, (ok, detail) in zip(cases, results):
            name = case[0]
            if name in misses:
                if ok:
                    print(f"FAIL {name}: listed as a known miss but passes: {detail}")
                    failed += 1
                else:
                    misses_seen.append(f"KNOWN MISS {name}: {misses[name]}: {detail}")
                continue
            print(f"{'PASS' if ok else 'FAIL'} {name}: {detail}")
            passed += ok
            failed += not ok

    for line in misses_seen:
        print(line)
    if failed == 0:
        shutil.rmtree(scratch)
    else:
        print(f"run folders kept in {scratch.relative_to(ROOT)}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
