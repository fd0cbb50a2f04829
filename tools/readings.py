"""Numbers and corners as the project's scripts read them."""

import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "semper_gain.limits.toml"
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text, where, error=ValueError):
    """TEXT as a finite float, or ERROR naming WHERE."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise error(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: '{text}' is not finite")
    return value


def spice_number(text, where="value", error=ValueError):
    """A SPICE value with its scale suffix (2u, 0.5meg, 1e-9) as a finite float."""
    lowered = text.strip().lower()
    scale = 1.0
    for suffix in sorted(SPICE_SCALE, key=len, reverse=True):
        if lowered.endswith(suffix) and lowered[:-len(suffix)][-1:].isdigit():
            lowered, scale = lowered[:-len(suffix)], SPICE_SCALE[suffix]
            break
    try:
        value = float(lowered) * scale
    except ValueError:
        raise error(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: '{text}' is not finite")
    return value


def corners(limits=LIMITS):
    """The corner names of the whole circuit's locked limits, in their order."""
    with open(limits, "rb") as handle:
        names = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not names:
        raise ValueError(f"{limits} names no corner")
    return tuple(names)
