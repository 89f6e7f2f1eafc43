# Gate to current skew of the switch pair
import re
from pathlib import Path

import numpy as np
import pytest

from penvane.measure import switch_mc
from penvane.measure.raw import MeasureError
from penvane.measure.switch_mc import gate_cross_time, rising_crossings, skew_ps, split_time
from penvane.sim import ngspice

ROOT = Path(__file__).resolve().parent.parent

# Pair that steers 10 uA in proportion to the gate difference plus a shift, full at 0.6 V
STAND_IN = """.param vdd=1.5 shift=0
.subckt current_cell outp outn gp gn iref vdda vss
rref iref vss 10k
bp outp vss i = 5u * (1 + max(-1, min(1, (v(gp, gn) + {shift}) / 0.6)))
bn outn vss i = 5u * (1 - max(-1, min(1, (v(gp, gn) + {shift}) / 0.6)))
rgp gp vss 1Meg
rgn gn vss 1Meg
.ends
"""

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
GATE_P = np.array([0.9, 0.9, 1.2, 1.5, 1.5])
GATE_N = np.array([1.5, 1.2, 1.0, 0.9, 0.9])


def bench_deck(shift=0.0):
    """The switch_mc bench around a stand-in pair."""
    title, body = (ROOT / "benches" / "switch_mc.sp").read_text().split("\n", 1)
    return f"{title}\n{STAND_IN.replace('shift=0', f'shift={shift}')}{body}"


def changed(deck, old, new):
    assert old in deck
    return deck.replace(old, new)


def source_currents(difference_ua):
    """i(voutp) and i(voutn) of a 10 uA pair with outp minus outn given in uA."""
    difference = np.asarray(difference_ua) * 1e-6
    return -(5e-6 + difference / 2), -(5e-6 - difference / 2)


def test_crossings_interpolate_between_samples():
    assert rising_crossings(TIME, [-2.0, -1.0, 1.0, 2.0, 3.0]) == pytest.approx([1.5e-9])
    assert rising_crossings(TIME, [-1.0, 0.0, -3.0, 1.0, -1.0]) == pytest.approx([1e-9, 2.75e-9])
    assert rising_crossings(TIME, [1.0, -1.0, -1.0, -1.0, -1.0]).size == 0


def test_gate_crossing_is_the_first():
    assert gate_cross_time(TIME, GATE_P, GATE_N) == pytest.approx(1.6e-9)
    bounce_p, bounce_n = [0.9, 1.5, 0.9, 1.5, 1.5], [1.5, 0.9, 1.5, 0.9, 0.9]
    assert gate_cross_time(TIME, bounce_p, bounce_n) == pytest.approx(0.5e-9)
    assert gate_cross_time(TIME, [0.9, 1.2, 0.9, 1.2, 0.9], [1.0] * 5) == pytest.approx(1e-9 / 3)


def test_split_is_the_last():
    assert split_time(TIME, *source_currents([-10, -10, -2, 6, 10])) == pytest.approx(2.25e-9)
    assert split_time(TIME, *source_currents([-10, 2, -2, 6, 10])) == pytest.approx(2.25e-9)


@pytest.mark.parametrize("difference_ua, skew", [
    ([-10, -10, -2, 6, 10], 650.0),
    ([-10, 10, 10, 10, 10], -1100.0),
    ([-10, -10, -10, -10, 10], 1900.0),
])
def test_skew_keeps_its_sign(difference_ua, skew):
    value, gate, split = skew_ps(TIME, GATE_P, GATE_N, *source_currents(difference_ua))
    print(f"skew {value:.1f} ps, gates cross at {gate:.3f} ns, current splits at {split:.3f} ns")
    assert value == pytest.approx(skew)
    assert gate == pytest.approx(1.6)
    assert split == pytest.approx(1.6 + skew / 1000)


@pytest.mark.parametrize("gate_p, gate_n, message", [
    (GATE_N, GATE_P, "starts at 0.6 V"),
    ([1.5] * 5, [1.5] * 5, "starts at 0 V"),
    ([0.9] * 5, [1.5] * 5, "do not cross"),
    (GATE_P[:4], GATE_N[:4], "length"),
])
def test_gate_crossing_fails_without_an_edge(gate_p, gate_n, message):
    with pytest.raises(MeasureError, match=message):
        gate_cross_time(TIME, gate_p, gate_n)


@pytest.mark.parametrize("difference_ua, message", [
    ([10, 10, -10, 10, 10], "start in outn"),
    ([0, -10, 10, 10, 10], "start in outn"),
    ([-10, -10, 10, 10, -10], "end in outp"),
    ([-10, -10, 10, 10, 0], "end in outp"),
])
def test_split_fails_without_a_switch(difference_ua, message):
    with pytest.raises(MeasureError, match=message):
        split_time(TIME, *source_currents(difference_ua))


def test_time_must_not_run_back():
    with pytest.raises(MeasureError, match="time"):
        gate_cross_time(TIME[::-1], GATE_P, GATE_N)
    with pytest.raises(MeasureError, match="at least 2 points"):
        gate_cross_time(TIME[:1], GATE_P[:1], GATE_N[:1])


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = switch_mc.main()
    output = capsys.readouterr()
    print(output.out + output.err, end="")
    return status, output


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


@pytest.mark.parametrize("shift, skew", [(-0.08, 10.0), (0.08, -10.0), (0.0, 0.0)])
def test_bench_on_a_stand_in_pair(tmp_path, monkeypatch, capsys, shift, skew):
    ngspice.run(bench_deck(shift), tmp_path, "switch_mc")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures(output.out) == pytest.approx(
        {"skew_ps": skew, "gate_cross_ns": 1.075, "split_ns": 1.075 + skew / 1000}, abs=0.01)


def test_post_script_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert switch_mc.main() != 0
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "switch_mc.raw is missing" in output.err


@pytest.mark.parametrize("old, new, message", [
    ("i(voutp) i(voutn)", "i(voutp)", r"no trace i\(voutn\)"),
    ("tran 0.5p 1.8n 0.8n", "tran 0.5p 1n 0.8n", "do not cross"),
    ("tran 0.5p 1.8n 0.8n", "tran 0.5p 1.8n 1.1n", "starts at"),
    ("bp outp vss", "bp vss outp", "does not end in outp"),
])
def test_post_script_fails_on_a_broken_run(tmp_path, monkeypatch, capsys, old, new, message):
    ngspice.run(changed(bench_deck(), old, new), tmp_path, "switch_mc")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert output.out == ""
    assert re.search(message, output.err)
