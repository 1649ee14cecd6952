import numpy as np
import pytest

import model


def ramp_then(level, ripple=0.0, stop=1.9e-6):
    time = np.arange(0, stop + 1e-12, 1e-9)
    vout = np.minimum(time / 0.8e-6, 1.0) * level + ripple * np.sin(2 * np.pi * time / 60e-9)
    return time, vout


def test_stop_rule_ends_300_ns_inside_the_band():
    time, vout = ramp_then(9.0)
    entry = 0.8e-6 * 8.82 / 9.0
    end = model.stop_rule(time, vout)
    # checks every 100 ns from the first entry, so the third looks back to the entry
    assert end == pytest.approx(entry + 300e-9, abs=2e-9)


def test_stop_rule_runs_to_the_end_outside_the_band():
    time, vout = ramp_then(9.17, ripple=0.03)
    assert model.stop_rule(time, vout) == time[-1]


def test_startup_time_from_the_enable_edge():
    time, vout = ramp_then(9.0)
    entry = 0.8e-6 * 8.82 / 9.0
    assert model.startup_time(time, vout) == pytest.approx((entry - model.EN_TIME) * 1e6, abs=2e-3)


def test_startup_outside_at_the_end_fails():
    time, vout = ramp_then(9.0)
    vout[-1] = 9.5
    with pytest.raises(model.ModelError):
        model.startup_time(time, vout)


def test_parameters_file_lists_scalars_then_tables(tmp_path):
    path = tmp_path / "stimpump_parameters.svh"
    model.write_parameters(path, {"scalars": {"vreg": 1.1672, "amp_count": 2}, "tables": {"amp_out": [1.5, 0.5]}})
    lines = path.read_text().split("\n")
    assert lines[1] == "initial begin"
    assert "  vreg = 1.167200000e+00;" in lines
    assert "  amp_count = 2;" in lines
    assert "  amp_out[1] = 5.000000000e-01;" in lines
