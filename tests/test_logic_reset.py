# ------------------------------------------------------------------------------------------------
# test_logic_reset.py
# Reset state of the co-simulated logic in Icarus
# ------------------------------------------------------------------------------------------------
import pytest

from tests.icarus import SimulationFailure, simulate


def states(folder):
    lines = simulate("reset_tb.sv", "reset_tb", folder)
    found = {}
    for line in lines:
        fields = line.split()
        if len(fields) == 3 and fields[0] == "state":
            found[fields[1]] = fields[2]
    if set(found) != {"reset_no_clock", "reset_clocked", "released"}:
        raise SimulationFailure(f"missing states in {lines}")
    return found


def unknown_bits(bits):
    """dout indices of x or z bits in a %b string, which prints dout[179] first."""
    if len(bits) != 180:
        raise SimulationFailure(f"{len(bits)} bits printed")
    return sorted(179 - index for index, bit in enumerate(bits) if bit not in "01")


def test_no_unknown_output_after_reset(tmp_path):
    for name, bits in states(tmp_path).items():
        assert not unknown_bits(bits), f"{name}: dout bits {unknown_bits(bits)} unknown"


def test_reset_values(tmp_path):
    bits = states(tmp_path)["released"][::-1]          # bits[k] is dout[k]
    value = lambda low, high: int(bits[low:high + 1][::-1], 2)
    assert value(0, 127) == (1 << 64) - 1               # fine code 64
    assert value(128, 132) == 16                        # band
    assert value(139, 139) == 1                         # restart held
    assert value(156, 162) == 64
    assert value(163, 163) == 0                         # not tracking


def test_unknown_bits_are_located():
    assert unknown_bits("x" + "0" * 178 + "z") == [0, 179]
    assert unknown_bits("01" * 90) == []
    with pytest.raises(SimulationFailure):
        unknown_bits("0" * 179)
