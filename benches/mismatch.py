"""Threshold mismatch for transistor netlists: a BSIM-CMG delvtrand drawn for every device."""

import re

import numpy as np

# sigma(Vth) of a one-fin device, scaled by 1/sqrt(nfin)
SIGMA_ONE_FIN = 0.025
DEVICE = re.compile(r"(?m)^(N\S+ .*?\bnfin=(\d+))")


def with_mismatch(text, generator, sigma_one_fin=SIGMA_ONE_FIN):
    """The netlist with a delvtrand drawn for every device, in the order the devices appear."""
    def draw(match):
        sigma = sigma_one_fin / np.sqrt(int(match.group(2)))
        return f"{match.group(1)} delvtrand={generator.normal(0, sigma):.5f}"
    text, count = DEVICE.subn(draw, text)
    if not count:
        raise ValueError("no device found to draw a threshold for")
    return text


def separate_copies(text, cell):
    """The netlist with one copy of subcircuit cell for each instance of it, so each draws its own mismatch."""
    match = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends(?: {cell})?[ \t]*(?:\n|\Z)", text)
    if not match:
        raise ValueError(f"no {cell} in the netlist")
    body = match.group(0)
    names = re.findall(rf"(?m)^(x\w+) .* {cell}$", text)
    if not names:
        raise ValueError(f"no instance of {cell} in the netlist")
    copies = "".join(body.replace(cell, f"{cell}_{name}") for name in names)
    text = text.replace(body, copies)
    for name in names:
        text = re.sub(rf"(?m)^({name} .*) {cell}$", rf"\1 {cell}_{name}", text)
    return text


def own_copies(text, instances):
    """Cells and top-level instance lines with one copy of every subcircuit for each place it is used.

    Each instance, at any depth, gets its own renamed copy of its subcircuit, so that with_mismatch draws
    every device of every instance on its own. Continuation lines are joined first.
    """
    text = re.sub(r"\n\+", " ", text)
    bodies = {match.group(1): match.group(0)
              for match in re.finditer(r"(?ms)^\.subckt (\S+) .*?^\.ends\b[^\n]*\n", text)}
    copies = []

    def copy(cell, path):
        name = f"{cell}_{path}"
        lines = bodies[cell].splitlines()
        lines[0] = lines[0].replace(f".subckt {cell} ", f".subckt {name} ", 1)
        lines[-1] = f".ends {name}"
        for index, line in enumerate(lines[1:-1], 1):
            words = line.split()
            if words and words[0].lower().startswith("x") and words[-1] in bodies:
                lines[index] = " ".join(words[:-1] + [copy(words[-1], f"{path}_{words[0]}")])
        copies.append("\n".join(lines) + "\n")
        return name

    top = []
    for line in instances:
        words = line.split()
        if not words or words[-1] not in bodies:
            raise ValueError(f"no subcircuit for the instance {line!r}")
        top.append(" ".join(words[:-1] + [copy(words[-1], words[0])]))
    return "".join(copies), top
