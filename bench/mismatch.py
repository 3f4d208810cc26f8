"""Fixed-seed threshold mismatch

ASAP7's model cards carry no mismatch, so a bench draws its own. Every transistor of the chosen cells
gets delvtrand, a threshold offset drawn from a normal law of sigma 15 mV / sqrt(nfin) (the
specification's 15 mV for a one-fin device). Each seed gives the same offsets on every machine: the
devices are taken in the order of the netlist, and numpy's PCG64 generator draws them.
"""
import re

import numpy as np

SIGMA_ONE_FIN_V = 0.015
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
NFIN = re.compile(r"\bnfin\s*=\s*(\d+)\b", re.IGNORECASE)


class MismatchError(ValueError):
    pass


def sigma(nfin):
    return SIGMA_ONE_FIN_V / np.sqrt(nfin)


def apply(text, cells, seed):
    """The netlist with a drawn delvtrand on each transistor of the named cells, and the offsets drawn.

    A transistor is a line that starts with N inside one of the cells. A cell that the netlist lacks, a
    transistor without an integer fin count, one that already has delvtrand, or a continued line fails.
    """
    if seed is None or int(seed) != seed or seed < 0:
        raise MismatchError(f"a mismatch seed must be a whole number, not {seed!r}")
    generator = np.random.Generator(np.random.PCG64(int(seed)))
    wanted = {cell.lower() for cell in cells}
    found = set()
    current = None
    offsets = {}
    out = []
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        match = SUBCKT.match(line)
        if match:
            current = match.group(1).lower()
            found.add(current)
        elif ENDS.match(line):
            current = None
        elif current in wanted and line.lstrip().startswith("+"):
            raise MismatchError(f"line {number} continues a line inside {current}: join it first")
        elif current in wanted and line[:1] in "Nn":
            name = line.split()[0]
            if number < len(lines) and lines[number].lstrip().startswith("+"):
                raise MismatchError(f"line {number + 1} continues {current}.{name}: join it first")
            if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
                raise MismatchError(f"{current}.{name} already has delvtrand")
            fins = NFIN.search(line)
            if not fins:
                raise MismatchError(f"{current}.{name} has no integer nfin")
            offset = float(generator.standard_normal() * sigma(int(fins.group(1))))
            offsets[f"{current}.{name}"] = offset
            comment = line.find(" $")
            body, tail = (line[:comment], line[comment:]) if comment >= 0 else (line, "")
            line = f"{body.rstrip()} delvtrand={offset!r}{tail}"
        out.append(line)
    missing = wanted - found
    if missing:
        raise MismatchError("the netlist has no cell " + ", ".join(sorted(missing)))
    if not offsets:
        raise MismatchError("the named cells hold no transistor")
    return "\n".join(out) + "\n", offsets
