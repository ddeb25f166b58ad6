"""SPICE netlist reading"""

import re

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(word):
    """A SPICE number with its scale suffix, such as 10u or 1.5meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {word!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mos_lengths(text, where="netlist"):
    """(instance, L in um) of every kit MOS instance; a MOS line without a readable l= is an error."""
    found = []
    for line in logical_lines(text):
        words = line.split()
        if words[0][0].lower() not in "xm":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if not positional or positional[-1].lower() not in MOS_MODELS:
            continue
        lengths = [word.split("=", 1)[1] for word in words if word.lower().startswith("l=")]
        if len(lengths) != 1:
            raise NetlistError(f"{where}: {words[0]} has {len(lengths)} l= values")
        try:
            found.append((words[0], number(lengths[0]) * 1e6))
        except NetlistError as error:
            raise NetlistError(f"{where}: {words[0]}: {error}") from None
    return found
