# Ratio error of the cascoded mirror
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import penvane.cells
from penvane.measure import mirror_dc
from penvane.measure.mirror_dc import ratio_error_pct
from penvane.measure.raw import MeasureError
from penvane.sim import ngspice

ROOT = Path(__file__).resolve().parent.parent

# Mirror of 2 reference units to 8 with a 10 Mohm leak at its output
STAND_IN = """.param vdd=1.5
.subckt cascode_mirror iref out vcas vdda vss
vsense iref ref 0
rref ref vss 10k
fout out vss vsense 4
rleak out vss 10Meg
rbias vdda vcas 1Meg
rcas vcas vss 1Meg
.ends
"""

OUTPUT_V = np.array([0.5, 1.0, 1.5])
REFERENCE = np.full(3, 10e-6)


def bench_deck(stand_in=STAND_IN, old=None, new=None):
    """The mirror_dc bench around a stand-in mirror, optionally with one line changed."""
    title, body = (ROOT / "benches" / "mirror_dc.sp").read_text().split("\n", 1)
    if old is not None:
        assert old in body
        body = body.replace(old, new)
    return f"{title}\n{stand_in}{body}"


@pytest.mark.parametrize("output_ua, worst_pct, worst_v", [
    ([-39.6, -40.8, -40.2], 2.0, 1.0),
    ([-40.8, -40.2, -39.6], 2.0, 0.5),
    ([-39.6, -40.2, -40.8], 2.0, 1.5),
    ([-38.8, -40.0, -40.8], 3.0, 0.5),
    ([-40.8, -40.0, -38.8], 3.0, 1.5),
])
def test_worst_point_of_the_sweep(output_ua, worst_pct, worst_v):
    error, output_v = ratio_error_pct(OUTPUT_V, np.array(output_ua) * 1e-6, REFERENCE, 2, 8)
    print(f"ratio error {error:.4f} % at {output_v} V")
    assert error == pytest.approx(worst_pct)
    assert output_v == worst_v


def test_exact_ratio_has_no_error():
    error, _ = ratio_error_pct(OUTPUT_V, np.full(3, -30e-6), np.full(3, 20e-6), 2, 3)
    assert error == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("output_ua, reference_ua, message", [
    ([-40.0, 40.0, -40.0], [10.0] * 3, "does not sink current at 1 V"),
    ([-40.0, 0.0, -40.0], [10.0] * 3, "does not sink"),
    ([-40.0] * 3, [10.0, 10.0, -10.0], "reference current"),
    ([-40.0] * 3, [10.0, 0.0, 10.0], "reference current"),
    ([-40.0] * 2, [10.0] * 3, "length"),
])
def test_wrong_sign_or_shape_fails(output_ua, reference_ua, message):
    with pytest.raises(MeasureError, match=message):
        ratio_error_pct(OUTPUT_V, np.array(output_ua) * 1e-6, np.array(reference_ua) * 1e-6, 2, 8)


def test_empty_sweep_fails():
    with pytest.raises(MeasureError, match="no points"):
        ratio_error_pct([], [], [], 2, 8)


@pytest.fixture
def mirror(monkeypatch):
    mirror = SimpleNamespace(references=2, ratio=8)
    monkeypatch.setattr(penvane.cells, "CASCODE_MIRROR", mirror, raising=False)


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = mirror_dc.main()
    output = capsys.readouterr()
    print(output.out + output.err, end="")
    return status, output


def test_bench_on_a_stand_in_mirror(tmp_path, monkeypatch, capsys, mirror):
    ngspice.run(bench_deck(), tmp_path, "mirror_dc")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert output.out == "ratio_error_pct = 0.375\nworst_output_v = 1.5\n"


def test_post_script_fails_without_its_inputs(tmp_path, monkeypatch, capsys, mirror):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mirror_dc.main() != 0
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "mirror_dc.raw is missing" in output.err


def test_post_script_fails_without_the_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.delattr(penvane.cells, "CASCODE_MIRROR", raising=False)
    ngspice.run(bench_deck(), tmp_path, "mirror_dc")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "CASCODE_MIRROR" in output.err


def test_post_script_fails_on_a_sourcing_output(tmp_path, monkeypatch, capsys, mirror):
    stand_in = STAND_IN.replace("fout out vss", "fout vss out")
    ngspice.run(bench_deck(stand_in), tmp_path, "mirror_dc")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert output.out == ""
    assert "does not sink current at 0.5 V" in output.err


def test_post_script_fails_without_a_trace(tmp_path, monkeypatch, capsys, mirror):
    deck = bench_deck(old="v(out) i(vout) i(vref)", new="v(out) i(vout)")
    ngspice.run(deck, tmp_path, "mirror_dc")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "has no trace i(vref)" in output.err
