# ------------------------------------------------------------------------------------------------
# test_cosim_smoke.py
# Co-simulation library loads and keeps pin order
# ------------------------------------------------------------------------------------------------
import subprocess

from measure import spice
from tests.icarus import ROOT

HIGH = 0.7

# Band 31 from reset, band 21 after the first write, fine code 3 after the second, read back on
# reg_rdata. The dither trim sits at 8 from reset.
EXPECTED = {
    "band_before":   1, "band0_before":  1,
    "band0_after":   1, "band1_after":   0, "band2_after":  1,
    "rdata0_band":   1, "rdata1_band":   0, "rdata2_band":  1,
    "code0_after":   1, "code1_after":   1, "code2_after":  0,
    "fine2_after":   1, "fine3_after":   0,
    "fine63_before": 1, "fine63_after":  0,
    "rdata1_fine":   1, "rdata2_fine":   0,
    "restart_out":   1,
    "trim0_out":     0, "trim3_out":     1,
}


def test_pins_move_in_index_order():
    subprocess.run(["make", "-f", "mk/logic.mk", "logic"], cwd=ROOT, check=True,
                   capture_output=True)
    deck = (ROOT / "tests" / "cases" / "cosim_smoke.sp").read_text()
    text = spice.run(deck, ROOT / "build" / "logic" / "smoke", name="cosim_smoke",
                     stop_time=20e-9)
    values = spice.measures(text, list(EXPECTED))
    levels = {name: round(value / HIGH) for name, value in values.items()}
    assert levels == EXPECTED
