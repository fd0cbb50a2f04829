#!/usr/bin/env python3
"""Known-answer and refusal tests of tools/merge_fingers.py, on the made-up netlists under tests/cases/merge_fingers."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases" / "merge_fingers"
TOOL = ROOT / "tools" / "merge_fingers.py"


def instances(text):
    found = {}
    for line in text.splitlines():
        if line.startswith(("X", "C")):
            fields = line.split()
            found[fields[0]] = line
    return found


def multiplier(line):
    match = re.search(r"\bm=(\S+)", line)
    return float(match.group(1)) if match else None


def run_tool(source, target):
    return subprocess.run([sys.executable, str(TOOL), str(source), str(target)],
                          capture_output=True, text=True)


def merge_checks():
    text, fingers, groups = merge_fingers.merge((CASES / "fingers.spice").read_text())
    merged = instances(text)
    checks = [
        ("ten MOS lines into five instances", (fingers, groups) == (10, 5)),
        # X0, X1 (drawn the other way round), X2 and X3 with m=2
        ("inner fingers carry m=5", multiplier(merged.get("X0", "")) == 5),
        ("reversed inner finger joins them", "X1" not in merged and "X2" not in merged and "X3" not in merged),
        # X5 is X4 drawn the other way round, with its areas swapped as well
        ("edge finger and its mirror carry m=2", multiplier(merged.get("X4", "")) == 2 and "X5" not in merged),
        # X6 swaps the nets but keeps the areas, so it is another device
        ("reversed nets with unswapped areas stay apart", multiplier(merged.get("X6", "")) == 1),
        ("another length stays apart", multiplier(merged.get("X7", "")) == 1),
        ("PMOS pair carries m=2", multiplier(merged.get("X8", "")) == 2 and "X9" not in merged),
        ("resistor, MIM and capacitors copied", all(
            merged.get(name) == line for name, line in instances((CASES / "fingers.spice").read_text()).items()
            if name in ("X10", "X11", "C0", "Cw1"))),
        ("sizes kept on the merged line", "w=2u l=0.13u" in merged.get("X0", "") and "as=0.68p" in merged.get("X4", "")),
        ("generated header", text.startswith("* 10 MOS fingers merged into 5 instances by tools/merge_fingers.py")),
    ]
    return checks


def refusal_checks():
    checks = []
    with tempfile.TemporaryDirectory() as folder:
        target = Path(folder) / "out.spice"
        for case, words in (("garbled_q.spice", "not an instance"), ("garbled_nets.spice", "four nets"),
                            ("garbled_param.spice", "unreadable parameter"), ("no_subckt.spice", "no .subckt"),
                            ("nokit_missing.spice", "no netlist")):
            result = run_tool(CASES / case, target)
            checks.append((f"refuses {case}", result.returncode != 0 and words in result.stderr
                           and not target.exists()))
        result = run_tool(CASES / "fingers.spice", target)
        checks.append(("writes the case", result.returncode == 0 and target.is_file()))
    return checks


def ngspice_check():
    """The kit's model with m must carry exactly the current of its fingers one by one."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "models" / "cornerMOSlv.lib").is_file():
        return [("ngspice check: the kit's models are missing", False)]
    original = (CASES / "fingers.spice").read_text()
    merged, _, _ = merge_fingers.merge(original)
    deck = "\n".join([
        "merged against original fingers",
        f".lib {kit}/models/cornerMOSlv.lib mos_tt",
        f".lib {kit}/models/cornerRES.lib res_typ",
        f".lib {kit}/models/cornerCAP.lib cap_typ",
        original.replace(".subckt pair", ".subckt original"),
        merged.replace(".subckt pair", ".subckt merged"),
        "vdd vdd 0 1.2", "vin in 0 0.6", "vbias bias 0 0.5",
        "vout_original out_original 0 0.5", "vout_merged out_merged 0 0.5",
        "xoriginal in out_original bias vdd 0 original",
        "xmerged in out_merged bias vdd 0 merged",
        ".control", "set num_threads=1", "op", "print i(vout_original) i(vout_merged)", ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck)
        # the PSP model is compiled, and must be loaded before the netlist is read
        (Path(folder) / ".spiceinit").write_text(
            "".join(f"osdi {kit}/osdi/{name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")))
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    currents = {}
    for name in ("original", "merged"):
        match = re.search(rf"i\(vout_{name}\)\s*=\s*(\S+)", result.stdout)
        if match:
            currents[name] = float(match.group(1))
    if len(currents) != 2 or currents["original"] == 0:
        return [("ngspice check ran", False)]
    error = abs(currents["merged"] / currents["original"] - 1)
    print(f"drain current {currents['original']:.6e} A fingers, {currents['merged']:.6e} A merged")
    return [("ngspice: merged current equals the fingers' within 1e-6", error < 1e-6)]


def main():
    checks = merge_checks() + refusal_checks() + ngspice_check()
    failures = 0
    for name, ok in checks:
        print(f"{'pass' if ok else 'FAIL'}: {name}")
        failures += not ok
    print(f"{len(checks) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
