"""Parameters of hand-written SPICE subcircuits."""

from pathlib import Path


class NetlistError(Exception):
    pass


def subckt_defaults(text, name):
    """Default parameters (name=value) on the .subckt line of `name` and its
    continuation lines, as floats."""
    lines = text.splitlines()
    header = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            if header is not None:
                raise NetlistError(f"subcircuit {name} is defined twice")
            header = [line]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                header.append(following[1:])
    if header is None:
        raise NetlistError(f"no subcircuit {name}")
    found = {}
    for field in " ".join(part.split("$")[0] for part in header).split()[2:]:
        if "=" not in field:
            continue
        key, value = field.split("=", 1)
        try:
            found[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"subcircuit {name}: {key} = '{value}' is not a number") from None
    return found


UNITS = ("unit_h1", "unit_trim", "unit_er")


def idac_units(path):
    """The idacs' LSB scales that the lane subcircuit passes to its DACs by default."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    defaults = subckt_defaults(text, "lane")
    missing = [key for key in UNITS if key not in defaults]
    if missing:
        raise NetlistError(f"{path}: the lane has no default for {' '.join(missing)}")
    for key in UNITS:
        if not defaults[key] > 0:
            raise NetlistError(f"{path}: {key} = {defaults[key]:g} must be positive")
    return {key: defaults[key] for key in UNITS}
