import numpy as np
import pytest

import measure
from conftest import CASES


def write_wrdata(path, time, *vectors):
    path.write_text("\n".join(" ".join(f"{t:.9e} {v[i]:.9e}" for v in vectors) for i, t in enumerate(time)) + "\n")


def load(time, step, release=None, light=0.1e-3, heavy=1e-3, edge=10e-9):
    """The load current of the load-step deck: a step from light to heavy and a release back, each over 10 ns."""
    changes = sorted([(step, light, heavy)] + ([(release, heavy, light)] if release is not None else []))
    current = np.full(time.size, changes[0][1])
    for start, before, after in changes:
        current = np.where(time >= start, np.interp(time, [start, start + edge], [before, after]), current)
    return current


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
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 5.0), load(time, 1.5e-6))
    assert measure.main(["step", str(tmp_path / "v.txt")]) == 0
    out = capsys.readouterr().out
    assert "excursion_pct = 8" in out and "settle_us is not given" in out and "settle_us =" not in out


def test_missing_file_fails(capsys):
    assert measure.main(["peak", str(CASES / "absent.txt"), "--switch", "1e-6", "--stop", "2e-6", "--window", "1e-6"]) == 1
    assert "can't read" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "v.txt").write_text("0 9 0 9 0 1e-3\n1e-9 9 1e-9 abc 1e-9 1e-3\n")
    assert measure.main(["step", str(tmp_path / "v.txt")]) == 1
    assert "v.txt:2" in capsys.readouterr().err


def test_window_outside_the_run_fails(tmp_path, capsys):
    time, current = pulse_train(4e-3, 8e-3)
    write_wrdata(tmp_path / "i.txt", time, current)
    assert measure.main(["peak", str(tmp_path / "i.txt"), "--switch", "2e-6", "--stop", "5e-6", "--window", "1e-6"]) == 1
    assert "not inside the run" in capsys.readouterr().err


def step_and_release(dip, rise):
    time = np.linspace(0, 3e-6, 3001)
    vout = np.full(time.size, 9.0)
    down = (time > 1e-6) & (time < 1.4e-6)
    up = (time > 2e-6) & (time < 2.4e-6)
    vout[down] -= dip * np.sin(np.pi * (time[down] - 1e-6) / 0.4e-6)
    vout[up] += rise * np.sin(np.pi * (time[up] - 2e-6) / 0.4e-6)
    return time, vout


@pytest.mark.parametrize("dip, rise", [(0.5, 0.3), (0.3, 0.5)])
def test_step_and_release_are_judged_apart(tmp_path, capsys, dip, rise):
    time, vout = step_and_release(dip, rise)
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 9.0), load(time, 1e-6, release=2e-6))
    assert measure.main(["step", str(tmp_path / "v.txt")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(figures["excursion_pct"]) == pytest.approx(dip / 9 * 100, rel=1e-3)
    assert float(figures["release_excursion_pct"]) == pytest.approx(rise / 9 * 100, rel=1e-3)
    # outside 3% (0.27 V) while the sine is above 0.27 of its amplitude
    for name, amplitude in (("settle_us", dip), ("release_settle_us", rise)):
        expected = 0.4 * (1 - np.arcsin(0.27 / amplitude) / np.pi)
        assert float(figures[name]) == pytest.approx(expected, abs=2e-3)


def start_release_step(rise, dip, start_level=9.0):
    """A ramp from 0 to start_level by 0.8 us after EN at 10 ns, a release at 2.3 us, a step at 3.8 us, the record to 4.6 us."""
    time = np.linspace(0, 4.6e-6, 4601)
    vout = np.interp(time, [0, 10e-9, 0.8e-6, 1.2e-6], [0, 0, start_level, 9.0])
    up = (time > 2.3e-6) & (time < 2.7e-6)
    down = (time > 3.8e-6) & (time < 4.2e-6)
    vout[up] += rise * np.sin(np.pi * (time[up] - 2.3e-6) / 0.4e-6)
    vout[down] -= dip * np.sin(np.pi * (time[down] - 3.8e-6) / 0.4e-6)
    return time, vout


@pytest.mark.parametrize("rise, dip", [(0.5, 0.3), (0.3, 0.5)])
def test_release_before_the_step_with_the_startup(tmp_path, capsys, rise, dip):
    time, vout = start_release_step(rise, dip)
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 9.0), load(time, 3.8e-6, release=2.3e-6))
    assert measure.main(["step", str(tmp_path / "v.txt"), "--enable", "10e-9"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    # the ramp reaches 8.82 V at 10 ns plus 8.82/9 of 0.79 us
    assert float(figures["startup_us"]) == pytest.approx(8.82 / 9 * 0.79, abs=2e-3)
    assert float(figures["release_excursion_pct"]) == pytest.approx(rise / 9 * 100, rel=1e-3)
    assert float(figures["excursion_pct"]) == pytest.approx(dip / 9 * 100, rel=1e-3)
    for name, amplitude in (("release_settle_us", rise), ("settle_us", dip)):
        expected = 0.4 * (1 - np.arcsin(0.27 / amplitude) / np.pi)
        assert float(figures[name]) == pytest.approx(expected, abs=2e-3)


def test_startup_before_the_release_needs_its_hold(tmp_path, capsys):
    # 9.3 V after the ramp, falling back inside 2% (9.18 V) only at 2.2 us, 100 ns before the release
    time, vout = start_release_step(0.3, 0.3, start_level=9.3)
    vout = np.where((time > 0.8e-6) & (time < 2.3e-6), np.interp(time, [0.8e-6, 2.2e-6, 2.3e-6], [9.3, 9.18, 9.17]), vout)
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 9.0), load(time, 3.8e-6, release=2.3e-6))
    assert measure.main(["step", str(tmp_path / "v.txt"), "--enable", "10e-9"]) == 0
    out = capsys.readouterr().out
    assert "under the 300 ns" in out and "startup_us =" not in out and "release_settle_us =" in out


def test_events_come_from_the_load(tmp_path, capsys):
    # the step 3 us after the release, as the long 5.0 V case of the load-step bench
    time = np.linspace(0, 6.1e-6, 6101)
    write_wrdata(tmp_path / "v.txt", time, np.full(time.size, 5.0), np.full(time.size, 5.0), load(time, 5.3e-6, release=2.3e-6))
    assert measure.main(["step", str(tmp_path / "v.txt")]) == 0
    assert "release at 2.3000 us, step at 5.3000 us" in capsys.readouterr().out


@pytest.mark.parametrize("current, says", [(lambda time: np.full(time.size, 1e-3), "never changes"),
                                           (lambda time: np.interp(time, [0, 1e-6, 1.01e-6, 1.5e-6, 1.51e-6, 2e-6, 2.01e-6],
                                                                   [1e-3, 1e-3, 0.1e-3, 0.1e-3, 1e-3, 1e-3, 0.1e-3]),
                                            "more than one release")])
def test_a_load_without_one_step_fails(tmp_path, capsys, current, says):
    time = np.linspace(0, 3e-6, 3001)
    write_wrdata(tmp_path / "v.txt", time, np.full(time.size, 9.0), np.full(time.size, 9.0), current(time))
    assert measure.main(["step", str(tmp_path / "v.txt")]) == 1
    assert says in capsys.readouterr().err


def test_enable_after_a_load_change_fails(tmp_path, capsys):
    time, vout = start_release_step(0.3, 0.3)
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 9.0), load(time, 3.8e-6, release=2.3e-6))
    assert measure.main(["step", str(tmp_path / "v.txt"), "--enable", "2.5e-6"]) == 1
    assert "before the load changes" in capsys.readouterr().err


def sawtooth(start_level, packet, period, stop=10e-6):
    """VOUT falling 0.05 V/us between packets of the given height, the first packet at one period."""
    time = np.arange(0, stop, 1e-9)
    vout = start_level - 0.05e6 * time
    for edge in np.arange(period, stop, period):
        vout[time >= edge] += np.clip((time[time >= edge] - edge) / 2e-9, 0, 1) * packet
    return time, vout


def test_mean_over_whole_packet_periods(tmp_path, capsys):
    # a packet of 0.15 V every 3 us against 0.05 V/us, so the sawtooth runs from 9.0 V down to 8.85 V
    time, vout = sawtooth(9.0, 0.15, 3e-6)
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 9.0), np.zeros(time.size))
    assert measure.main(["mean", str(tmp_path / "v.txt")]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.split("\n") if " = " in line)
    mean, periods = measure.packet_mean(time, vout, 0)
    assert periods == 2 and "2 whole packet periods" in out
    # trough to trough: 2 ns of rise, then the ramp from 9.0 V down to the next trough
    assert mean == pytest.approx(9.0 - 0.075, abs=2e-3)
    assert float(figures["vout_err_pct"]) == pytest.approx((mean - 9) / 9 * 100, rel=1e-6)


def test_mean_after_the_window_start_only(tmp_path, capsys):
    # packets at 3 and 6 us, window from 4 us: one packet left, so no whole period
    time, vout = sawtooth(9.0, 0.15, 3e-6, stop=8e-6)
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 9.0), np.full(time.size, 4e-6))
    assert measure.main(["mean", str(tmp_path / "v.txt")]) == 1
    assert "fewer than two charge packets" in capsys.readouterr().err


def test_startup_counts_an_overshoot(tmp_path, capsys):
    # rises to 9.4 V at 1 us, then falls inside 2% (9.18 V) at 1.5 us
    time = np.linspace(0, 3e-6, 3001)
    vout = np.interp(time, [0, 1e-6, 2e-6, 3e-6], [0, 9.4, 8.96, 9.0])
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 9.0))
    assert measure.main(["startup", str(tmp_path / "v.txt"), "--start", "1e-8"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    crossing = 1e-6 + (9.4 - 9.18) / (9.4 - 8.96) * 1e-6
    assert float(figures["startup_us"]) == pytest.approx((crossing - 1e-8) * 1e6, abs=2e-3)


def test_startup_inside_only_at_the_end_fails(tmp_path, capsys):
    # riding above 2% (9.18 V) with peaks until 20 ns before the record ends
    time = np.arange(0, 2.6e-6, 1e-9)
    vout = np.interp(time, [0, 0.6e-6, 2.6e-6], [0, 9.15, 9.14]) + 0.045 * np.sin(2 * np.pi * time / 40e-9)
    vout[time > 2.58e-6] = 9.1
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 9.0))
    assert measure.main(["startup", str(tmp_path / "v.txt"), "--start", "1e-8"]) == 1
    assert "under the 300 ns" in capsys.readouterr().err
    # the same ride held 300 ns inside before the end gives the figure
    vout[time > 2.2e-6] = 9.1
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 9.0))
    assert measure.main(["startup", str(tmp_path / "v.txt"), "--start", "1e-8"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    # the last peak above 9.18 V comes within one 40 ns period of 2.2 us, 10 ns after the enable edge
    assert 2.15 < float(figures["startup_us"]) < 2.19


def test_startup_unsettled_at_the_end_fails(tmp_path, capsys):
    time = np.linspace(0, 2e-6, 2001)
    vout = np.interp(time, [0, 2e-6], [0, 8.7])
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 9.0))
    assert measure.main(["startup", str(tmp_path / "v.txt"), "--start", "0"]) == 1
    assert "inside 2% for 0 ns" in capsys.readouterr().err


def test_offset_start_skips_the_first_packet(tmp_path, capsys):
    # 9.27 V at the start, falling to the first packet at 3 us, then the 9.0 to 8.85 V sawtooth
    time, vout = sawtooth(9.0, 0.15, 3e-6, stop=12.5e-6)
    vout += np.clip(1 - time / 3e-6, 0, 1) * 0.27
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 9.0))
    assert measure.main(["offset", str(tmp_path / "v.txt")]) == 0
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.split("\n") if " = " in line)}
    assert "2 whole packet periods from 6.000 us" in out
    assert figures["peak_pct"] == pytest.approx(3.0, abs=1e-3)
    assert figures["trough_pct"] == pytest.approx(-0.15 / 9 * 100, abs=2e-3)
    assert figures["vout_err_pct"] == pytest.approx(-0.075 / 9 * 100, abs=3e-3)
    assert figures["excursion_pct"] == pytest.approx(0.15 / 9 * 100, abs=2e-3)
    assert figures["packet_period_us"] == pytest.approx(3.0, abs=1e-2)


def test_offset_start_with_one_packet_fails(tmp_path, capsys):
    time, vout = sawtooth(9.27, 0.15, 3e-6, stop=5e-6)
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 9.0))
    assert measure.main(["offset", str(tmp_path / "v.txt")]) == 1
    assert "no whole packet period after the first" in capsys.readouterr().err


def test_offset_start_garbled_file_fails(capsys):
    assert measure.main(["offset", str(CASES / "garbled_wrdata.txt")]) == 1
    assert "garbled_wrdata.txt:2" in capsys.readouterr().err


def range_change(stop, level, overshoot):
    """9.0 V until a wake at 1 us, then a fall to the level, which it overshoots by a decaying sine."""
    time = np.linspace(0, stop, 20001)
    vout = np.interp(time, [0, 1e-6, 3e-6], [9.0, 9.0, level])
    later = time > 3e-6
    vout[later] -= overshoot * np.sin(np.pi * (time[later] - 3e-6) / 1e-6) * np.exp(-(time[later] - 3e-6) / 1e-6)
    return time, vout


def test_change_enters_then_settles(tmp_path, capsys):
    time, vout = range_change(8e-6, 5.0, 0.3)
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 5.0), np.full(time.size, 1e-6))
    assert measure.main(["change", str(tmp_path / "v.txt")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    # 3% above 5.0 V is 5.15 V, reached on the 2 us ramp from 9.0 V after (9 - 5.15)/4 of it
    assert float(figures["enter_us"]) == pytest.approx(2 * 3.85 / 4, abs=2e-3)
    assert float(figures["trough_pct"]) < -3 and float(figures["peak_pct"]) == pytest.approx(3.0, abs=0.01)
    # back inside for good once 0.3 sin(pi x) exp(-x) falls below 0.15 V, x in us after the ramp
    x = np.linspace(0, 1, 100001)
    last = x[np.nonzero(0.3 * np.sin(np.pi * x) * np.exp(-x) > 0.15)[0][-1]]
    assert float(figures["settle_us"]) == pytest.approx(2 + last, abs=2e-3)


def test_change_unsettled_gives_no_settling(tmp_path, capsys):
    time, vout = range_change(3.4e-6, 5.0, 0.6)
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 5.0), np.full(time.size, 1e-6))
    assert measure.main(["change", str(tmp_path / "v.txt")]) == 0
    out = capsys.readouterr().out
    assert "enter_us =" in out and "settle_us is not given" in out and "settle_us =" not in out


def test_change_that_never_enters_fails(tmp_path, capsys):
    time, vout = range_change(2.5e-6, 5.0, 0)
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 5.0), np.full(time.size, 1e-6))
    assert measure.main(["change", str(tmp_path / "v.txt")]) == 1
    assert "never enters 3% of 5 V" in capsys.readouterr().err


def test_offset_start_ignores_rises_before_after(tmp_path, capsys):
    time, vout = sawtooth(9.0, 0.15, 3e-6, stop=12.5e-6)
    vout += np.clip(1 - time / 3e-6, 0, 1) * 0.27
    vout[(time > 10e-9) & (time < 20e-9)] += 0.05
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 9.0))
    assert measure.main(["offset", str(tmp_path / "v.txt"), "--after", "0.1e-6"]) == 0
    assert "first packet at 3.000 us" in capsys.readouterr().out


def test_offset_start_takes_a_burst_as_one_packet(tmp_path, capsys):
    # four rises 20 ns apart at 3 us, then single packets every 3 us
    time, vout = sawtooth(9.0, 0.15, 3e-6, stop=12.5e-6)
    for start in (3.02e-6, 3.04e-6, 3.06e-6):
        vout[time >= start] += np.clip((time[time >= start] - start) / 2e-9, 0, 1) * 0.05
    write_wrdata(tmp_path / "v.txt", time, vout, np.full(time.size, 9.0))
    assert measure.main(["offset", str(tmp_path / "v.txt"), "--gap", "0.5e-6"]) == 0
    assert "mean over 2 whole packet periods from 6.000 us" in capsys.readouterr().out
    assert measure.main(["offset", str(tmp_path / "v.txt")]) == 0
    assert "from 3.020 us" in capsys.readouterr().out
