# ------------------------------------------------------------------------------------------------
# test_junctions.py
# Junction geometry on every transistor of the TDC decks
# ------------------------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from measure import system

ROOT = Path(__file__).resolve().parents[1]
DEVICE = re.compile(r"^n\S*\s+(?:\S+\s+){4}[np]mos_lvt\b", re.I)
AREA_PER_FIN = 5.0e-16
PERIMETER_PER_FIN = 5.0e-8


def device_lines(text):
    return [line.split("$")[0] for line in text.splitlines() if DEVICE.match(line.strip())]


def geometry_errors(lines):
    """Device lines whose junction geometry is missing or not the per-fin convention."""
    wrong = []
    for line in lines:
        values = dict(re.findall(r"(\w+)=(\S+)", line.lower()))
        try:
            fins = int(values["nfin"])
            expected = {"asej": fins * AREA_PER_FIN, "adej": fins * AREA_PER_FIN,
                        "psej": fins * PERIMETER_PER_FIN, "pdej": fins * PERIMETER_PER_FIN}
            if any(abs(float(values[key]) - value) > 1e-3 * value
                   for key, value in expected.items()):
                wrong.append(line)
        except (KeyError, ValueError):
            wrong.append(line)
    return wrong


@pytest.mark.parametrize("name", ["tdc.sp", "ref_buffer.sp"])
def test_circuit_devices_carry_junctions(name):
    lines = device_lines((ROOT / "circuits" / name).read_text())
    assert lines
    assert geometry_errors(lines) == []


def test_bench_devices_carry_junctions():
    deck = system.system_deck("header.sp", "netlist.sp", 0.7, 3, 60, 1e-9, ["ph0"],
                              stand_ins=True)
    lines = device_lines(deck)
    assert len(lines) == 6
    assert geometry_errors(lines) == []


def test_geometry_check_catches_a_missing_or_doubled_value():
    good = "nx d g s b nmos_lvt l=20n nfin=4 asej=2e-15 adej=2e-15 psej=2e-7 pdej=2e-7"
    assert geometry_errors([good]) == []
    assert geometry_errors([good.replace(" pdej=2e-7", "")]) == [good.replace(" pdej=2e-7", "")]
    doubled = good.replace("adej=2e-15", "adej=4e-15")
    assert geometry_errors([doubled]) == [doubled]
    per_fin = good.replace("psej=2e-7", "psej=5e-8")
    assert geometry_errors([per_fin]) == [per_fin]
