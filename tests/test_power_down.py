import pytest

import power_down
from netlist import Device


def device(path):
    return Device(path, "n", "nfet", "d", "g", "s", "b")


def test_each_stage_takes_its_own_devices():
    paths = ["xdut.xstage1.xn", "xdut.xstage3.xp", "xdut.xstage2.xdrv.xm", "xdut.xdivider.xd", "xdut.xvco.xm"]
    groups = power_down.grouped([device(path) for path in paths])
    assert [member.path for member in groups["stage2"]] == ["xdut.xstage2.xdrv.xm"]
    assert [member.path for member in groups["others"]] == ["xdut.xvco.xm"]


def test_a_group_with_no_devices_fails():
    with pytest.raises(power_down.PowerDownError, match="no MOS found in stage3"):
        power_down.grouped([device("xdut.xstage1.xn"), device("xdut.xstage2.xn"), device("xdut.xdivider.x"), device("xdut.x")])


def test_a_device_outside_the_macro_fails():
    with pytest.raises(power_down.PowerDownError, match="xbench.xm is in no group"):
        power_down.grouped([device("xbench.xm")])


def test_the_supply_is_ramped_once():
    text = power_down.ramped("* supply\nvsupply vddh_src 0 {vddh}\nlsupply vddh_src vddh_pkg 2n\n")
    assert "vsupply vddh_src 0 pwl(0 {vddh} 2.0000e-07 {vddh} 1.2000e-06 0)" in text
    with pytest.raises(power_down.PowerDownError):
        power_down.ramped("vsupply vddh_src 0 3.3\n")
