# Settling and edges of the switch drivers
import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from penvane.measure import driver_tr
from penvane.measure.driver_tr import (EDGES, WEIGHTS, cascode_vds_min_v, driver_figures, gate_peak_v,
                                       settling, weight_edges)
from penvane.measure.raw import MeasureError
from penvane.sim import ngspice

from transient_files import run_post, write_raw

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.5

# Full-scale swing of the output model, its 0.5 LSB band (V) and its time constant (ns)
SWING = 637.5e-6 * 500
BAND = SWING / 510
TAU = 500 * 1.2e-12 * 1e9

# Synthetic run on a 5 ps grid up to 40 ns, like the bench
TIME = np.linspace(0, 40e-9, 8001)
NS = TIME * 1e9

# Clock with its rising 50 % points at 0.025, 10.025, 20.025 and 30.025 ns
CLOCK_NS = [0, 0.05, 5, 5.05, 10, 10.05, 15, 15.05, 20, 20.05, 25, 25.05, 30, 30.05, 35, 35.05, 40]
CLOCK = np.interp(NS, CLOCK_NS, [0, 1, 1, 0] * 4 + [0]) * VDD
CLOCK_RISE = (10.025, 30.025)

OTHERS = [weight for weight in WEIGHTS if weight != 32]
FIGURES = (["settle_ns"] + [f"settle_{weight}_ns" for weight in WEIGHTS]
           + [f"latency_{weight}_ns" for weight in WEIGHTS]
           + ["gate_peak_v", "cascode_vds_min_v", "edge_skew_ps"] + [f"skew_{weight}_ps" for weight in OTHERS])

# Cascode source voltage of each weight over a unit drain at 0.6 V, lowest at 32 LSB (V)
CASCODE_CS = {1: 0.9, 2: 0.89, 4: 0.88, 8: 0.87, 16: 0.86, 32: 0.85}


def rc_model(starts=(10.2, 30.2), taus=(TAU, TAU), swing=SWING):
    """Model voltage falling at the first start and rising at the second, each an RC step (ns)."""
    wave = np.full_like(NS, VDD)
    for start, tau, sign in zip(starts, taus, (-1, 1)):
        wave += sign * swing * -np.expm1(-np.clip(NS - start, 0, None) / tau)
    return wave


def rc_settle(tau=TAU):
    """Hand settling time of an RC step, from the old band exit to the new band entry (ns)."""
    return tau * math.log(SWING / BAND) - tau * math.log(SWING / (SWING - BAND))


def error_model(points, values, rising_points=None, rising_values=None):
    """Model voltage from its piecewise linear distance to the new value at each edge (ns, V)."""
    falling = np.interp(NS, points, values)
    if rising_points is None:
        rising_points, rising_values = [point + 20 for point in points], values
    rising = np.interp(NS, rising_points, rising_values)
    wave = np.where(NS < 20, VDD - SWING + falling, VDD - rising)
    return np.where(NS < 10, VDD, wave)


def gate_pair(start=10.0, level=VDD):
    """gp and gn with 100 ps ramps at the two edges, gp reaching level while high."""
    points = [0, start, start + 0.1, start + 20, start + 20.1, 40]
    gp = np.interp(NS, points, [0, 0, level, level, 0, 0])
    return gp, VDD - np.interp(NS, points, [0, 0, VDD, VDD, 0, 0])


def triangle(centre, height):
    """Triangular pulse 200 ps wide at centre (ns)."""
    return height * np.interp(NS, [0, centre - 0.1, centre, centre + 0.1, 40], [0, 0, 1, 0, 0])


def bench_traces(models=None):
    """Every trace of a clean run, with the model voltages of some weights replaced."""
    models = models or {}
    traces = {"time": TIME, "v(clk)": CLOCK}
    for weight in WEIGHTS:
        traces[f"v(gp{weight})"], traces[f"v(gn{weight})"] = gate_pair()
        traces[f"v(model{weight})"] = models[weight] if weight in models else rc_model()
        traces[f"v(xcell{weight}.cs)"] = np.full_like(NS, CASCODE_CS[weight])
        traces[f"v(xcell{weight}.du)"] = np.full_like(NS, 0.6)
    return traces


def shifted(fall_ps=0.0, rise_ps=0.0, taus=(TAU, TAU)):
    """RC model whose 50 % points are late by the given times (ps) against steps of TAU starting at 10.2 ns
    and 30.2 ns."""
    starts = [start + late / 1e3 - (tau - TAU) * math.log(2)
              for start, late, tau in zip((10.2, 30.2), (fall_ps, rise_ps), taus)]
    return rc_model(starts=starts, taus=taus)


def rc_figures(steps):
    """Hand figures of RC models given as {weight: ((fall start, rise start), (fall tau, rise tau))} (ns)."""
    steps = {weight: steps.get(weight, ((10.2, 30.2), (TAU, TAU))) for weight in WEIGHTS}
    halfway = {weight: [start + tau * math.log(2) for start, tau in zip(*steps[weight])] for weight in WEIGHTS}
    expected = {"settle_ns": max(rc_settle(tau) for _, taus in steps.values() for tau in taus)}
    expected |= {f"settle_{weight}_ns": max(rc_settle(tau) for tau in steps[weight][1]) for weight in WEIGHTS}
    expected |= {f"latency_{weight}_ns": max(moment - clock for moment, clock in zip(halfway[weight], CLOCK_RISE))
                 for weight in WEIGHTS}
    skews = {}
    for weight in OTHERS:
        differences = [(moment - other) * 1e3 for moment, other in zip(halfway[weight], halfway[32])]
        skews[f"skew_{weight}_ps"] = max(differences, key=abs)
    expected |= {"gate_peak_v": VDD, "cascode_vds_min_v": 0.25,
                 "edge_skew_ps": max(abs(value) for value in skews.values())}
    return expected | skews


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


# Settling

@pytest.mark.parametrize("tau", [0.3, 0.45, TAU])
def test_rc_step_settles_in_tau_log_of_swing_over_band(tau):
    model = rc_model(taus=(tau, tau))
    for edge, start in zip(EDGES, (10.2, 30.2)):
        leave, settled, old, new = settling(TIME, model, edge, "v(model1)")
        print(f"tau {tau:.3g} ns, edge at {start} ns: leaves at {leave * 1e9:.5f} ns, "
              f"settles at {settled * 1e9:.5f} ns")
        assert leave * 1e9 == pytest.approx(start + tau * math.log(SWING / (SWING - BAND)), abs=1e-4)
        assert settled * 1e9 == pytest.approx(start + tau * math.log(SWING / BAND), abs=1e-4)
        assert abs(new - old) == pytest.approx(SWING, rel=1e-6)
    figure = weight_edges(TIME, CLOCK, model, "v(model1)")
    assert [edge["settle"] * 1e9 for edge in figure] == pytest.approx([rc_settle(tau)] * 2, abs=1e-4)


@pytest.mark.parametrize("delay", [0.1, 0.35, 0.6])
def test_feedthrough_kick_adds_its_delay(delay):
    # Put a 2 mV kick against the step 50 ps after the clock edge, then start the RC step after delay
    kick = 2e-3 * np.interp(NS, [0, 10.05, 10.1, 10.15, 30.05, 30.1, 30.15, 40], [0, 0, 1, 0, 0, -1, 0, 0])
    model = rc_model(starts=(10.05 + delay, 30.05 + delay)) + kick
    leave = 10.05 + 0.05 * BAND / 2e-3
    expected = 10.05 + delay + TAU * math.log(SWING / BAND) - leave
    found = [edge["settle"] * 1e9 for edge in weight_edges(TIME, CLOCK, model, "v(model1)")]
    print(f"kick then a step {delay} ns later: settle {found[0]:.5f} ns and {found[1]:.5f} ns, "
          f"by hand {expected:.5f} ns")
    assert found == pytest.approx([expected] * 2, abs=1e-4)


def test_last_exit_of_a_ringing_step_sets_the_settle_time():
    # Fall from the full swing to 5 mV below the new value, then ring down through it (ns, V)
    points = [0, 10.2, 10.4, 10.7, 11.0, 11.3, 11.6, 11.9, 40]
    error = [SWING, SWING, -5e-3, 3e-3, -1.5e-3, 0.9e-3, -0.4e-3, 0, 0]
    model = error_model(points, error)

    # Leave while falling towards -5 mV, and enter for good on the way down from the 0.9 mV peak
    leave = 10.2 + 0.2 * BAND / (SWING + 5e-3)
    settled = 11.3 + 0.3 * (0.9e-3 - BAND) / 1.3e-3
    found = weight_edges(TIME, CLOCK, model, "v(model1)")
    print(f"ringing step: settle {found[0]['settle'] * 1e9:.5f} ns, by hand {settled - leave:.5f} ns")
    assert [edge["settle"] * 1e9 for edge in found] == pytest.approx([settled - leave] * 2, abs=1e-6)


# Worst edge and weight

@pytest.mark.parametrize("steps", [
    {1: ((10.2, 30.2), (0.6, 0.7)), 32: ((10.2, 30.2), (0.5, 0.55))},
    {1: ((10.2, 30.2), (0.7, 0.6)), 32: ((10.2, 30.2), (0.55, 0.5))},
    {1: ((10.2, 30.2), (0.5, 0.55)), 32: ((10.3, 30.25), (0.6, 0.7))},
    {1: ((10.3, 30.25), (0.55, 0.5)), 32: ((10.2, 30.2), (0.7, 0.6))},
    {4: ((10.2, 30.2), (0.65, 0.62)), 16: ((10.2, 30.2), (0.63, 0.68))},
    {4: ((10.2, 30.2), (0.63, 0.68)), 16: ((10.2, 30.2), (0.65, 0.62))},
    {2: ((10.25, 30.2), (0.66, 0.6)), 8: ((10.2, 30.27), (0.6, 0.64))},
    {2: ((10.2, 30.27), (0.6, 0.64)), 8: ((10.25, 30.2), (0.66, 0.6))},
    {weight: ((10.2, 30.2), (0.6, 0.6)) for weight in WEIGHTS},
])
def test_worst_edge_and_weight_are_taken(steps):
    found = driver_figures(bench_traces({weight: rc_model(*step) for weight, step in steps.items()}))
    print(", ".join(f"{name} {value:.5g}" for name, value in found.items()))
    expected = rc_figures(steps)
    assert list(found) == FIGURES
    skews = [name for name in found if name.endswith("_ps")]
    assert {name: found.pop(name) for name in skews} == pytest.approx({name: expected.pop(name) for name in skews},
                                                                      abs=0.01)
    assert found == pytest.approx(expected, abs=1e-3)


# Skew against 32 LSB

@pytest.mark.parametrize("shifts, signed, worst", [
    ({4: (15, -18)}, {4: -18}, 18),
    ({4: (-18, 15)}, {4: -18}, 18),
    ({4: (18, -15)}, {4: 18}, 18),
    ({4: (-15, 18)}, {4: 18}, 18),
    ({2: (12, 5), 16: (-19, 0)}, {2: 12, 16: -19}, 19),
    ({2: (-19, 0), 16: (12, 5)}, {2: -19, 16: 12}, 19),
    ({1: (0, 7), 8: (0, -6)}, {1: 7, 8: -6}, 7),
    ({1: (0, -6), 8: (0, 7)}, {1: -6, 8: 7}, 7),
    ({32: (10, 0)}, {weight: -10 for weight in OTHERS}, 10),
    ({32: (0, -10)}, {weight: 10 for weight in OTHERS}, 10),
])
def test_skew_is_signed_on_the_worse_edge_and_worst_over_the_weights(shifts, signed, worst):
    found = driver_figures(bench_traces({weight: shifted(*shift) for weight, shift in shifts.items()}))
    print(", ".join(f"{name} {value:.4g}" for name, value in found.items() if name.endswith("_ps")))
    for weight in OTHERS:
        assert found[f"skew_{weight}_ps"] == pytest.approx(signed.get(weight, 0), abs=0.01), weight
    assert found["edge_skew_ps"] == pytest.approx(worst, abs=0.01)


def test_equal_edges_give_a_skew_of_zero_not_minus_zero():
    found = driver_figures(bench_traces())
    assert [f"{found[f'skew_{weight}_ps']:.6g}" for weight in OTHERS] == ["0"] * len(OTHERS)
    assert f"{found['edge_skew_ps']:.6g}" == "0"


# Gate peak

@pytest.mark.parametrize("name, centre, height, peak", [
    ("v(gp1)", 10.1, 0.2, 1.7),
    ("v(gn1)", 30.1, 0.25, 1.75),
    ("v(gp32)", 10.1, 0.22, 1.72),
    ("v(gn32)", 39.9, 0.15, 1.65),
    ("v(gn1)", 0.5, 0.5, VDD),
    ("v(gn32)", 0.8, 0.6, VDD),
    ("v(gn32)", 1.0, 0.3, 1.8),
    ("v(gp2)", 20.0, 0.18, 1.68),
    ("v(gn4)", 35.0, 0.21, 1.71),
    ("v(gp8)", 15.0, 0.23, 1.73),
    ("v(gn16)", 5.0, 0.24, 1.74),
])
def test_gate_peak_is_the_highest_gate_after_1_ns(name, centre, height, peak):
    traces = bench_traces()
    traces[name] = traces[name] + triangle(centre, height)
    found = gate_peak_v(TIME, {gate: traces[gate] for gate in driver_tr.GATES})
    print(f"{name} {height} V over at {centre} ns: gate peak {found:.4f} V")
    assert found == pytest.approx(peak, abs=1e-9)


@pytest.mark.parametrize("lower, higher", [("v(gp1)", "v(gp32)"), ("v(gp8)", "v(gp2)"), ("v(gp16)", "v(gp4)")])
def test_gate_peak_takes_the_higher_weight_in_both_orders(lower, higher):
    traces = bench_traces()
    traces[lower] = gate_pair(level=1.62)[0]
    traces[higher] = gate_pair(level=1.68)[0]
    assert driver_figures(traces)["gate_peak_v"] == pytest.approx(1.68)
    traces[lower], traces[higher] = traces[higher], traces[lower]
    assert driver_figures(traces)["gate_peak_v"] == pytest.approx(1.68)


# Cascode drain-source voltage

@pytest.mark.parametrize("name, centre, depth, lowest", [
    ("v(xcell1.cs)", 10.3, 0.12, 0.18),
    ("v(xcell1.cs)", 9.5, 0.2, 0.1),
    ("v(xcell1.du)", 31.0, -0.2, 0.1),
    ("v(xcell32.cs)", 19.8, 0.05, 0.2),
    ("v(xcell32.du)", 30.2, -0.13, 0.12),
    ("v(xcell1.cs)", 25.0, 0.2, 0.25),
    ("v(xcell32.du)", 5.0, -0.2, 0.25),
    ("v(xcell32.cs)", 9.0, 0.2, 0.25),
    ("v(xcell2.cs)", 10.5, 0.15, 0.14),
    ("v(xcell8.du)", 33.0, -0.1, 0.17),
    ("v(xcell16.cs)", 38.0, 0.08, 0.18),
])
def test_cascode_voltage_is_the_lowest_through_and_after_each_edge(name, centre, depth, lowest):
    traces = bench_traces()
    traces[name] = traces[name] - triangle(centre, depth)
    found = driver_figures(traces)["cascode_vds_min_v"]
    print(f"{name} moved by {depth} V at {centre} ns: lowest cascode voltage {found:.4f} V")
    assert found == pytest.approx(lowest, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1, 32), (4, 16), (2, 8)])
@pytest.mark.parametrize("low, high", [(0.2, 0.22), (0.22, 0.2)])
def test_cascode_voltage_takes_the_lower_weight_in_both_orders(first, second, low, high):
    traces = bench_traces()
    traces[f"v(xcell{first}.cs)"] = np.full_like(NS, 0.6 + low)
    traces[f"v(xcell{second}.cs)"] = np.full_like(NS, 0.6 + high)
    assert driver_figures(traces)["cascode_vds_min_v"] == pytest.approx(min(low, high))
    assert cascode_vds_min_v(TIME, traces[f"v(xcell{first}.cs)"], traces[f"v(xcell{first}.du)"],
                             f"{first} LSB") == pytest.approx(low)


# Figures past the limits

@pytest.mark.parametrize("slow, late", [(1, 2), (8, 16), (32, 4)])
def test_figures_just_past_the_limits_are_still_figures(slow, late):
    # Settle in 4.51 ns on one weight's rising edge and switch another weight 20.1 ps early
    tau = 4.51 / math.log((SWING - BAND) / BAND)
    models = {slow: shifted(taus=(TAU, tau)), late: shifted(fall_ps=-20.1)}
    traces = bench_traces(models)
    traces["v(gn32)"] = traces["v(gn32)"] + triangle(35.0, 0.31)
    traces["v(xcell1.du)"] = traces["v(xcell1.du)"] + triangle(11.0, 0.151)
    found = driver_figures(traces)
    print(", ".join(f"{name} {value:.5g}" for name, value in found.items()))
    assert found["settle_ns"] == pytest.approx(4.51, abs=1e-3)
    assert found[f"settle_{slow}_ns"] == pytest.approx(4.51, abs=1e-3)
    assert found["edge_skew_ps"] == pytest.approx(20.1, abs=0.01)
    if late != 32:
        assert found[f"skew_{late}_ps"] == pytest.approx(-20.1, abs=0.01)
    assert found["gate_peak_v"] == pytest.approx(1.81)
    assert found["cascode_vds_min_v"] == pytest.approx(0.149)


def test_figures_just_inside_the_limits():
    tau = 4.49 / math.log((SWING - BAND) / BAND)
    found = driver_figures(bench_traces({16: shifted(taus=(tau, TAU)), 32: shifted(rise_ps=19.9)}))
    assert found["settle_ns"] == pytest.approx(4.49, abs=1e-3)
    assert found["edge_skew_ps"] == pytest.approx(19.9, abs=0.01)
    assert found["skew_16_ps"] == pytest.approx(-19.9, abs=0.01)


# Broken waveforms

def drift(wave):
    return wave - np.interp(NS, [0, 25, 29.9, 40], [0, 0, 5e-3, 5e-3])


def too_early(wave):
    return np.where(NS < 20, VDD - SWING * np.interp(NS, [0, 9.92, 10.04, 40], [0, 0, 1, 1]), wave)


def big_ring(wave):
    return error_model([0, 10.2, 10.4, 10.7, 11.5, 40], [SWING, SWING, -0.6 * SWING, 0.55 * SWING, 0, 0])


@pytest.mark.parametrize("change, message", [
    (lambda wave: np.full_like(wave, VDD), r"v\(model32\) never leaves 0.5 LSB of its old value of 1.5 V "
                                           "between 10 ns and 29.9 ns"),
    (lambda wave: VDD - triangle(12, 0.1), r"v\(model32\) leaves its old value of 1.5 V but ends within 1 LSB"),
    (drift, r"v\(model32\) never settles"),
    (too_early, r"v\(model32\) does not cross 1.341 V between 10 ns and 29.9 ns"),
    (lambda wave: np.where(NS < 20, VDD - SWING * (NS > 9.92), wave), "already within 0.5 LSB of its new value"),
    (big_ring, r"v\(model32\) crosses 1.341 V 3 times between 10 ns and 29.9 ns"),
    (lambda wave: 2 * VDD - wave, r"v\(model32\) rises through 1.659 V between 10 ns and 29.9 ns, but should fall"),
    (lambda wave: np.where(NS > 33.001, np.nan, wave), r"v\(model32\) is nan at point 6601"),
    (lambda wave: wave[:-1], r"v\(model32\) has 8000 points, time 8001"),
])
def test_broken_model_fails(change, message):
    traces = bench_traces()
    traces["v(model32)"] = change(traces["v(model32)"])
    with pytest.raises(MeasureError, match=message):
        driver_figures(traces)


@pytest.mark.parametrize("weight", OTHERS)
def test_broken_model_of_any_weight_fails(weight):
    traces = bench_traces({weight: np.full_like(NS, VDD)})
    with pytest.raises(MeasureError, match=rf"v\(model{weight}\) never leaves"):
        driver_figures(traces)


@pytest.mark.parametrize("name, change, message", [
    ("v(clk)", lambda wave: np.where(NS > 9, 0.0, wave), r"v\(clk\) does not cross 0.75 V between 9 ns and 11 ns"),
    ("time", lambda wave: wave[::-1], "time does not increase"),
    ("v(gn1)", lambda wave: np.where(NS > 3.001, np.inf, wave), r"v\(gn1\) is inf at point 601"),
    ("v(xcell32.du)", lambda wave: np.where(NS > 35, np.nan, wave), r"v\(xcell32.cs\) - v\(xcell32.du\) is nan"),
])
def test_broken_trace_fails(name, change, message):
    traces = bench_traces()
    traces[name] = change(traces[name])
    with pytest.raises(MeasureError, match=message):
        driver_figures(traces)


def test_short_run_fails():
    short = {name: wave[NS <= 39.5] for name, wave in bench_traces().items()}
    with pytest.raises(MeasureError, match="runs from 0 ns to 39.5 ns and misses 39.9 ns"):
        driver_figures(short)
    with pytest.raises(MeasureError, match="ends at 0.5 ns, before the gate peak search starts at 1 ns"):
        gate_peak_v(TIME[NS <= 0.5], {"v(gp1)": CLOCK[NS <= 0.5]})


# Post script

def test_post_script_on_a_synthetic_run(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "driver_tr.raw", bench_traces())
    status, output = run_post(driver_tr.main, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert output.err == ""
    found = figures(output.out)
    assert list(found) == FIGURES
    assert found["settle_ns"] == pytest.approx(rc_settle(), abs=1e-4)
    assert found["latency_1_ns"] == pytest.approx(10.2 + TAU * math.log(2) - 10.025, abs=1e-4)
    assert found["edge_skew_ps"] == pytest.approx(0, abs=1e-6)
    assert found["cascode_vds_min_v"] == pytest.approx(0.25)


def test_post_script_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert driver_tr.main() != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    status, output = run_post(driver_tr.main, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert output.out == ""
    assert "driver_tr.raw is missing" in output.err


def without(name):
    traces = bench_traces()
    del traces[name]
    return traces


def with_nan(name, index):
    traces = bench_traces()
    traces[name] = traces[name].copy()
    traces[name][index] = np.nan
    return traces


@pytest.mark.parametrize("traces, message", [
    (without("v(xcell32.du)"), r"driver_tr.raw has no trace v\(xcell32.du\)"),
    (without("v(model1)"), r"driver_tr.raw has no trace v\(model1\)"),
    (with_nan("v(model1)", 4000), r"v\(model1\) is nan at point 4000"),
    (with_nan("v(gp32)", 12), r"v\(gp32\) is nan at point 12"),
    (without("v(model2)"), r"driver_tr.raw has no trace v\(model2\)"),
    (without("v(gn8)"), r"driver_tr.raw has no trace v\(gn8\)"),
    (without("v(xcell16.cs)"), r"driver_tr.raw has no trace v\(xcell16.cs\)"),
    (without("v(xcell4.du)"), r"driver_tr.raw has no trace v\(xcell4.du\)"),
    (bench_traces({32: np.full_like(NS, VDD)}), r"v\(model32\) never leaves"),
    (bench_traces({8: 2 * VDD - rc_model()}), r"v\(model8\) rises through"),
])
def test_post_script_fails_on_a_broken_run(tmp_path, monkeypatch, capsys, traces, message):
    write_raw(tmp_path / "driver_tr.raw", traces)
    status, output = run_post(driver_tr.main, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert output.out == ""
    assert output.err.startswith("driver_tr: ")
    assert re.search(message, output.err)


def test_post_script_fails_on_a_garbled_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "driver_tr.raw").write_bytes(b"Title: driver_tr\n\x00\x17garbage\xff" * 20)
    status, output = run_post(driver_tr.main, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert output.out == ""
    assert "driver_tr.raw is unreadable" in output.err


# Bench on stand-in drivers and cells

# Stand-in driver that samples d while the clock is high and slews each gate into 1 pF at a fixed rate, and
# stand-in cell that steers its current to outp in proportion to gp and holds cs and the unit drain fixed
DRIVER = """.subckt switch_driver_{weight} d clk gp gn vdd vss
ssample d q clk vss sample
cq q vss 10f
bgp vss gp i = {slew} * tanh((v(q, vss) - v(gp, vss)) / 10m)
bgn vss gn i = {slew} * tanh((v(vdd, q) - v(gn, vss)) / 10m)
cgp gp vss 1p
cgn gn vss 1p
.model sample sw vt={{vdd/2}} ron=100 roff=1e12
.ends
"""

CELL = """.subckt {name} outp outn gp gn iref vdda vss
rref iref vss 10k
bp outp vss i = {current} * max(0, min(1, v(gp, vss) / v(vdda, vss)))
bn outn vss i = {current} * max(0, min(1, v(gn, vss) / v(vdda, vss)))
vcs cs vss {cs}
vdu du vss {du}
.ends
"""


def stand_ins(ramps, cascodes):
    """Stand-in drivers with the given gate ramps (s) and cells with the given cs and unit drain voltages (V)."""
    drivers = "".join(DRIVER.format(weight=weight, slew=f"{VDD * 1e-12 / ramps[weight]:.6g}") for weight in WEIGHTS)
    cells = "".join(CELL.format(name="current_cell" if weight == 1 else f"current_cell_{weight}",
                                current=f"{2.5 * weight:g}u", cs=cascodes[weight][0], du=cascodes[weight][1])
                    for weight in WEIGHTS)
    return drivers + cells


def bench_deck(ramps, cascodes):
    title, body = (ROOT / "benches" / "driver_tr.sp").read_text().split("\n", 1)
    return f"{title}\n.param vdd={VDD}\n{stand_ins(ramps, cascodes)}{body}"


def test_deck_is_written_by_its_script():
    script = importlib.util.spec_from_file_location("make_driver_tr", ROOT / "benches" / "make_driver_tr.py")
    module = importlib.util.module_from_spec(script)
    script.loader.exec_module(module)
    text = (ROOT / "benches" / "driver_tr.sp").read_text()
    assert text == module.deck(), "benches/driver_tr.sp is stale; run benches/make_driver_tr.py"
    for weight in WEIGHTS:
        assert f" switch_driver_{weight}\n" in text
        assert f"v(model{weight})" in text


RAMPS_PS = {1: 100, 2: 100, 4: 100, 8: 100, 16: 100, 32: 100}
CASCODES = {weight: (CASCODE_CS[weight], 0.6) for weight in WEIGHTS}


@pytest.mark.parametrize("ramps_ps, cascodes", [
    (RAMPS_PS, CASCODES),
    (RAMPS_PS | {1: 200}, CASCODES | {4: (0.8, 0.6)}),
    (RAMPS_PS | {32: 200, 8: 160}, CASCODES | {16: (0.9, 0.65)}),
])
def test_bench_on_stand_ins_settles_with_the_output_pole(tmp_path, monkeypatch, capsys, ramps_ps, cascodes):
    ramps = {weight: ramp * 1e-12 for weight, ramp in ramps_ps.items()}
    ngspice.run(bench_deck(ramps, cascodes), tmp_path, "driver_tr")
    status, output = run_post(driver_tr.main, tmp_path, monkeypatch, capsys)
    assert status == 0
    found = figures(output.out)
    assert list(found) == FIGURES
    print(f"stand-ins with gate ramps of {ramps_ps} ps simulated")

    # Once its ramp is over, the model follows a step delayed by half the ramp into 500 ohm and 1.2 pF
    settle = {weight: TAU * math.log(510) + ramp * 1e9 / 2 for weight, ramp in ramps.items()}
    latency = {weight: TAU * math.log(2) + ramp * 1e9 / 2 for weight, ramp in ramps.items()}
    print("RC model: " + ", ".join(f"{weight} LSB settles in {settle[weight]:.4f} ns" for weight in WEIGHTS))
    assert found["settle_ns"] == pytest.approx(max(settle.values()), rel=0.1)
    for weight in WEIGHTS:
        assert found[f"settle_{weight}_ns"] == pytest.approx(settle[weight], rel=0.1)
        assert found[f"latency_{weight}_ns"] == pytest.approx(latency[weight], rel=0.1)

    # Check the skew from the ramps and the static voltages of the stand-ins
    for weight in OTHERS:
        skew = (ramps_ps[weight] - ramps_ps[32]) / 2
        assert found[f"skew_{weight}_ps"] == pytest.approx(skew, abs=max(0.5, 0.1 * abs(skew))), weight
    worst = max(abs(ramps_ps[weight] - ramps_ps[32]) / 2 for weight in OTHERS)
    assert found["edge_skew_ps"] == pytest.approx(worst, abs=max(0.5, 0.1 * worst))
    assert found["gate_peak_v"] == pytest.approx(VDD, abs=5e-3)
    assert found["cascode_vds_min_v"] == pytest.approx(min(cs - du for cs, du in cascodes.values()), abs=1e-6)
