# ------------------------------------------------------------------------------------------------
# test_cosim_lost_change.py
# Output changes of two near clocks through d_cosim
# ------------------------------------------------------------------------------------------------
import shutil
import subprocess

import numpy as np

from measure import spice, waveform
from tests.icarus import ROOT

CASES     = ROOT / "tests" / "cases"
SHIM_DIR  = ROOT / "build" / "logic" / "shim"
FOLDER    = ROOT / "build" / "logic" / "lost_change"
CYCLES    = 200
GAP_SPAN  = 15e-12
SETTLE    = 100e-12


def patched_spiceinit():
    subprocess.run(["make", "-f", "mk/logic.mk", str(SHIM_DIR / "spiceinit")], cwd=ROOT,
                   check=True, capture_output=True)
    return (SHIM_DIR / "spiceinit").read_text()


def build_and_run(spiceinit, folder=FOLDER):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit)
    shutil.copy(CASES / "two_flop.v", folder)
    with open(folder / "vlnggen.log", "w") as log:
        subprocess.run(["ngspice", "--", "vlnggen", "--no-timing", "two_flop.v"], cwd=folder,
                       stdout=log, stderr=subprocess.STDOUT, check=True, timeout=300)
    assert (folder / "two_flop.so").exists(), f"vlnggen failed, see {folder / 'vlnggen.log'}"

    spice.run((CASES / "two_flop.sp").read_text(), folder, name="two_flop", stop_time=501e-9)
    return waveform.read_vcd((folder / "two_flop.vcd").read_text())


def rises(signal):
    times, values = signal
    return times[1:][(values[:-1] == 0) & (values[1:] == 1)]


def lost_edges(signals):
    """Clock rises whose flop output did not toggle, for each clock."""
    lost = {}
    for clock, output in (("d_clk_a", "d_out_a"), ("d_clk_b", "d_out_b")):
        edges = rises(signals[clock])
        before = waveform.sample(signals[output], edges)
        after = waveform.sample(signals[output], edges + SETTLE)
        expected = (np.arange(edges.size) + 1) % 2
        lost[clock] = int(np.count_nonzero((after != expected) | (before != 1 - expected)))
    return lost


def test_every_rise_toggles_its_output():
    signals = build_and_run(patched_spiceinit())

    # Stimulus sweeps the gap
    edges_a = rises(signals["d_clk_a"])
    edges_b = rises(signals["d_clk_b"])
    assert edges_a.size == edges_b.size == CYCLES
    gaps = edges_b - edges_a
    assert abs(gaps[0] + GAP_SPAN) < 0.2e-12
    assert abs(gaps[-1] - GAP_SPAN) < 0.4e-12

    assert lost_edges(signals) == {"d_clk_a": 0, "d_clk_b": 0}
