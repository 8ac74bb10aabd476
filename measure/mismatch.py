# ------------------------------------------------------------------------------------------------
# mismatch.py
# Per-instance threshold offsets on a netlist
# ------------------------------------------------------------------------------------------------
import re

import numpy as np

from measure import spice

SIGMA_V = 0.015


class MeasurementError(spice.SimulationError):
    """A netlist that cannot take per-instance offsets."""


# ------------------------------------------------------------------------------------------------
# Mismatch netlist
# ------------------------------------------------------------------------------------------------

def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError("netlist opens with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def cell_position(tokens):
    """Index of the subcircuit name on an x instance line, ahead of its parameters."""
    for index, token in enumerate(tokens[1:], start=1):
        if "=" in token:
            return index - 1
    return len(tokens) - 1


def instance_cell(line):
    """Subcircuit named on an x instance line."""
    tokens = line.split()
    return tokens[cell_position(tokens)].lower()


def read_subcircuits(lines):
    """Subcircuit definitions by name, and the lines outside them."""
    cells, outside, current = {}, [], None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise MeasurementError(f"nested subcircuit at '{line}'")
            current = line.split()[1].lower()
            cells[current] = {"header": line, "body": []}
        elif word == ".ends":
            if current is None:
                raise MeasurementError("'.ends' without '.subckt'")
            current = None
        elif current is None:
            outside.append(line)
        else:
            cells[current]["body"].append(line)
    if current is not None:
        raise MeasurementError(f"subcircuit {current} has no '.ends'")
    return cells, outside


def mismatch_netlist(text, seed, sigma=SIGMA_V, tops=None):
    """Netlist with its own delvtrand on every transistor instance, and the values drawn.

    A value on a device line inside a subcircuit would repeat in every instance of it, so each
    instance below a top cell gets its own copy of the subcircuit. Top cells keep their names.
    Values follow the order of the device lines in the netlist written, one normal draw each.
    Without tops, every cell that no other cell instantiates is a top, in file order.
    """
    cells, outside = read_subcircuits(logical_lines(text))
    used = {instance_cell(line) for cell in cells.values() for line in cell["body"]
            if line[0] in "xX"}
    if tops is None:
        tops = [name for name in cells if name not in used]
    tops = [name.lower() for name in tops]
    for name in tops:
        if name not in cells:
            raise MeasurementError(f"top cell {name} is not in the netlist")
    # cells outside the tops' trees stay as written, with what they instantiate
    def closure(roots):
        found, stack = set(), list(roots)
        while stack:
            name = stack.pop()
            if name not in found:
                found.add(name)
                stack += [instance_cell(line) for line in cells[name]["body"]
                          if line[0] in "xX" and instance_cell(line) in cells]
        return found

    below = closure(tops)
    kept = closure(name for name in cells if name not in below)
    untouched = [name for name in cells if name in kept and name not in tops]

    copies = []

    def expand(name, copy_name):
        header = cells[name]["header"].split()
        header[1] = copy_name
        slot = len(copies)
        copies.append({"header": " ".join(header), "body": []})
        body = copies[slot]["body"]
        for line in cells[name]["body"]:
            first = line[0].lower()
            if first == "n":
                if re.search(r"\bdelvtrand\s*=", line, re.I):
                    raise MeasurementError(f"instance already carries delvtrand: '{line}'")
                body.append(line)
            elif first == "x" and instance_cell(line) in cells:
                tokens = line.split()
                child = tokens[cell_position(tokens)].lower()
                tokens[cell_position(tokens)] = f"{child}_mm{len(copies)}"
                body.append(" ".join(tokens))
                expand(child, tokens[cell_position(tokens)])
            else:
                body.append(line)

    for top in tops:
        expand(top, top)
    devices = [(slot, row) for slot, copy in enumerate(copies)
               for row, line in enumerate(copy["body"]) if line[0].lower() == "n"]
    if not devices:
        raise MeasurementError("no transistor instance in the netlist")

    values = np.random.default_rng(seed).normal(0.0, sigma, len(devices))
    for (slot, row), value in zip(devices, values):
        copies[slot]["body"][row] += f" delvtrand={value:.6e}"

    lines = list(outside)
    for name in untouched:
        lines += [cells[name]["header"], *cells[name]["body"], ".ends", ""]
    for copy in copies:
        lines += [copy["header"], *copy["body"], ".ends", ""]
    return "\n".join(lines) + "\n", values
