import numpy as np
import pytest

import ngspice
import rawfile


def test_reads_what_ngspice_wrote(tmp_path):
    deck = "\n".join(["* rc", "v1 in 0 pwl(0 0 1n 1)", "r1 in out 1k", "c1 out 0 1p", ".tran 10p 10n",
                      ".control", "set filetype=binary", "run", "write rc.raw v(in) v(out)", "quit", ".endc"])
    data = rawfile.read(ngspice.run(tmp_path, "rc", deck))
    assert set(data) == {"time", "v(in)", "v(out)"}
    settled = data["v(out)"][data["time"] > 9e-9]
    assert settled.min() == pytest.approx(1 - np.exp(-8), abs=2e-3)  # RC of 1 ns, eight constants after the ramp


def test_text_file_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: x\nNo. Variables: 1\n")
    with pytest.raises(rawfile.RawError, match="no 'Binary:'"):
        rawfile.read(tmp_path / "a.raw")


def test_truncated_file_fails(tmp_path):
    header = "Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 4\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n"
    (tmp_path / "a.raw").write_bytes(header.encode() + np.zeros(5).tobytes())
    with pytest.raises(rawfile.RawError, match="2 of 4 points"):
        rawfile.read(tmp_path / "a.raw")


def test_failed_simulation_is_an_error(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(tmp_path, "bad", "* bad\nr1 a 0 1k\nx1 a b nosuchcell\n.tran 1n 2n\n")
