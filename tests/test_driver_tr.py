# Settling and edges of the switch drivers
import math
import re
from pathlib import Path

import numpy as np
import pytest

from penvane.measure import driver_tr
from penvane.measure.driver_tr import (EDGES, cascode_vds_min_v, driver_figures, gate_peak_v, settling,
                                       weight_edges)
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

FIGURES = ["settle_ns", "settle_1_ns", "settle_32_ns", "latency_1_ns", "latency_32_ns", "gate_peak_v",
           "cascode_vds_min_v", "edge_skew_ps"]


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


def bench_traces(model1=None, model32=None):
    """Every trace of a clean run with 1 LSB and 32 LSB cascode voltages of 0.3 V and 0.25 V."""
    gp1, gn1 = gate_pair()
    gp32, gn32 = gate_pair()
    return {"time": TIME, "v(clk)": CLOCK, "v(gp1)": gp1, "v(gn1)": gn1,
            "v(model1)": rc_model() if model1 is None else model1,
            "v(xcell1.cs)": np.full_like(NS, 0.9), "v(xcell1.du)": np.full_like(NS, 0.6),
            "v(gp32)": gp32, "v(gn32)": gn32,
            "v(model32)": rc_model() if model32 is None else model32,
            "v(xcell32.cs)": np.full_like(NS, 0.85), "v(xcell32.du)": np.full_like(NS, 0.6)}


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


# Worse edge and weight

@pytest.mark.parametrize("taus, starts", [
    ((0.6, 0.7, 0.5, 0.55), (10.2, 30.2, 10.2, 30.2)),
    ((0.7, 0.6, 0.55, 0.5), (10.2, 30.2, 10.2, 30.2)),
    ((0.5, 0.55, 0.6, 0.7), (10.2, 30.2, 10.3, 30.25)),
    ((0.55, 0.5, 0.7, 0.6), (10.3, 30.25, 10.2, 30.2)),
    ((0.6, 0.6, 0.6, 0.6), (10.2, 30.2, 10.2, 30.2)),
])
def test_worse_edge_and_weight_are_taken(taus, starts):
    one = rc_model(starts[:2], taus[:2])
    many = rc_model(starts[2:], taus[2:])
    found = driver_figures(bench_traces(one, many))
    print(", ".join(f"{name} {value:.5g}" for name, value in found.items()))

    # Work out each figure from the RC steps and the clock
    halfway = [start + tau * math.log(2) for start, tau in zip(starts, taus)]
    latency = [moment - clock for moment, clock in zip(halfway, CLOCK_RISE * 2)]
    expected = {"settle_ns": max(rc_settle(tau) for tau in taus),
                "settle_1_ns": max(rc_settle(tau) for tau in taus[:2]),
                "settle_32_ns": max(rc_settle(tau) for tau in taus[2:]),
                "latency_1_ns": max(latency[:2]), "latency_32_ns": max(latency[2:]),
                "gate_peak_v": VDD, "cascode_vds_min_v": 0.25,
                "edge_skew_ps": max(abs(halfway[0] - halfway[2]), abs(halfway[1] - halfway[3])) * 1e3}
    assert list(found) == FIGURES
    assert found.pop("edge_skew_ps") == pytest.approx(expected.pop("edge_skew_ps"), abs=0.01)
    assert found == pytest.approx(expected, abs=1e-3)


# Gate peak

@pytest.mark.parametrize("name, centre, height, peak", [
    ("v(gp1)", 10.1, 0.2, 1.7),
    ("v(gn1)", 30.1, 0.25, 1.75),
    ("v(gp32)", 10.1, 0.22, 1.72),
    ("v(gn32)", 39.9, 0.15, 1.65),
    ("v(gn1)", 0.5, 0.5, VDD),
    ("v(gn32)", 0.8, 0.6, VDD),
    ("v(gn32)", 1.0, 0.3, 1.8),
])
def test_gate_peak_is_the_highest_gate_after_1_ns(name, centre, height, peak):
    traces = bench_traces()
    traces[name] = traces[name] + triangle(centre, height)
    found = gate_peak_v(TIME, {gate: traces[gate] for gate in driver_tr.GATES})
    print(f"{name} {height} V over at {centre} ns: gate peak {found:.4f} V")
    assert found == pytest.approx(peak, abs=1e-9)


def test_gate_peak_takes_the_higher_weight_in_both_orders():
    traces = bench_traces()
    traces["v(gp1)"] = gate_pair(level=1.62)[0]
    traces["v(gp32)"] = gate_pair(level=1.68)[0]
    assert driver_figures(traces)["gate_peak_v"] == pytest.approx(1.68)
    traces["v(gp1)"], traces["v(gp32)"] = traces["v(gp32)"], traces["v(gp1)"]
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
])
def test_cascode_voltage_is_the_lowest_through_and_after_each_edge(name, centre, depth, lowest):
    traces = bench_traces()
    traces[name] = traces[name] - triangle(centre, depth)
    found = driver_figures(traces)["cascode_vds_min_v"]
    print(f"{name} moved by {depth} V at {centre} ns: lowest cascode voltage {found:.4f} V")
    assert found == pytest.approx(lowest, abs=1e-9)


@pytest.mark.parametrize("one, many, lowest", [((0.9, 0.6), (0.85, 0.6), 0.25), ((0.8, 0.6), (0.85, 0.6), 0.2)])
def test_cascode_voltage_takes_the_lower_weight_in_both_orders(one, many, lowest):
    traces = bench_traces()
    traces["v(xcell1.cs)"], traces["v(xcell1.du)"] = np.full_like(NS, one[0]), np.full_like(NS, one[1])
    traces["v(xcell32.cs)"], traces["v(xcell32.du)"] = np.full_like(NS, many[0]), np.full_like(NS, many[1])
    assert driver_figures(traces)["cascode_vds_min_v"] == pytest.approx(lowest)
    assert cascode_vds_min_v(TIME, traces["v(xcell1.cs)"], traces["v(xcell1.du)"], "1 LSB") == \
        pytest.approx(one[0] - one[1])


# Figures past the limits

def test_figures_just_past_the_limits_are_still_figures():
    # Settle in 4.51 ns on the 1 LSB rising edge and switch the 32 LSB weight 21 ps late
    slow = 4.51 / math.log((SWING - BAND) / BAND)
    traces = bench_traces(rc_model(taus=(TAU, slow)), rc_model(starts=(10.221, 30.2), taus=(TAU, slow)))
    traces["v(gn32)"] = traces["v(gn32)"] + triangle(35.0, 0.31)
    traces["v(xcell1.du)"] = traces["v(xcell1.du)"] + triangle(11.0, 0.151)
    found = driver_figures(traces)
    print(", ".join(f"{name} {value:.5g}" for name, value in found.items()))
    assert found["settle_ns"] == pytest.approx(4.51, abs=1e-3)
    assert found["settle_1_ns"] == pytest.approx(4.51, abs=1e-3)
    assert found["edge_skew_ps"] == pytest.approx(21, abs=0.05)
    assert found["gate_peak_v"] == pytest.approx(1.81)
    assert found["cascode_vds_min_v"] == pytest.approx(0.149)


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
    (bench_traces(model32=np.full_like(NS, VDD)), r"v\(model32\) never leaves"),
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
    """Stand-in drivers with the given gate ramps (s) and cells with the given cs and unit drain voltages."""
    drivers = "".join(DRIVER.format(weight=weight, slew=f"{VDD * 1e-12 / ramp:.6g}")
                      for weight, ramp in zip((1, 32), ramps))
    cells = "".join(CELL.format(name=name, current=current, cs=cs, du=du)
                    for name, current, (cs, du) in zip(("current_cell", "current_cell_32"), ("2.5u", "80u"), cascodes))
    return drivers + cells


def bench_deck(ramps, cascodes):
    title, body = (ROOT / "benches" / "driver_tr.sp").read_text().split("\n", 1)
    return f"{title}\n.param vdd={VDD}\n{stand_ins(ramps, cascodes)}{body}"


@pytest.mark.parametrize("ramps, cascodes", [
    ((100e-12, 100e-12), ((0.9, 0.6), (0.85, 0.6))),
    ((100e-12, 200e-12), ((0.8, 0.6), (0.85, 0.6))),
    ((200e-12, 100e-12), ((0.9, 0.65), (0.85, 0.55))),
])
def test_bench_on_stand_ins_settles_with_the_output_pole(tmp_path, monkeypatch, capsys, ramps, cascodes):
    ngspice.run(bench_deck(ramps, cascodes), tmp_path, "driver_tr")
    status, output = run_post(driver_tr.main, tmp_path, monkeypatch, capsys)
    assert status == 0
    found = figures(output.out)
    print(f"stand-ins with {ramps[0] * 1e12:.0f} ps and {ramps[1] * 1e12:.0f} ps gate ramps simulated")

    # Once its ramp is over, the model follows a step delayed by half the ramp into 500 ohm and 1.2 pF
    settle = [TAU * math.log(510) + ramp * 1e9 / 2 for ramp in ramps]
    latency = [TAU * math.log(2) + ramp * 1e9 / 2 for ramp in ramps]
    print(f"by hand: settle {settle[0]:.4f} ns and {settle[1]:.4f} ns, latency {latency[0]:.4f} ns and "
          f"{latency[1]:.4f} ns")
    assert found["settle_ns"] == pytest.approx(max(settle), rel=0.1)
    assert found["settle_1_ns"] == pytest.approx(settle[0], rel=0.1)
    assert found["settle_32_ns"] == pytest.approx(settle[1], rel=0.1)
    assert found["latency_1_ns"] == pytest.approx(latency[0], rel=0.1)
    assert found["latency_32_ns"] == pytest.approx(latency[1], rel=0.1)

    # Check the skew from the ramps and the static voltages of the stand-ins
    skew = abs(ramps[0] - ramps[1]) / 2 * 1e12
    if skew:
        assert found["edge_skew_ps"] == pytest.approx(skew, rel=0.1)
    else:
        assert found["edge_skew_ps"] < 0.5
    assert found["gate_peak_v"] == pytest.approx(VDD, abs=5e-3)
    assert found["cascode_vds_min_v"] == pytest.approx(min(cs - du for cs, du in cascodes), abs=1e-6)
