# ------------------------------------------------------------------------------------------------
# test_logic_cancellation.py
# Modulator error cancellation in the loop logic
# ------------------------------------------------------------------------------------------------
from tests.icarus import loop_edges

FRACTION = 6291456        # 0.375, so ratios of 10 and 11 mix and D moves every cycle
STRETCH = 6               # edge of the aligned run whose modulus gets y + 1


def test_error_holds_still_while_d_moves(tmp_path):
    tracked = loop_edges(tmp_path, f"fraction={FRACTION}")
    errors = {row[2] for row in tracked}
    words = {row[3] for row in tracked}
    assert len(tracked) > 40
    assert len(errors) == 1, errors
    assert max(words) - min(words) >= 8 * 16       # q cancelled at least a whole period
    assert abs(errors.pop()) <= 9 * 16             # first tracked edge within a period


def test_stretched_ratio_leaves_error_unchanged(tmp_path):
    plain = loop_edges(tmp_path / "plain", f"fraction={FRACTION}")
    stretched = loop_edges(tmp_path / "stretched", f"fraction={FRACTION}", f"stretch={STRETCH}")
    assert [row[0] for row in plain] == [row[0] for row in stretched]

    moved = [index for index, (a, b) in enumerate(zip(plain, stretched)) if a[3] != b[3]]
    assert moved, "the stretched ratio never reached D"
    first = moved[0]
    assert all(b[3] - a[3] in (128, 128 - 1024) for a, b in zip(plain[first:], stretched[first:]))
    assert [row[2] for row in plain] == [row[2] for row in stretched]
