# ------------------------------------------------------------------------------------------------
# test_circuit_junctions.py
# Junction geometry on every transistor of every circuit
# ------------------------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
BLOCKS   = ["dco", "divider", "out_buffer", "ref_buffer", "tdc"]
NETLISTS = sorted(path.stem for path in CIRCUITS.glob("*.sp"))

# The generated top level has two logic-input devices of its own. Strict, so that the mark
# must go once its generator writes their geometry.

AREA_PER_FIN      = 5.0e-16
PERIMETER_PER_FIN = 5.0e-8
JUNCTIONS         = {"asej": AREA_PER_FIN, "adej": AREA_PER_FIN,
                     "psej": PERIMETER_PER_FIN, "pdej": PERIMETER_PER_FIN}
SUFFIXES          = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
                     "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER            = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?$", re.I)


class LintError(ValueError):
    """A device line whose size cannot be read."""


# ------------------------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def value(text, parameters):
    """A number, or a brace expression of the subcircuit's parameters."""
    if text.startswith("{") and text.endswith("}"):
        try:
            return float(eval(text[1:-1], {"__builtins__": {}}, dict(parameters)))
        except Exception as garbled:
            raise LintError(f"expression {text}: {garbled}") from None
    found = NUMBER.match(text)
    if not found:
        raise LintError(f"not a number: {text}")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def transistors(text):
    """(device line, parameter sets to evaluate it under) for every transistor."""
    defaults = {}
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            defaults = dict(token.split("=", 1) for token in tokens if "=" in token)
            defaults = {name: value(number, {}) for name, number in defaults.items()}
        elif keyword == ".ends":
            defaults = {}
        elif keyword[0] in "nm":
            # each parameter alone at 3 shows an expression that ignores it
            sets = [defaults] + [{**defaults, name: 3.0} for name in defaults]
            yield line, sets


def junction_errors(text):
    """Every transistor whose junction geometry is missing or not nfin times the per-fin figure."""
    errors = []
    for line, sets in transistors(text):
        fields = dict(token.split("=", 1) for token in line.split() if "=" in token)
        fields = {name.lower(): number for name, number in fields.items()}
        if "nfin" not in fields:
            errors.append(f"no nfin: {line}")
            continue
        for name, per_fin in JUNCTIONS.items():
            if name not in fields:
                errors.append(f"no {name}: {line}")
                continue
            for parameters in sets:
                fins = value(fields["nfin"], parameters)
                given = value(fields[name], parameters)
                if not math.isclose(given, fins * per_fin, rel_tol=1e-6):
                    errors.append(f"{name}={fields[name]} against nfin={fields['nfin']}: {line}")
                    break
    return errors


# ------------------------------------------------------------------------------------------------
# Circuits
# ------------------------------------------------------------------------------------------------

def test_every_block_is_linted():
    assert set(BLOCKS) <= set(NETLISTS)


@pytest.mark.parametrize("netlist", NETLISTS)
def test_junction_geometry(netlist):
    text = (CIRCUITS / f"{netlist}.sp").read_text()
    assert list(transistors(text)), f"{netlist}: no transistor found"
    assert junction_errors(text) == []


# ------------------------------------------------------------------------------------------------
# The lint itself
# ------------------------------------------------------------------------------------------------

GOOD = """.subckt cell a b vss w=1
nn1 a b vss vss nmos_lvt l=20n nfin=4 asej=2.0e-15 adej=2.0e-15 psej=2.0e-07 pdej=2.0e-07 $ note
nn2 a b vss vss nmos_lvt l=20n nfin={2*w} asej={2*w*5.0e-16} adej={2*w*5.0e-16}
+ psej={2*w*5.0e-8} pdej={2*w*5.0e-8}
cw a vss 0.15f
.ends cell
"""


def test_lint_passes_a_known_good_cell():
    assert junction_errors(GOOD) == []
    assert len(list(transistors(GOOD))) == 2


@pytest.mark.parametrize("old, new", [
    ("asej=2.0e-15 adej", "asej=4.0e-15 adej"),                     # twice the area
    ("psej=2.0e-07 pdej=2.0e-07 $", "psej=2.0e-07 $"),                # pdej missing
    ("psej=2.0e-07 pdej=2.0e-07 $", "psej=5.0e-08 pdej=5.0e-08 $"),   # per fin, not per device
    ("adej={2*w*5.0e-16}", "adej={2*5.0e-16}"),                       # ignores w
])
def test_lint_catches_wrong_geometry(old, new):
    assert junction_errors(GOOD.replace(old, new)) != []


def test_lint_garbled_value_raises():
    with pytest.raises(LintError):
        junction_errors(GOOD.replace("asej=2.0e-15", "asej=two"))
