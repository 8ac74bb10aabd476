# ------------------------------------------------------------------------------------------------
# test_logic_fastest_band.py
# Cold start into band 0 below its centre frequency
# ------------------------------------------------------------------------------------------------
import numpy as np

from cosim.runner import run_cases
from model.plant import Parameters

REFERENCE_HZ = 400e6
WORD         = 12.0

# Bands 0 to 2 at fine 0 and 128 at ss, from the DCO tuning curves
SS_POINTS = ((0, 0, 5.071e9), (0, 128, 4.386e9),
             (1, 0, 4.754e9), (1, 128, 4.105e9),
             (2, 0, 4.437e9), (2, 128, 3.833e9))


def test_cold_start_reaches_band_zero_above_its_centre(tmp_path):
    params = Parameters.for_corner("ss").with_points(SS_POINTS)
    target = WORD * REFERENCE_HZ
    assert params.frequency(1, 0) < target
    assert params.frequency(0, 64) < target < params.frequency(0, 0)

    case = dict(name="band0", kind="cold_start", word=WORD, start_phase=0.3, seed=1,
                params=params.to_json(), keep_record=True)
    result = run_cases([case], tmp_path)[0]
    assert result["passed"], result["detail"]
    assert abs(result["gain_error_pct"]) <= 10
    record = result["record"]
    assert record["band"][-1] == 0
    fine = record["fine"][-1]
    assert abs(params.frequency(0, int(np.clip(fine, 0, 128))) / target - 1) < 0.005
