import numpy as np
import pytest

import stress
from netlist import Device


def vectors(**nodes):
    return lambda node: np.zeros(3) if node == "0" else np.asarray(nodes[node], dtype=float)


def test_oxide_drain_source_and_junction_figures():
    devices = [Device("xa", "n", "nfet", "d", "g", "s", "b"), Device("xb", "p", "pfet", "pd", "pg", "ps", "pb")]
    voltage = vectors(d=[9, 9, 9], g=[0, 5.2, 0], s=[0, 0, 0], b=[0, 0.3, 0],
                      pd=[1, 1, 1], pg=[1, 1, 1], ps=[3.6, 3.6, 3.6], pb=[3.1, 3.1, 3.1])
    oxide, vds, junction = stress.worst(devices, voltage)
    assert oxide[:2] == (pytest.approx(9.0), "xa")  # gate to drain at the first and last points
    assert vds[:2] == (pytest.approx(9.0), "xa")
    assert junction == (pytest.approx(0.5), "xb", "body-source")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    devices = [Device("low", "n", "nfet", "d1", "g1", "0", "0"), Device("high", "n", "nfet", "d2", "g2", "0", "0")][::order]
    voltage = vectors(d1=[1, 1, 1], g1=[3, 3, 3], d2=[2, 2, 2], g2=[4.5, 4.5, 4.5])
    oxide, vds, _ = stress.worst(devices, voltage)
    assert oxide[1] == "high" and oxide[0] == pytest.approx(4.5)
    assert vds[1] == "high" and vds[0] == pytest.approx(2)


def test_missing_node_fails():
    with pytest.raises(stress.StressError, match="no vector for node xdut.lost"):
        stress.reader({"time": np.zeros(2)}, 2)("xdut.lost")


def test_pwl_steps_at_each_event():
    assert stress.pwl([(1.0, 1), (2.0, 0)], 1.8) == "pwl(0 0 1.0000e-06 0 1.0002e-06 1.8 2.0000e-06 1.8 2.0002e-06 0)"


def test_wake_peaks_need_samples_in_each_window():
    data = {"time": np.array([0, 1e-6]), "v(vout)": np.array([0, 9])}
    with pytest.raises(stress.StressError, match="no samples"):
        stress.peaks(data)
