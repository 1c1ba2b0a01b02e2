import numpy as np
import pytest

from weytone.measure import MeasureError
from weytone.stress import (
    flatten, hbts, read_ascii_raw, read_subcircuits, varactors, worst_oxide, worst_vcb,
    worst_vce)

BLOCK = """\
.subckt blk vcc gnd in out
XQ1 out in mid gnd npn13G2 Nx=4
XQ2 vcc out
+ top gnd npn13G2 Nx=2
XMV in g in gnd sg13_lv_nmos w=2u l=0.5u ng=2 m=70 rfmode=1
XMS d g gnd gnd sg13_hv_nmos w=20u l=0.45u ng=4
.ends
"""

TOP = """\
.subckt chip vcc gnd a y
xb vcc gnd a n1 blk
xc vcc gnd n1 y blk
.ends chip
"""


@pytest.fixture
def devices(tmp_path):
    (tmp_path / "blk.spice").write_text(BLOCK)
    (tmp_path / "top.spice").write_text(TOP)
    subcircuits = read_subcircuits(tmp_path / "blk.spice", tmp_path / "top.spice")
    return flatten(subcircuits, "chip", "x1", ["vcc", "0", "a", "y"])


def test_flat_names_follow_ngspice(devices):
    found = {path: nets for path, *nets in hbts(devices)}
    assert found["x1.xb.xq1"] == ["x1.n1", "a", "x1.xb.mid"]
    assert found["x1.xc.xq2"] == ["vcc", "y", "x1.xc.top"]
    assert len(found) == 4


def test_varactors_are_thin_oxide_with_joined_channel(devices):
    assert varactors(devices) == [("x1.xb.xmv", "x1.xb.g", "a"), ("x1.xc.xmv", "x1.xc.g", "x1.n1")]


def test_worst_vce_in_both_orders(devices):
    low = {"x1.n1": 1.0, "a": 0.8, "x1.xb.mid": 0.1, "vcc": 3.3, "y": 2.0, "x1.xc.top": 1.9,
           "x1.xc.mid": 0.9, "x1.xb.top": 0.4}
    value, device = worst_vce(devices, low)
    assert (round(value, 6), device) == (2.9, "x1.xb.xq2")
    high = dict(low, **{"x1.xb.top": 3.0, "x1.xc.top": 0.2})
    value, device = worst_vce(devices, high)
    assert (round(value, 6), device) == (3.1, "x1.xc.xq2")


def test_worst_vcb_and_oxide_over_a_record(devices):
    t = np.linspace(0, 1e-9, 11)
    dip = np.where(np.arange(11) == 6, 0.5, 1.0)
    record = {"time": t, "x1.n1": dip, "a": np.full(11, 0.8),
              "vcc": np.full(11, 3.3), "y": np.full(11, 2.0), "x1.xb.g": np.full(11, 2.5),
              "x1.xc.g": np.full(11, -0.3)}
    value, device = worst_vcb(devices, record)
    assert device == "x1.xb.xq2" and value == pytest.approx(3.3 - 0.5, abs=1e-3)
    value, device = worst_oxide(devices, record)
    assert device == "x1.xb.xmv" and value == pytest.approx(1.7)
    record["x1.xc.g"] = np.full(11, -2.0)
    value, device = worst_oxide(devices, record)
    assert device == "x1.xc.xmv" and value == pytest.approx(3.0)


def test_missing_net_fails(devices):
    with pytest.raises(MeasureError):
        worst_vce(devices, {"vcc": 3.3})


def test_wrong_port_count_fails(tmp_path):
    (tmp_path / "blk.spice").write_text(BLOCK)
    with pytest.raises(MeasureError):
        flatten(read_subcircuits(tmp_path / "blk.spice"), "blk", "x1", ["vcc", "0"])


RAW = """\
Title: test
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(vcc)\tvoltage
\t1\tv(x1.xb.mid)\tvoltage
\t2\ti(vcc)\tcurrent
Values:
 0\t3.300000e+00
\t1.000000e-01
\t-2.000000e-02
"""


def test_operating_point_raw_file(tmp_path):
    path = tmp_path / "op"
    path.write_text(RAW)
    assert read_ascii_raw(path) == {"vcc": 3.3, "x1.xb.mid": 0.1}


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "op"
    path.write_text(RAW.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(MeasureError):
        read_ascii_raw(path)


@pytest.mark.parametrize("garbled", ["1.0e-0x", "1.0_00e-01", "1.000000e-0_1"])
def test_garbled_raw_file_fails(tmp_path, garbled):
    path = tmp_path / "op"
    path.write_text(RAW.replace("1.000000e-01", garbled))
    with pytest.raises(MeasureError, match="garbled"):
        read_ascii_raw(path)
