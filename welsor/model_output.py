"""Figures and codes that the link model's bench prints."""

import math
import re

CODES = ["ctle", "h2", "h3", "position"] + [f"{dac}_{slicer}" for dac in ("thr", "trim") for slicer in ("e1", "e0", "o1", "o0", "er")]


class ModelOutputError(Exception):
    pass


def figures(text, names):
    """Values of `name = value` lines, each name exactly once; a note in
    parentheses may follow the value."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)} = (\S+)", text, re.MULTILINE)
        if len(matches) != 1:
            raise ModelOutputError(f"the model printed {len(matches)} '{name}' lines")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise ModelOutputError(f"the model printed '{name} = {matches[0]}'") from None
    return found


def codes(text):
    """The final codes of `code_NAME = integer` lines, every code exactly once."""
    values = figures(text, [f"code_{name}" for name in CODES])
    found = {}
    for name in CODES:
        value = values[f"code_{name}"]
        if not math.isfinite(value) or value != int(value):
            raise ModelOutputError(f"code {name} = {value:g} is not a whole number")
        limit = 3 if name == "position" else 15 if name == "ctle" else 31
        low = 0 if name in ("ctle", "position") else -limit
        if not low <= value <= limit:
            raise ModelOutputError(f"code {name} = {value:g} lies outside {low} to {limit}")
        found[name] = int(value)
    return found
