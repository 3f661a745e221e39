import csv

import numpy as np
import pytest

from ondaq import mismatch

NETLIST = """\
.subckt pair inp inn outp outn tail vdd vss
N1 outp inp tail vss nmos_lvt l=20n nfin=4 asej='4 * ajfin'
N2 outn inn tail vss nmos_lvt l=40n nfin=1 asej='1 * ajfin'
N3 outp vss vdd vdd pmos_lvt l=150n nfin=16
X1 vss vdd outp outb INVx1_ASAP7_75t_R
C1 outp vss {cw*wmul} m=1
.ends
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.027
NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.162
.ends
"""


def test_sigma_scales_with_area():
    assert mismatch.Device("a", "nmos_lvt", 1, 20e-9).sigma(0.03) == pytest.approx(0.030)
    assert mismatch.Device("a", "nmos_lvt", 4, 20e-9).sigma(0.03) == pytest.approx(0.015)
    assert mismatch.Device("a", "nmos_lvt", 1, 80e-9).sigma(0.03) == pytest.approx(0.015)


def test_every_transistor_gets_its_own_offset(tmp_path):
    plan = [("pair", "pair_a", "xa"), ("pair", "pair_b", "xb")]
    spice, draw = mismatch.write(NETLIST, plan, 3, 0.03, tmp_path)
    text = spice.read_text()
    assert text.count("delvtrand=") == 10
    assert ".subckt pair_a " in text and ".subckt pair_b " in text
    assert "invx1_asap7_75t_r_xa_x1" in text and "invx1_asap7_75t_r_xb_x1" in text
    paths = [device.path for device, _ in draw.rows]
    assert paths[:4] == ["xa.N1", "xa.N2", "xa.N3", "xa.X1.NM0"]
    assert len(set(paths)) == 10
    values = [value for _, value in draw.rows]
    assert len(set(values)) == 10

    # the CSV holds what the netlist holds
    with open(tmp_path / "mismatch.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert [row["device"] for row in rows] == paths
    assert float(rows[1]["sigma_mv"]) == pytest.approx(30 / np.sqrt(2), rel=1e-4)
    assert float(rows[2]["l_nm"]) == 150


def test_offsets_follow_the_seed(tmp_path):
    plan = [("pair", "pair_a", "xa")]
    first = [v for _, v in mismatch.write(NETLIST, plan, 1, 0.03, tmp_path)[1].rows]
    again = [v for _, v in mismatch.write(NETLIST, plan, 1, 0.03, tmp_path)[1].rows]
    other = [v for _, v in mismatch.write(NETLIST, plan, 2, 0.03, tmp_path)[1].rows]
    assert first == again
    assert first != other


def test_offsets_have_the_stated_spread(tmp_path):
    netlist = ".subckt big a b\n" + "".join(f"N{k} a b a a nmos_lvt l=20n nfin=4\n" for k in range(4000)) + ".ends\n"
    _, draw = mismatch.write(netlist, [("big", "big_1", "x")], 7, 0.03, tmp_path)
    values = np.array([value for _, value in draw.rows])
    assert np.std(values) == pytest.approx(0.015, rel=0.05)
    assert abs(np.mean(values)) < 0.001


def test_missing_cell_fails(tmp_path):
    with pytest.raises(KeyError):
        mismatch.write(NETLIST, [("nosuch", "nosuch_1", "x")], 1, 0.03, tmp_path)


def test_device_without_fins_fails(tmp_path):
    netlist = ".subckt bad a b\nN1 a b a a nmos_lvt l=20n\n.ends\n"
    with pytest.raises(ValueError):
        mismatch.write(netlist, [("bad", "bad_1", "x")], 1, 0.03, tmp_path)


def test_cell_without_transistors_fails(tmp_path):
    netlist = ".subckt empty a b\nR1 a b 1k\n.ends\n"
    with pytest.raises(ValueError):
        mismatch.write(netlist, [("empty", "empty_1", "x")], 1, 0.03, tmp_path)
