import numpy as np
import pytest

import measure
from conftest import CASES


def write_wrdata(path, time, *vectors):
    path.write_text("\n".join(" ".join(f"{t:.9e} {v[i]:.9e}" for v in vectors) for i, t in enumerate(time)) + "\n")


def test_moving_average_of_a_short_pulse():
    time = np.array([0, 10e-9, 10e-9, 11e-9, 11e-9, 30e-9])
    current = np.array([0, 0, 10e-3, 10e-3, 0, 0])
    assert measure.moving_average_peak(time, current, 0, 30e-9) == pytest.approx(5e-3, rel=1e-3)


def pulse_train(peak_first, peak_second):
    time = np.arange(0, 4e-6, 0.05e-9)
    current = np.full(time.size, -1e-3)
    for start in np.arange(0.1e-6, 4e-6, 50e-9):
        busy = (time >= start) & (time < start + 4e-9)
        current[busy] = -(peak_first if start < 2e-6 else peak_second)
    return time, current


@pytest.mark.parametrize("first, second", [(4e-3, 8e-3), (8e-3, 4e-3)])
def test_peak_ratio_in_both_orders(tmp_path, capsys, first, second):
    time, current = pulse_train(first, second)
    write_wrdata(tmp_path / "i.txt", time, current)
    assert measure.main(["peak", str(tmp_path / "i.txt"), "--switch", "2e-6", "--stop", "3.99e-6", "--window", "1e-6"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(figures["peak_stagger_ma"]) == pytest.approx(first * 1e3, rel=1e-3)
    assert float(figures["peak_ratio"]) == pytest.approx(first / second, rel=1e-3)


def test_settling_after_a_dip():
    time = np.linspace(0, 3e-6, 3001)
    vout = np.full(time.size, 9.0)
    dip = (time > 1.5e-6) & (time < 2.5e-6)
    vout[dip] = 9.0 - 0.5 * np.sin(np.pi * (time[dip] - 1.5e-6) / 1e-6)
    excursion, settle, unsettled = measure.settling(time, vout, 1.5e-6, 9.0)
    assert excursion == pytest.approx(0.5 / 9 * 100, rel=1e-3)
    # inside 3% (0.27 V) again once the sine falls below 0.54 of its peak
    assert settle == pytest.approx((1 - np.arcsin(0.27 / 0.5) / np.pi), abs=2e-3)
    assert not unsettled


def test_step_reads_the_setting_from_the_file(tmp_path, capsys):
    time = np.linspace(0, 3e-6, 301)
    vout = np.where(time > 2e-6, 4.6, 5.0)
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 5.0))
    assert measure.main(["step", str(tmp_path / "v.txt"), "--step", "1.5e-6"]) == 0
    out = capsys.readouterr().out
    assert "excursion_pct = 8" in out and "lower bound" in out


def test_missing_file_fails(capsys):
    assert measure.main(["peak", str(CASES / "absent.txt"), "--switch", "1e-6", "--stop", "2e-6", "--window", "1e-6"]) == 1
    assert "can't read" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert measure.main(["step", str(CASES / "garbled_wrdata.txt"), "--step", "0"]) == 1
    assert "garbled_wrdata.txt:2" in capsys.readouterr().err


def test_window_outside_the_run_fails(tmp_path, capsys):
    time, current = pulse_train(4e-3, 8e-3)
    write_wrdata(tmp_path / "i.txt", time, current)
    assert measure.main(["peak", str(tmp_path / "i.txt"), "--switch", "2e-6", "--stop", "5e-6", "--window", "1e-6"]) == 1
    assert "not inside the run" in capsys.readouterr().err
