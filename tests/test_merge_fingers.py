import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import merge_fingers  # noqa: E402

NETLIST = """.subckt cell a b c vss
X0 a b c vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
X1 c b a vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
X2 a c b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.5
X3 a vss sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
C0 a vss 1.5e-15
.ends
""".splitlines(keepends=True)


def test_fingers_with_swapped_drain_and_source_merge():
    merged = merge_fingers.merge(NETLIST)
    mos = [line for line in merged if "fet" in line]
    assert len(mos) == 2
    assert "w=20 ad=3.6 as=3.6 pd=20.72 ps=20.72 l=0.5" in mos[0]
    assert mos[0].split()[1:5] == ["a", "b", "c", "vss"]


def test_other_lines_kept():
    merged = merge_fingers.merge(NETLIST)
    assert any(line.startswith("X3 a vss sky130_fd_pr__cap_mim_m3_1") for line in merged)
    assert any(line.startswith("C0 a vss") for line in merged)


def test_unknown_parameter_refused():
    with pytest.raises(SystemExit):
        merge_fingers.merge(["X0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2\n"])
