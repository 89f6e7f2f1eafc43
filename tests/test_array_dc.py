# Systematic error of the unit array
import math
from pathlib import Path

import pytest

from penvane.cells.unit_array import UNIT_ARRAY
from penvane.measure import array_dc
from penvane.measure.array_dc import systematic_error_lsb, unit_errors_lsb
from penvane.measure.raw import MeasureError
from penvane.sim import ngspice

ROOT = Path(__file__).resolve().parent.parent

# Sunk current of every source at 0.35 V (uA): 2.5 uA a unit, with u1 0.3 uA high, b16 0.2 uA low and
# b8 0.1 uA low, so the mean unit stays 2.5 uA
SUNK_UA = {"u1": 80.3, "u2": 80, "u3": 80, "u4": 80, "u5": 80, "u6": 80, "u7": 80, "b16": 39.8,
           "b8": 19.9, "b4": 10, "b2": 5, "b1": 2.5}
EXPECTED_LSB = {net: 0.0 for net in SUNK_UA} | {"u1": 0.12, "b16": -0.08, "b8": -0.04}
SYSTEMATIC_LSB = 0.12


def stand_in(sunk_ua=SUNK_UA):
    """A unit_array subcircuit whose every source port sinks a fixed current to vss."""
    lines = [".param vdd=1.5", f".subckt unit_array {' '.join(UNIT_ARRAY.ports)}"]
    lines += [f"b{net} {net} vss i={current}u" for net, current in sunk_ua.items()]
    lines += ["rgate g vss 73.5k", ".ends"]
    return "\n".join(lines) + "\n"


def bench_deck(sunk_ua=SUNK_UA, old=None, new=None):
    """The array_dc bench around a stand-in array, optionally with one line changed."""
    title, body = (ROOT / "benches" / "array_dc.sp").read_text().split("\n", 1)
    if old is not None:
        assert old in body
        body = body.replace(old, new)
    return f"{title}\n{stand_in(sunk_ua)}{body}"


def as_written(sunk):
    """Currents as ngspice writes them for the drain sources, in amperes."""
    return {net: -current * 1e-6 for net, current in sunk.items()}


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = array_dc.main()
    output = capsys.readouterr()
    print(output.out + output.err, end="")
    return status, output


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_hand_case():
    errors = unit_errors_lsb({"a": -2.2e-6, "b": -0.9e-6, "c": -0.9e-6}, {"a": 2, "b": 1, "c": 1})
    print(f"errors {errors}")
    assert errors == pytest.approx({"a": 0.2, "b": -0.1, "c": -0.1})
    assert systematic_error_lsb({"a": -2.2e-6, "b": -0.9e-6, "c": -0.9e-6},
                                {"a": 2, "b": 1, "c": 1}) == pytest.approx(0.2)


def test_exact_weights_have_no_error():
    figure = systematic_error_lsb({"a": -8e-6, "b": -4e-6, "c": -2e-6}, {"a": 4, "b": 2, "c": 1})
    assert figure == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("sunk", [
    {"a": 1.05, "b": 0.97, "c": 0.98, "d": 1.0},
    {"d": 1.0, "c": 0.98, "b": 0.97, "a": 1.05},
    {"b": 0.97, "a": 1.05, "c": 0.98, "d": 1.0},
])
def test_largest_error_wins_in_any_order(sunk):
    figure = systematic_error_lsb(as_written(sunk), dict.fromkeys(sunk, 1))
    print(f"order {list(sunk)}: {figure:.6g} LSB")
    assert figure == pytest.approx(0.05)


@pytest.mark.parametrize("sunk", [
    {"a": 0.92, "b": 1.05, "c": 1.03},
    {"a": 1.08, "b": 0.95, "c": 0.97},
    {"b": 1.05, "c": 1.03, "a": 0.92},
])
def test_worst_sign_is_the_larger_magnitude(sunk):
    figure = systematic_error_lsb(as_written(sunk), dict.fromkeys(sunk, 1))
    print(f"errors {unit_errors_lsb(as_written(sunk), dict.fromkeys(sunk, 1))}")
    assert figure == pytest.approx(0.08)


@pytest.mark.parametrize("sunk_a, figure", [(1.1001, 0.1001), (1.0999, 0.0999)])
def test_around_the_limit(sunk_a, figure):
    currents = as_written({"a": sunk_a, "b": 4 - sunk_a})
    value = systematic_error_lsb(currents, {"a": 1, "b": 3})
    print(f"a at {sunk_a} uA: {value:.6g} LSB")
    assert value == pytest.approx(figure, rel=1e-9)
    assert (value > 0.1) == (figure > 0.1)


@pytest.mark.parametrize("currents, weights, message", [
    ({"a": -1e-6, "b": 1e-6}, {"a": 1, "b": 1}, "net b does not sink"),
    ({"a": -1e-6, "b": 0.0}, {"a": 1, "b": 1}, "net b does not sink"),
    ({"a": -1e-6, "b": math.nan}, {"a": 1, "b": 1}, "i\\(vb\\) is nan"),
    ({"a": -1e-6, "b": -math.inf}, {"a": 1, "b": 1}, "i\\(vb\\) is -inf"),
    ({"a": -1e-6}, {"a": 1, "b": 1}, "no current for \\['b'\\]"),
    ({"a": -1e-6, "b": -1e-6}, {"a": 1}, "no weight for \\['b'\\]"),
    ({"a": -1e-6, "b": -1e-6}, {"a": 1, "c": 1}, "differ in nets"),
    ({"a": -1e-6, "b": -1e-6}, {"a": 1, "b": 0}, "net b has weight 0"),
    ({"a": -1e-6, "b": -1e-6}, {"a": 1, "b": math.nan}, "net b has weight nan"),
    ({}, {}, "no nets"),
])
def test_bad_inputs_fail(currents, weights, message):
    with pytest.raises(MeasureError, match=message):
        systematic_error_lsb(currents, weights)


def test_weights_of_the_array():
    weights = array_dc.array_weights(UNIT_ARRAY)
    assert list(weights) == [source.name for source in UNIT_ARRAY.sources]
    assert sum(weights.values()) == 255
    assert not any(name.startswith("ref") for name in weights)


def test_bench_on_a_stand_in_array(tmp_path, monkeypatch, capsys):
    ngspice.run(bench_deck(), tmp_path, "array_dc")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert output.err == ""

    # Compare every figure with the hand values, in port order
    values = figures(output.out)
    names = [f"error_{net}_lsb" for net in SUNK_UA] + ["systematic_error_lsb"]
    assert list(values) == names
    for net, expected in EXPECTED_LSB.items():
        assert values[f"error_{net}_lsb"] == pytest.approx(expected, abs=1e-6), net
    assert values["systematic_error_lsb"] == pytest.approx(SYSTEMATIC_LSB, rel=1e-6)
    assert "systematic_error_lsb = 0.12\n" in output.out


def test_post_script_fails_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert array_dc.main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_script_fails_without_the_raw(tmp_path, monkeypatch, capsys):
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert output.out == ""
    assert "array_dc.raw is missing" in output.err


def test_post_script_fails_without_a_trace(tmp_path, monkeypatch, capsys):
    ngspice.run(bench_deck(old=" i(vb1)\n", new="\n"), tmp_path, "array_dc")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert output.out == ""
    assert "has no trace i(vb1)" in output.err


def test_post_script_fails_on_a_sourcing_net(tmp_path, monkeypatch, capsys):
    ngspice.run(bench_deck(SUNK_UA | {"b4": -10}), tmp_path, "array_dc")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert output.out == ""
    assert "net b4 does not sink current" in output.err
