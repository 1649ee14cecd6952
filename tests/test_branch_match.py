import subprocess
import sys
from pathlib import Path

import pytest

import branch_match
from conftest import CASES

SCRIPT = Path(branch_match.__file__)
AREA_ONLY = branch_match.MimModel(area=2e-15, perimeter=0.0, delta=0.0)


def stage_text(old=None, new=None):
    text = (CASES / "branch_match_stage.spice").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return text


def figures(text, model=AREA_ONLY):
    return branch_match.branch_figures(*branch_match.read_cell(text, model))


def test_matched_branches_by_class():
    found = figures(stage_text())
    assert found["main"] == pytest.approx((400e-15, 400e-15))
    assert found["segment"] == pytest.approx((100e-15, 100e-15))
    assert found["gate"] == pytest.approx((32e-15, 32e-15))
    assert found["wiring"] == pytest.approx((1e-15, 1e-15))


def test_wiring_difference_is_the_worst():
    found = figures(stage_text("Cpa pa vss 1f", "Cpa pa vss 1.02f"))
    shares = {quantity: branch_match.mismatch_pct(*values) for quantity, values in found.items()}
    assert shares["wiring"] == pytest.approx(0.02 / 1.01 * 100)
    assert max(shares.values()) == shares["wiring"]


def test_perimeter_and_shrink_follow_the_kit_formula():
    model = branch_match.MimModel(area=2e-15, perimeter=0.19e-15, delta=-0.025)
    assert model.capacitance(10, 10) == pytest.approx(2e-15 * 9.975**2 + 0.19e-15 * 4 * 9.975)


def test_missing_class_names_the_plates():
    text = stage_text("XCextra_b1 pb plate_b2", "XCextra_b1 pb xdrive_b2_out").replace(
        "XCextra_b2 pb plate_b2", "XCextra_b2 pb xdrive_b2_out")
    with pytest.raises(branch_match.MatchError, match=r"segment MIM pb/plate_b2.*pb/xdrive_b2_out"):
        figures(text)


def test_top_plate_second_fails():
    with pytest.raises(branch_match.MatchError, match="gate MIM nb/plate_gb has its top plate second"):
        figures(stage_text("XCgate_b1 nb plate_gb", "XCgate_b1 plate_gb nb"))


def test_missing_wiring_fails():
    text = "\n".join(line for line in stage_text().splitlines() if not line.startswith("Cpb"))
    with pytest.raises(branch_match.MatchError, match="wiring capacitance on pb"):
        figures(text)


def test_width_with_a_unit_fails():
    with pytest.raises(branch_match.MatchError, match="bare micrometres"):
        figures(stage_text("w=20 l=10", "w=20u l=10u"))


def test_unread_capacitor_fails():
    with pytest.raises(branch_match.MatchError, match="capacitor line not understood"):
        figures(stage_text("Cpa pa vss 1f", "Cpa pa vss 1f 2f"))


def test_cell_defined_twice_fails():
    text = stage_text()
    with pytest.raises(branch_match.MatchError, match="2 times"):
        figures(text + text[text.index(".subckt pump_stage"):])


def test_kit_model_at_the_typical_corner():
    model, corner = branch_match.kit_model(CASES / "branch_match_header.spice")
    assert corner == "res_typical__cap_typical"
    assert (model.area, model.perimeter, model.delta) == pytest.approx((2e-15, 0.19e-15, -0.025))


def run_script(tmp_path, text):
    netlist = tmp_path / "stage.spice"
    netlist.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), "--header", str(CASES / "branch_match_header.spice")],
                          capture_output=True, text=True)


def test_script_prints_the_perimeter_difference(tmp_path):
    # Branch A's main capacitor is two 10 um squares and B's one 20 x 10 um plate, equal in
    # area, so only the kit's perimeter term tells them apart.
    done = run_script(tmp_path, stage_text())
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.splitlines()[-1].split(" = ")
    branch_a = 2 * (2e-15 * 9.975**2 + 0.19e-15 * 4 * 9.975)
    branch_b = 2e-15 * 19.975 * 9.975 + 0.19e-15 * 2 * (19.975 + 9.975)
    assert name == "mismatch_pct"
    assert float(value) == pytest.approx(branch_match.mismatch_pct(branch_a, branch_b), rel=1e-3)


def test_script_fails_without_a_figure(tmp_path):
    done = run_script(tmp_path, stage_text("XCgate_a1 na plate_ga", "XCgate_a1 na xdrive_ga_out"))
    assert done.returncode != 0
    assert "mismatch_pct" not in done.stdout
    assert "gate MIM na/plate_ga" in done.stderr
