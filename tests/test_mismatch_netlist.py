# ------------------------------------------------------------------------------------------------
# test_mismatch_netlist.py
# Threshold mismatch rewrite of a netlist
# ------------------------------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from measure import mismatch as spacing, spice

NETLIST = """\
* a small hierarchy
.subckt cell_inv a y vdd vss w=1
npi y a vdd vdd pmos_lvt l=20n nfin={w}   $ pull-up
nni y a vss vss nmos_lvt l=20n nfin={w}
cy_w y vss {0.15f*cscale*wscale}
.ends cell_inv

.subckt cell_buf a y vdd vss
xone a mid vdd vss cell_inv w=2
xtwo mid y vdd vss cell_inv
nkeep mid y vss vss nmos_lvt l=40n nfin=1
cmid_w mid vss {0.15f*cscale*wscale}
.ends cell_buf

.subckt cell_top in
+ out vdd vss
xbuf in mid vdd vss cell_buf
xinv mid out vdd vss cell_inv
rwire mid tap 10
ntie tap in vss vss nmos_lvt l=20n nfin=2
.ends cell_top
"""

DEVICES = 8     # top 1, buffer 1 + 2 * 2, inverter 2


def device_lines(text):
    return [line for line in text.splitlines() if line[:1].lower() == "n"]


def test_every_instance_gets_one_value():
    text, values = spacing.mismatch_netlist(NETLIST, seed=3)
    lines = device_lines(text)
    assert len(values) == DEVICES
    assert len(lines) == DEVICES
    assert all(len(re.findall(r"delvtrand=", line)) == 1 for line in lines)
    assert "delvtrand" not in "".join(line for line in text.splitlines() if line[:1] in "rcx")


def test_values_written_in_draw_order():
    text, values = spacing.mismatch_netlist(NETLIST, seed=3)
    written = [float(re.search(r"delvtrand=(\S+)", line).group(1)) for line in device_lines(text)]
    assert written == pytest.approx(list(values), rel=1e-6)
    assert list(values) == pytest.approx(np.random.default_rng(3).normal(0, 0.015, DEVICES))


def test_each_instance_has_its_own_copy():
    text, _values = spacing.mismatch_netlist(NETLIST, seed=3)
    headers = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert headers.count("cell_top") == 1
    assert len(headers) == len(set(headers)) == 5     # top, buffer, three inverters
    assert "w=2" in text
    assert re.search(r"^\.subckt cell_top in out vdd vss$", text, re.M)


def test_same_seed_same_values():
    first = spacing.mismatch_netlist(NETLIST, seed=5)
    second = spacing.mismatch_netlist(NETLIST, seed=5)
    other = spacing.mismatch_netlist(NETLIST, seed=6)
    assert first[0] == second[0]
    assert np.array_equal(first[1], second[1])
    assert not np.array_equal(first[1], other[1])


def test_sigma_is_fifteen_millivolts():
    many = "\n".join(f"n{k} d g s b nmos_lvt l=20n nfin=1" for k in range(2000))
    _text, values = spacing.mismatch_netlist(f".subckt wide d g s b\n{many}\n.ends\n", seed=1)
    assert np.std(values) == pytest.approx(0.015, rel=0.05)
    assert abs(np.mean(values)) < 0.002


def test_netlist_without_instance_raises():
    with pytest.raises(spacing.MeasurementError):
        spacing.mismatch_netlist(".subckt empty a b\nra a b 1k\n.ends\n", seed=1)
    with pytest.raises(spacing.MeasurementError):
        spacing.mismatch_netlist("", seed=1)


def test_garbled_netlist_raises():
    with pytest.raises(spacing.MeasurementError):
        spacing.mismatch_netlist(".subckt open a\nn1 a a a a nmos_lvt l=20n nfin=1\n", seed=1)
    with pytest.raises(spacing.MeasurementError):
        spacing.mismatch_netlist(NETLIST.replace("nfin=2\n.ends cell_top",
                                                 "nfin=2 delvtrand=0.01\n.ends cell_top"), 1)


# ------------------------------------------------------------------------------------------------
# The model takes the parameter
# ------------------------------------------------------------------------------------------------

HEADER = Path(spice.PDK_ROOT) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"


def test_delvtrand_lowers_threshold(tmp_path):
    assert HEADER.is_file(), f"kit models missing at {HEADER}"
    deck = f"""* delvtrand check
.include {HEADER}
.temp 25
vdrain d 0 0.05
vgate g 0 0.3
vlow glow 0 0.285
nref   d1 g    0 0 nmos_lvt l=20n nfin=2
nshift d2 g    0 0 nmos_lvt l=20n nfin=2 delvtrand=0.015
nmatch d3 glow 0 0 nmos_lvt l=20n nfin=2 delvtrand=0.015
vref   d d1 0
vshift d d2 0
vmatch d d3 0
.control
op
print i(vref) i(vshift) i(vmatch)
echo run_complete
.endc
.end
"""
    text = spice.run(deck, tmp_path, name="delvtrand")
    values = spice.measures(text, ["i(vref)", "i(vshift)", "i(vmatch)"])
    assert values["i(vshift)"] > 1.1 * values["i(vref)"]
    assert values["i(vmatch)"] == pytest.approx(values["i(vref)"], rel=1e-3)


def test_named_tops_leave_other_cells_alone():
    extra = NETLIST + ".subckt cell_spare a y vdd vss\nxinv a y vdd vss cell_inv\n.ends\n"
    text, values = spacing.mismatch_netlist(extra, seed=3, tops=["cell_top"])
    _plain, alone = spacing.mismatch_netlist(NETLIST, seed=3)
    assert np.array_equal(values, alone)
    assert re.search(r"^\.subckt cell_spare a y vdd vss$", text, re.M)
    assert re.search(r"^\.subckt cell_inv a y vdd vss w=1$", text, re.M)
    assert len(re.findall(r"delvtrand=", text)) == DEVICES
    with pytest.raises(spacing.MeasurementError):
        spacing.mismatch_netlist(NETLIST, seed=3, tops=["nokit_cell"])
