# ------------------------------------------------------------------------------------------------
# test_logic_registers.py
# Register map, gain range and fine code range
# ------------------------------------------------------------------------------------------------
from tests.icarus import SimulationFailure, records, simulate

STATUS_IDLE = 0


def run(folder):
    lines = simulate("registers_tb.sv", "registers_tb", folder)
    reads = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "read":
            if any(c in fields[3] for c in "xXzZ"):
                raise SimulationFailure(f"unknown read-back in '{line}'")
            reads[(fields[1], int(fields[2]))] = int(fields[3])
    fine = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "fine":
            fine[fields[1]] = [int(field) for field in fields[2:]]
    return reads, fine, records(lines, "band")[0][0]


def test_reset_values(tmp_path):
    reads, fine, _ = run(tmp_path)
    assert reads[("reset", 0)] == 0
    assert reads[("reset", 2)] == 0x0A00                # N = 10.0
    assert reads[("reset", 3)] & 0x7 == 0               # not locked, no loss, no failure
    assert reads[("reset", 3)] >> 4 & 0xF == STATUS_IDLE
    assert reads[("reset", 4)] == 31                    # slowest band, no search limit
    assert reads[("reset", 6)] == 0x8320                # dither trim 8, G = 100 in Q9.3
    assert reads[("reset", 7)] == 0
    assert fine["reset"] == [64, 64, 1]


def test_fine_code_reaches_every_unit(tmp_path):
    reads, fine, _ = run(tmp_path)
    assert fine["fine128"] == [128, 128, 1]             # unit 127 is on
    assert reads[("fine128", 5)] == 128
    assert fine["fine200"] == [128, 128, 1]             # a code above 128 is clamped
    assert fine["fine3"] == [3, 3, 1]


def test_written_values_read_back(tmp_path):
    reads, _, band = run(tmp_path)
    assert reads[("written", 0)] == 0x1E9               # enable, relock, long window, dither, manual,
                                                        # feed-forward off
    assert reads[("written", 1)] == 0x1234
    assert reads[("written", 2)] == 0x0B56
    assert reads[("written", 4)] == 0x1419              # search limit 20, band 25
    assert reads[("written", 6)] == 0x5FF8              # dither gain 5, G = 511
    assert band == 25
