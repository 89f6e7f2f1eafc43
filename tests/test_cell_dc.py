# Output resistance, compliance and headroom of the switched current cell
import re
from pathlib import Path

import numpy as np
import pytest

from penvane.measure import cell_dc
from penvane.measure.cell_dc import compliance_v, headroom, output_resistance_mohm, supply_v
from penvane.measure.raw import MeasureError
from penvane.sim import ngspice

ROOT = Path(__file__).resolve().parent.parent

# Cell of 10 uA plus 5 nA/V2 times the output squared, cs at half the output, du at a quarter,
# vcas at 0.6 of the supply
STAND_IN = """.param vdd=1.5
.subckt current_cell outp outn gp gn iref vdda vss
rref iref vss 10k
bout outp vss i = 10u + 5n * v(outp, vss) * v(outp, vss)
ecs cs vss outp vss 0.5
edu du vss outp vss 0.25
evcas vcas vss vdda vss 0.6
routn outn vss 1Meg
rgp gp vss 1Meg
rgn gn vss 1Meg
.ends
"""

# The bench as written, on the stand-in cell
TITLE, BODY = (ROOT / "benches" / "cell_dc.sp").read_text().split("\n", 1)
DECK = f"{TITLE}\n{STAND_IN}{BODY}"

FIGURES = {
    "rout_mohm": 1 / (2 * 5e-9 * 1.181) / 1e6,
    "compliance_v": (2.25 - 0.001 * 10.01125e-6 / 5e-9) ** 0.5,
    "cs_v": 0.5905, "unit_drain_v": 0.29525, "vcas_v": 0.9, "cascode_vds_v": 0.29525,
    "min_output_v": 1.181,
}

SWEEP_V = np.array([0.6, 0.7, 0.8, 0.9, 1.0])


def changed(deck, old, new):
    assert old in deck
    return deck.replace(old, new)


@pytest.mark.parametrize("current_na, compliance", [
    ([990.0, 998.5, 999.0, 999.5, 1000.0], 0.8),
    ([990.0, 998.5, 998.99, 999.5, 1000.0], 0.8 + 0.1 * 0.01 / 0.51),
    ([990.0, 999.0, 999.0, 999.5, 1000.0], 0.7),
    ([1000.0, 990.0, 999.5, 1000.0, 1000.0], 0.7 + 0.1 * 9 / 9.5),
    ([1010.0, 1001.5, 1000.5, 1000.0, 1000.0], 0.75),
])
def test_compliance_at_the_band_edge(current_na, compliance):
    value = compliance_v(SWEEP_V, -np.array(current_na))
    print(f"compliance {value:.6f} V")
    assert value == pytest.approx(compliance, abs=1e-9)


@pytest.mark.parametrize("output_v, current_na, message", [
    (SWEEP_V, [999.0, 999.5, 999.5, 999.5, 1000.0], "does not reach the compliance"),
    (SWEEP_V, [990.0, 995.0, 1000.0, 1000.0, -1000.0], "does not sink current at 1 V"),
    (SWEEP_V, [990.0, 995.0, 1000.0, 1000.0, 0.0], "does not sink"),
    (SWEEP_V[::-1], [1000.0, 1000.0, 1000.0, 995.0, 990.0], "does not increase"),
    ([0.6, 0.7, 0.7, 0.9, 1.0], [990.0, 995.0, 1000.0, 1000.0, 1000.0], "does not increase"),
    ([1.0], [1000.0], "at least 2 points"),
    (SWEEP_V, [990.0, 995.0, 1000.0, 1000.0], "length"),
])
def test_compliance_fails_on_a_bad_sweep(output_v, current_na, message):
    with pytest.raises(MeasureError, match=message):
        compliance_v(output_v, -np.array(current_na))


def test_supply_is_the_last_point():
    assert supply_v(SWEEP_V) == 1.0


@pytest.mark.parametrize("outp_v, voutp_current, rout", [
    ([1 + 0j], [-5e-9 + 1e-12j], 200.0),
    ([1 + 0j], [-4e-9 - 3e-9j], 250.0),
    ([0.5 + 0j], [-2.5e-9 + 0j], 200.0),
])
def test_output_resistance_from_the_ac_point(outp_v, voutp_current, rout):
    value = output_resistance_mohm([1.0], outp_v, voutp_current)
    print(f"output resistance {value:.3f} Mohm")
    assert value == pytest.approx(rout)


@pytest.mark.parametrize("frequency, outp_v, voutp_current, message", [
    ([1.0, 10.0], [1, 1], [-5e-9, -5e-9], "2 points"),
    ([], [], [], "0 points"),
    ([1.0], [1], [5e-9], "conductance"),
    ([1.0], [1], [0j], "conductance"),
    ([1.0], [1], [5e-9 - 5e-9j], "conductance"),
    ([1.0], [0], [-5e-9], "no AC voltage"),
])
def test_output_resistance_fails_on_a_bad_ac_point(frequency, outp_v, voutp_current, message):
    with pytest.raises(MeasureError, match=message):
        output_resistance_mohm(frequency, outp_v, voutp_current)


def test_headroom_at_the_minimum_output():
    levels = headroom(SWEEP_V, [0.40, 0.42, 0.44, 0.46, 0.48], [0.20, 0.20, 0.22, 0.22, 0.24],
                      [0.9] * 5, 0.85)
    print(levels)
    assert levels == pytest.approx({"cs_v": 0.45, "unit_drain_v": 0.22, "vcas_v": 0.9,
                                    "cascode_vds_v": 0.23, "min_output_v": 0.85})


@pytest.mark.parametrize("minimum", [0.59, 1.01])
def test_headroom_outside_the_sweep_fails(minimum):
    with pytest.raises(MeasureError, match="outside the sweep"):
        headroom(SWEEP_V, SWEEP_V, SWEEP_V, SWEEP_V, minimum)


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = cell_dc.main()
    output = capsys.readouterr()
    print(output.out + output.err, end="")
    return status, output


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


def test_bench_on_a_stand_in_cell(tmp_path, monkeypatch, capsys):
    ngspice.run(DECK, tmp_path, "cell_dc")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures(output.out) == pytest.approx(FIGURES, abs=1e-4)


def test_post_script_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cell_dc.main() != 0
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "cell_dc_sweep.raw is missing" in output.err

    ngspice.run(DECK, tmp_path, "cell_dc")
    (tmp_path / "cell_dc_ac.raw").unlink()
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "cell_dc_ac.raw is missing" in output.err


@pytest.mark.parametrize("old, new, message", [
    ("bout outp vss", "bout vss outp", "does not sink"),
    ("ac lin 1 1 1", "ac dec 1 1 10", "2 points"),
    ("v(xdut.du) v(xdut.vcas)", "v(xdut.vcas)", r"no trace v\(xdut.du\)"),
    ("dc voutp 0 $&top", "dc voutp 1.2 $&top", "does not reach the compliance"),
    ("dc voutp 0 $&top 0.005", "dc voutp $&top 0 -0.005", "does not increase"),
])
def test_post_script_fails_on_a_broken_run(tmp_path, monkeypatch, capsys, old, new, message):
    ngspice.run(changed(DECK, old, new), tmp_path, "cell_dc")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert output.out == ""
    assert re.search(message, output.err)
