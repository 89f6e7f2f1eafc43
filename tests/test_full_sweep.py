# Full code sweep of the DAC
import pytest

from penvane.measure import full_sweep
from penvane.measure.raw import MeasureError

LSB = 2.5e-6


def ideal(codes=full_sweep.ALL_CODES):
    return {code: code * LSB for code in codes}


@pytest.mark.parametrize("first, second, worst", [(0.02, -0.05, 200), (-0.05, 0.02, 100)])
def test_superposition_error_takes_the_farther_code(first, second, worst):
    points = ideal()
    points[100] += first * LSB
    points[200] += second * LSB
    error, code = full_sweep.superposition_error(points)
    print(f"code 100 {first:+} LSB and code 200 {second:+} LSB: {error:.3f} LSB at code {code}")
    assert error == pytest.approx(0.05)
    assert code == worst


def test_superposition_error_just_past_the_limit():
    _, limit = full_sweep.specification()
    points = ideal()
    points[77] += 1.01 * limit * LSB
    error, code = full_sweep.superposition_error(points)
    print(f"code 77 off by {error:.4f} LSB against a limit of {limit} LSB")
    assert code == 77
    assert error > limit


def test_specification_gives_corners_and_limit():
    corners, limit = full_sweep.specification()
    print(f"corners {', '.join(corners)}, carry consistency {limit} LSB")
    assert corners["ff_cold"]["vdd"] == pytest.approx(1.575)
    assert limit == pytest.approx(0.1)


@pytest.mark.parametrize("text", ["[[corner]]\nname = 'tt'\n", "not toml ["])
def test_incomplete_specification_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    print(f"limits file: {text!r}")
    with pytest.raises((MeasureError, ValueError)):
        full_sweep.specification(path)


def test_missing_netlist_and_unknown_corner_fail(tmp_path, capsys):
    assert full_sweep.main(["--corner", "hot", "--out", str(tmp_path)]) == 1
    assert full_sweep.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    errors = capsys.readouterr().err
    print(errors.strip())
    assert "no corner 'hot'" in errors
    assert "is not a file" in errors
