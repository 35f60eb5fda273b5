import pytest

from jacmod import area_estimate

CELL = """* one of each
.subckt cell A B VDDA VSSA
XC A B cap_cmim w=10e-6 l=10e-6 m=1
XM1 A B VSSA VSSA sg13_lv_nmos w=2u l=1u ng=2 m=1
XM2 B A VDDA VDDA sg13_lv_pmos w=4u
+ l=0.5u ng=1 m=2
cw A VSSA 2f
xsub A B other
.ends
"""


def test_capacitor_gate_and_count():
    capacitor, gate, count = area_estimate.devices(CELL)
    assert capacitor == pytest.approx(100.0)
    assert gate == pytest.approx(2.0 + 4.0)
    assert count == 3


def test_estimate_and_share():
    assert area_estimate.estimate(100.0, 6.0, 3, 10.0) == pytest.approx(130.0 + 12.0 + 30.0)
    # a drawn block of 530 um2 with 43 um2 of gate in 12 devices
    assert area_estimate.device_share(530.0, 43.0, 12) == pytest.approx(37.0)
    assert area_estimate.device_share(1060.0, 43.0, 12) == pytest.approx(81.17, abs=0.01)


@pytest.mark.parametrize("text", [
    CELL.replace("w=2u", "w=abc"),
    CELL.replace("l=10e-6", "l=1.0.0u"),
    CELL.replace(" w=10e-6", ""),
    "* nothing\n.subckt empty A\ncw A 0 1f\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(area_estimate.AreaError):
        area_estimate.devices(text)


def test_drawn_area_below_the_gates_fails():
    with pytest.raises(area_estimate.AreaError):
        area_estimate.device_share(80.0, 43.0, 12)


def test_missing_netlists_fail(tmp_path):
    assert area_estimate.main(["--comparator-area", "530", "--root", str(tmp_path)]) == 1
