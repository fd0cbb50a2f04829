"""Runs a copy of a bench deck with the circuit swapped for a stand-in, as signoff would run it."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
BENCH = ROOT / "bench"
CASES = TESTS / "cases"
BUILD = ROOT / "build" / "tests"

CIRCUIT_LINES = (".include ../circuit/lna_core.sp", ".include ../circuit/semper_gain.sp")
MODEL_LIBS = (("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"))
OSDI = ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")
STDCELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# dac_loop includes no circuit: signoff supplies its cells, so the stand-in goes in the header
BENCH_CIRCUIT_LINES = {"dac_loop": ()}
# benches that place kit logic cells, whose netlists signoff also supplies
KIT_CELL_BENCHES = ("wake", "wake_tone", "wake_ramp")

# figures that each bench must print for a run to count as complete
FIGURES = {
    "sparam": ("s21_min_db", "s22_max_db", "s11_code31_max_db", "mu_min"),
    "noise": ("nf_max_db", "nf_2g3_db"),
    "codes": ("range_db", "least_step_db", "s11_max_db", "gain_min_code"),
    "iip3": ("ss_gain_db", "p1db_dbm", "pin_two_tone_dbm", "tone_gain_db", "gain_drop_db", "im3_dbm",
             "im3_slope", "iip3_dbm"),
    "trim": ("idd_ma", "idd_untrimmed_ma", "trim_code"),
    "kick": ("ringing_ratio_max",),
    "split": ("gain_a_code0_db", "gain_a_code31_db", "gain_out_code0_db", "gain_out_code31_db",
              "node_a_share_db", "stage2_share_db"),
    "powerdown": ("idd_ua", "vdd_only_ua", "iref_pin_ua"),
    "dac_loop": ("pm_code0", "pm_code15", "pm_code31", "phase_margin_deg", "unity_gain_hz",
                 "closed_loop_bw_hz", "vctrl_code0_v", "vctrl_code15_v", "vctrl_code31_v", "lsb_mv",
                 "idd_dac_ua", "idac_feed_ua"),
    "wake": ("m1_error_pct", "m3_error_pct", "m5_error_pct", "bias_error_pct", "lsb_mv",
             "vctrl_error_lsb", "hold_margin_mv", "power_mw", "idd_ma", "wake_delay_ns", "gain_db"),
    "wake_tone": ("code0_gain_db", "envelope_ratio", "static_code0_gain_db", "hold_envelope_margin_db",
                  "hold_vctrl_min_mv", "hold_vctrl_end_mv"),
    "wake_ramp": ("ramp_ns", "static_final_gain_db", "ramp_over_final_db", "ramp_margin_db", "ramp_end_error_db"),
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
ERROR_LINE = re.compile(r"\berror\b|timestep too small|aborted|fatal|unable to open", re.IGNORECASE)
COSIM_PATH = re.compile(r'sim_args\s*=\s*\[\s*"([^"]+)"')


class SetupError(Exception):
    pass


class Run:
    def __init__(self, bench, returncode, output):
        self.bench = bench
        self.returncode = returncode
        self.output = output
        self.figures = {}
        self.errors = []
        for line in output.splitlines():
            if ERROR_LINE.search(line):
                self.errors.append(line.strip())
            match = FIGURE_LINE.match(line)
            if match:
                self.figures[match.group(1)] = match.group(2)

    def value(self, name):
        """The figure as a finite float, or None when it is absent or garbled."""
        text = self.figures.get(name)
        if not text:
            return None
        try:
            number = float(text)
        except ValueError:
            return None
        return number if math.isfinite(number) else None

    def failure(self):
        """Why the run counts as failed, or None for a clean run with every figure."""
        if self.returncode != 0:
            return f"ngspice exit {self.returncode}"
        if self.errors:
            return f"error line '{self.errors[0]}'"
        for name in FIGURES[self.bench]:
            if self.value(name) is None:
                return f"{name} = '{self.figures.get(name, '')}' (absent or not a finite number)"
        return None


# run copies of the benches

def kit_paths():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SetupError("PDK_ROOT is not set")
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    libs = [(models / name, section) for name, section in MODEL_LIBS]
    compiled = [osdi / name for name in OSDI]
    for path in [path for path, _ in libs] + compiled:
        if not path.is_file():
            raise SetupError(f"kit file {path} is missing")
    return libs, compiled


def with_root(text, where):
    """Puts the project root in for $ROOT, as signoff does, and checks the co-simulation files named."""
    text = text.replace("$ROOT", str(ROOT))
    for path in COSIM_PATH.findall(text):
        if not Path(path).is_file():
            raise SetupError(f"{where} names {path}, which is missing (make rtl builds it)")
    return text


def bench_include(name, folder):
    """Path of an included bench file, or of a copy in the run folder when it names $ROOT."""
    path = (BENCH / name).resolve()
    if not path.is_file():
        raise SetupError(f"bench/{name} is missing")
    text = path.read_text()
    if "$ROOT" not in text:
        return path
    copy = folder / path.name
    copy.write_text(with_root(text, f"bench/{name}"))
    return copy


def write_deck(bench, standin, temp_c, folder):
    source = BENCH / f"{bench}.sp"
    if not source.is_file():
        raise SetupError(f"{source} is missing")
    lines = with_root(source.read_text(), f"bench/{bench}.sp").splitlines()
    title, body = lines[0], lines[1:]

    circuit_lines = BENCH_CIRCUIT_LINES.get(bench, CIRCUIT_LINES)
    found = {line: 0 for line in circuit_lines}
    deck_body = []
    for line in body:
        stripped = line.strip()
        if stripped in found:
            found[stripped] += 1
            if stripped == circuit_lines[0]:
                deck_body.append(f".include {standin}")
            else:
                deck_body.append("* circuit replaced by the stand-in above")
            continue
        include = re.match(r"^(\.include\s+)(\S+)\s*$", stripped, re.IGNORECASE)
        if include and not include.group(2).startswith(("/", "$")):
            deck_body.append(include.group(1) + str(bench_include(include.group(2), folder)))
            continue
        deck_body.append(line)
    for line, count in found.items():
        if count != 1:
            raise SetupError(f"bench/{bench}.sp holds '{line}' {count} times, expected once")

    libs, _ = kit_paths()
    header = [f"* known-answer run of bench/{bench}.sp on tests/cases/{standin.name}"]
    header += [f".lib {path} {section}" for path, section in libs]
    if bench in KIT_CELL_BENCHES:
        header.append(f".include {kit_stdcells()}")
    if not circuit_lines:
        header.append(f".include {standin}")
    header += [f".option seed=1 {spice_options()}", f".temp {temp_c}", ".param vdd=1.2", f"* {title}"]
    deck = folder / "run.sp"
    deck.write_text("\n".join(header + deck_body) + "\n")
    return deck


def spice_options():
    """The [spice] options of the project's configuration, which signoff puts in every header."""
    import tomllib
    with open(ROOT / "signoff" / "semper_gain.toml", "rb") as handle:
        options = tomllib.load(handle).get("spice", {}).get("options")
    if not options:
        raise SetupError("signoff/semper_gain.toml gives no [spice] options")
    return options


def kit_stdcells():
    path = Path(os.environ.get("PDK_ROOT", "")) / STDCELLS
    if not os.environ.get("PDK_ROOT") or not path.is_file():
        raise SetupError(f"the kit's logic cell netlist {path} is missing")
    return path


def write_spiceinit(folder):
    _, compiled = kit_paths()
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in compiled]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_bench(bench, standin, folder, temp_c=27):
    """Runs a copy of bench/BENCH.sp with the circuit swapped for a stand-in."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SetupError("ngspice is not on PATH")
    standin_path = CASES / standin if isinstance(standin, str) else standin
    folder.mkdir(parents=True)
    deck = write_deck(bench, standin_path.resolve(), temp_c, folder)
    write_spiceinit(folder)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, env=env,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, errors="replace")
    (folder / "run.log").write_text(result.stdout)
    return Run(bench, result.returncode, result.stdout)
