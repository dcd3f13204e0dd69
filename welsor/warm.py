"""Operating points at a hot corner started from a temperature ramp.

ngspice's VBIC starts every junction at a limit taken from the untempered
IS, so at 125 C a fresh operating point needs gmin stepping. A ramp of the
same netlist from a cool start lands on the operating point without it.
The deck proper then holds every circuit node at the ramp's last point
with a nodeset and starts every HBT off, so that its first Newton pass
begins at that point and not at VBIC's junction limit.
"""

import re

import numpy as np

from welsor import rawfile


class WarmStartError(Exception):
    pass


CONTROL = re.compile(r"^\.control\s*$", re.IGNORECASE | re.MULTILINE)
SAVE = re.compile(r"^\.save\b.*\n(?:\+.*\n)*", re.IGNORECASE | re.MULTILINE)
NODE = re.compile(r"^v\(([^()#]+)\)$")
HBT = re.compile(r"^v\((q\.[^()#]+)#[^()]*\)$")


def netlist_part(text):
    """The deck up to its .control line."""
    found = CONTROL.search(text)
    if not found:
        raise WarmStartError("the deck has no .control section")
    return text[:found.start()]


def ramp_deck(text, start, stop, step, raw):
    """The deck's netlist with a dc temperature ramp that writes every
    vector to `raw`. .save lines go, because the nodesets need every node."""
    if not (start < stop and step > 0):
        raise WarmStartError(f"no ramp from {start:g} to {stop:g} C in steps of {step:g}")
    steps = int(np.ceil((stop - start) / step - 1e-9))
    lines = [
        SAVE.sub("", netlist_part(text)).rstrip("\n"),
        ".control",
        "set num_threads=1",
        f"dc temp {start:g} {stop:g} {(stop - start) / steps:.6g}",
        "rusage totiter",
        f"write {raw} all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def start_point(vectors, temperature):
    """Nodeset lines for every circuit node at the ramp's last point, and
    the HBT instances that the ramp holds."""
    sweep = vectors.get("temp-sweep")
    if sweep is None or len(sweep) == 0:
        raise WarmStartError("the ramp holds no temperature sweep")
    if abs(sweep[-1] - temperature) > 1e-6:
        raise WarmStartError(f"the ramp ends at {sweep[-1]:g} C, not at {temperature:g} C")
    nodesets, hbts = [], set()
    for name, values in vectors.items():
        node = NODE.match(name)
        if node:
            value = float(values[-1])
            if not np.isfinite(value):
                raise WarmStartError(f"the ramp ends with {name} = {value}")
            nodesets.append(f".nodeset v({node.group(1)})={value:.9g}")
            continue
        hbt = HBT.match(name)
        if hbt:
            hbts.add(hbt.group(1))
    if not nodesets:
        raise WarmStartError("the ramp holds no node voltage")
    if not hbts:
        raise WarmStartError("the ramp holds no HBT")
    return nodesets, sorted(hbts)


def warm_deck(text, nodesets, hbts):
    """The deck with the ramp's nodesets and every HBT started off."""
    found = CONTROL.search(text)
    if not found:
        raise WarmStartError("the deck has no .control section")
    head = text[:found.start()]
    tail = text[found.end():]
    return head + "\n".join(nodesets + [".control"] + [f"alter @{name}[off]=1" for name in hbts]) + tail


def from_raw(text, raw_path, temperature):
    """The deck warmed from the ramp written to `raw_path`."""
    try:
        vectors = rawfile.read(raw_path)
    except rawfile.RawFileError as error:
        raise WarmStartError(str(error)) from None
    nodesets, hbts = start_point(vectors, temperature)
    return warm_deck(text, nodesets, hbts)
