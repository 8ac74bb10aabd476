# ------------------------------------------------------------------------------------------------
# test_settling_blocks.py
# Fitted stand-in netlist writer
# ------------------------------------------------------------------------------------------------
import re

import pytest

from measure import settling
from measure.settling import gen_blocks

FIT = {"vdd": 0.7, "band": 9, "period_ps": (227.0, 0.177, -1.4e-5), "eighth": 30.075e-12,
       "sampler_delay": 17.2e-12, "sample_output": 38.0e-12, "count_delay": 41.3e-12,
       "copy_delay": 34.3e-12, "tap0_delay": 1.4e-12, "tap4_delay": 1.3e-12,
       "divider_delay": 24.04e-12, "buffer_delay": 19.0e-12, "dither_delay": 52.0e-12}


def subcircuit(text, name):
    found = re.search(rf"^\.subckt {name}\b.*?^\.ends {name}$", text, re.M | re.S)
    assert found, f"no subcircuit {name}"
    return re.sub(r"\n\+", " ", found.group(0))


def delay_of(text, model):
    found = re.search(rf"^\.model {model} d_\w+ \(rise_delay=(\S+) fall_delay=(\S+)\)", text, re.M)
    assert found, f"no model {model}"
    assert found.group(1) == found.group(2)
    return float(found.group(1))


def test_period_polynomial_in_the_control_source():
    dco = subcircuit(gen_blocks.fitted_netlist(FIT), "dco")
    control = re.search(r"bcontrol control vss v='1000 / \((\S+) \+ v\(position\)\*\((\S+) \+ "
                        r"v\(position\)\*(\S+)\)\)'", dco)
    assert control
    assert [float(value) for value in control.groups()] == list(FIT["period_ps"])


def test_position_counts_128_units_and_the_band_offset():
    dco = subcircuit(gen_blocks.fitted_netlist(FIT), "dco")
    position = dco[dco.index("bposition"):dco.index("bcontrol")]
    assert len(re.findall(r"v\(f\d+\)", position)) == 128
    assert "v(f127)" in position and "v(f128)" not in position
    assert ")/0.7 + 85*((" in position and "- 9)" in position
    assert "-85), 213)" in position


def test_phases_one_eighth_apart_and_samplers_at_the_decision():
    text = gen_blocks.fitted_netlist(FIT)
    for k in range(4):
        expected = gen_blocks.FITTED_STEP + k * FIT["eighth"]
        assert delay_of(text, f"fit_phase{k}") == pytest.approx(expected)
        assert delay_of(text, f"fit_phase{k + 4}") == pytest.approx(expected)
    decision = FIT["sampler_delay"] + gen_blocks.FITTED_EDGE / 2
    assert delay_of(text, "fit_decision") == pytest.approx(decision)


def test_every_measured_delay_reaches_its_stand_in():
    text = gen_blocks.fitted_netlist(FIT)
    step = gen_blocks.FITTED_STEP
    assert delay_of(text, "fit_tap0") == pytest.approx(step + FIT["tap0_delay"])
    assert delay_of(text, "fit_tap4") == pytest.approx(step + FIT["tap4_delay"])
    assert delay_of(text, "fit_buffer") == pytest.approx(FIT["buffer_delay"])
    assert delay_of(text, "fit_dither") == pytest.approx(FIT["dither_delay"] - step)
    for model, name in (("fit_sample", "sample_output"), ("fit_copy", "copy_delay")):
        found = re.search(rf"^\.model {model} d_dff \(clk_delay=(\S+) ", text, re.M)
        assert float(found.group(1)) == pytest.approx(FIT[name] - step)
    found = re.search(r"^\.model fit_count d_dff \(clk_delay=(\S+) ", text, re.M)
    assert float(found.group(1)) == pytest.approx(FIT["count_delay"] - 3 * step)
    tdc = subcircuit(text, "tdc")
    assert "acopy0 g0 ph4 NULL NULL h0 NULL fit_copy" in tdc


def test_divider_output_carries_the_fitted_delay():
    text = gen_blocks.fitted_netlist(FIT)
    launch = FIT["divider_delay"] - 3 * gen_blocks.FITTED_STEP - gen_blocks.FITTED_EDGE / 2
    assert delay_of(text, "fit_launch") == pytest.approx(launch)
    divider = subcircuit(text, "divider")
    assert "afirst boundary fit_clk4" in divider and "d_clk4" not in divider


def test_every_block_and_the_dither_delay_are_written():
    text = gen_blocks.fitted_netlist(FIT)
    for name in ("dco", "tdc", "divider", "ref_buffer", "out_buffer"):
        subcircuit(text, name)
    assert re.search(r"^\.subckt dither_delay in out d0 d1 d2 t0 t1 t2 t3 vdd vss$", text, re.M)
    assert re.search(r"^\.global fit_clk0 fit_clk4 fit_ref_delayed fit_ref_clk fit_div_clk$",
                     text, re.M)


def test_default_stand_in_divides_by_128_units():
    text = gen_blocks.netlist()
    assert "/(128*vdd))'" in text and "127*vdd" not in text


@pytest.mark.parametrize("change", [
    {"band": 40}, {"band": 9.5}, {"eighth": float("nan")}, {"sampler_delay": -1e-12},
    {"period_ps": (227.0, 0.177)}, {"period_ps": (227.0, -0.177, 0.0)},
    {"divider_delay": "fast"}, {"count_delay": 1e-12}, {"tap4_delay": -0.6e-12},
    {"dither_delay": 0.5e-12}, {"buffer_delay": 0.0}, {"copy_delay": float("inf")},
])
def test_garbled_fit_refused(change):
    with pytest.raises(ValueError):
        gen_blocks.fitted_netlist(dict(FIT, **change))


def test_missing_fit_value_refused():
    fit = dict(FIT)
    del fit["divider_delay"]
    with pytest.raises(ValueError):
        gen_blocks.fitted_netlist(fit)


def test_stand_in_runs_at_the_fitted_frequency(tmp_path):
    blocks = tmp_path / "blocks.sp"
    blocks.write_text(gen_blocks.fitted_netlist(FIT))
    codes = (0, 100)
    measured = settling.stand_in_frequencies(settling.spice_folder(tmp_path / "run"), blocks,
                                             FIT["vdd"], FIT["band"], codes, 4.2e9)
    for code, hertz in zip(codes, measured):
        expected = 1e12 / gen_blocks.period_ps(FIT["period_ps"], code)
        assert hertz == pytest.approx(expected, rel=2e-5)
