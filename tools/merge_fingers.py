#!/usr/bin/env python3
"""Merge the identical parallel fingers of a Magic-extracted netlist into one instance each."""

# Magic writes every finger of a multi-finger MOS as an instance of its own, and ngspice then
# evaluates the model once per finger. Fingers with the same model, sizes, gate and bulk whose
# drain and source sit on the same two nets are exactly one device with m fingers, so we write
# them as one instance with m. The model is symmetric in drain and source, so a finger drawn the
# other way round (its areas and perimeters swapped with it) joins the same group. Capacitors,
# resistors and every other instance are copied as they are.

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readings  # noqa: E402

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(Exception):
    pass


def parse_instance(line, number):
    tokens = line.split()
    positional = [token for token in tokens[1:] if "=" not in token]
    named = [token for token in tokens[1:] if "=" in token]
    if not positional or tokens[1:len(positional) + 1] != positional:
        raise MergeError(f"line {number}: nets and model must come before the parameters: {line}")
    params = {}
    for token in named:
        key, _, value = token.partition("=")
        if not key or not value or key in params:
            raise MergeError(f"line {number}: unreadable parameter '{token}'")
        params[key.lower()] = value
    return tokens[0], positional[:-1], positional[-1], params


def finger_key(nets, model, params):
    drain, gate, source, bulk = nets
    params = dict(params)
    params.pop("m", None)
    if drain > source:
        drain, source = source, drain
        params = {SWAPPED.get(key, key): value for key, value in params.items()}
    return (model, drain, gate, source, bulk, tuple(sorted(params.items())))


def merge(text):
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    groups = {}
    output = []
    fingers = 0
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or stripped.lower().startswith((".subckt", ".ends")):
            output.append(line)
            continue
        kind = stripped[0].upper()
        if kind in "CR":
            if len(stripped.split()) < 4:
                raise MergeError(f"line {number}: too short for a capacitor or resistor: {line}")
            output.append(line)
            continue
        if kind != "X":
            raise MergeError(f"line {number}: not an instance, capacitor or resistor: {line}")
        name, nets, model, params = parse_instance(stripped, number)
        if model not in MOS_MODELS:
            output.append(line)
            continue
        if len(nets) != 4:
            raise MergeError(f"line {number}: a MOS needs four nets, {name} has {len(nets)}")
        fingers += 1
        multiplier = readings.spice_number(params.get("m", "1"), f"line {number}", MergeError)
        key = finger_key(nets, model, params)
        if key in groups:
            groups[key]["m"] += multiplier
            continue
        groups[key] = {"m": multiplier, "index": len(output), "name": name, "nets": nets,
                       "model": model, "params": {k: v for k, v in params.items() if k != "m"}}
        output.append(None)

    for group in groups.values():
        fields = [group["name"], *group["nets"], group["model"]]
        fields += [f"{key}={value}" for key, value in group["params"].items()]
        fields.append(f"m={group['m']:g}")
        output[group["index"]] = " ".join(fields)
    header = (f"* {fingers} MOS fingers merged into {len(groups)} instances by tools/merge_fingers.py, "
              "generated, do not edit")
    return "\n".join([header, *output]) + "\n", fingers, len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    try:
        if not args.netlist.is_file():
            raise MergeError(f"no netlist at {args.netlist}")
        text, fingers, instances = merge(args.netlist.read_text())
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"merge_fingers: {fingers} MOS fingers into {instances} instances, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
