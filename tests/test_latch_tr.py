# Hold time and edges of the dynamic latch
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from penvane.cells import CURRENT_CELL, CURRENT_CELL_32, LATCH, SRDS
from penvane.kit import Kit
from penvane.measure import latch_tr
from penvane.measure.latch_tr import (crossing_time, droop_mv, edge_figures, find_script, hold_instances,
                                      hold_ps, latch_figures, load_offsets)
from penvane.measure.raw import MeasureError
from penvane.sim import ngspice

from transient_files import run_post, write_raw

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "make_latch_tr.py"
VDD = 1.5

# Synthetic run on a 10 ps grid up to 21 ns, like the bench
TIME = np.linspace(0, 21e-9, 2101)
OFFSETS = [float(offset) for offset in range(-200, 301, 50)]

# Clock with its 50 % points at 0.025, 5.025, 10.025, 15.025 and 20.025 ns
CLOCK = np.interp(TIME, np.array([0, 0.05, 5, 5.05, 10, 10.05, 15, 15.05, 20, 20.05, 21]) * 1e-9,
                  np.array([0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1]) * VDD)

# 50 % times of q rising, qb falling, q falling and qb rising (ns), for the latch of each load
EDGES_NS = (10.12, 10.13, 20.22, 20.17)
LOADED_NS = {1: EDGES_NS, 32: (10.12, 10.15, 20.22, 20.19)}
FIGURES = {"hold_ps": -50, "hold_bounded": 0, "skew_ps": 50, "skew_1_ps": 50, "skew_32_ps": 30, "delay_ps": 195,
           "delay_q_rise_ps": 95, "delay_q_fall_ps": 195, "droop_mv": 30}


def outputs(q_rise, qb_fall, q_fall, qb_rise):
    """q and qb with 40 ps ramps centred on the given 50 % times (ns)."""
    def wave(first, second, start):
        points = [0, first - 0.02, first + 0.02, second - 0.02, second + 0.02, 21]
        levels = [start, start, VDD - start, VDD - start, start, start]
        return np.interp(TIME, np.array(points) * 1e-9, levels)
    return wave(q_rise, q_fall, 0.0), wave(qb_fall, qb_rise, VDD)


def storage(fall_mv, rise_mv, recover=False):
    """s1 and s2 holding a one from 10 ns to 20 ns, drifting by the given amounts over the hold phase."""
    fall, rise = fall_mv / 1000, rise_mv / 1000
    end = 0.0 if recover else 1.0
    times = np.array([0, 10.1, 10.2, 15.3, 17.5, 19.9, 20.1, 20.2, 21]) * 1e-9
    s1 = np.interp(TIME, times, [0, 0, 1.6, 1.6, 1.6 - fall, 1.6 - fall * end, 1.6 - fall * end, 0, 0])
    s2 = np.interp(TIME, times, [1.5, 1.5, -0.1, -0.1, -0.1 + rise, -0.1 + rise * end, -0.1 + rise * end, 1.5, 1.5])
    return s1, s2


def bench_traces(kept=None, broken=(), loaded=None):
    """Every trace of a run that keeps the offsets marked in kept, with the outputs named in broken inverted."""
    if kept is None:
        kept = [offset >= -50 for offset in OFFSETS]
    s1, s2 = storage(30, 10)
    traces = {"time": TIME, "v(clk)": CLOCK, "v(d)": np.interp(TIME, [0, 7.5e-9, 7.52e-9, 21e-9], [0, 0, VDD, VDD])}
    for weight, edges in (loaded or LOADED_NS).items():
        traces[f"v(q_{weight})"], traces[f"v(qb_{weight})"] = outputs(*edges)
    traces |= {"v(xnom1.s1)": s1, "v(xnom1.s2)": s2, "v(xnom32.s1)": s1, "v(xnom32.s2)": s2}

    # Hold each instance's value, or let it decay to the wrong side by the check
    for index, good in enumerate(kept):
        decay = np.interp(TIME, [0, 5.2e-9, 9e-9, 21e-9], [1, 1, 0.3, 0.3])
        for kind, stored in (("a", True), ("b", False)):
            high = np.full_like(TIME, VDD)
            low = np.zeros_like(TIME)
            if not good:
                high, low = high * decay, VDD - VDD * decay
            q_trace, qn_trace = (high, low) if stored else (low, high)
            traces[f"v(q{kind}{index})"] = q_trace
            traces[f"v(qn{kind}{index})"] = qn_trace

    # Spoil a single output where asked
    for name in broken:
        traces[name] = VDD - traces[name]
    return traces


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


# Hold time

@pytest.mark.parametrize("kept, hold, bounded", [
    ([False] * 3 + [True] * 8, -50, False),
    ([True] * 11, -200, True),
    ([False] * 10 + [True], 300, False),
    ([True, False] + [True] * 9, -100, False),
    ([True, True, False, True, True, True, False, True, False, True, True], 250, False),
    ([False, True, False, True, False, True, False, True, False, True, True], 250, False),
])
def test_hold_is_the_offset_from_which_every_later_one_keeps(kept, hold, bounded):
    value, is_bound = hold_ps(OFFSETS, kept)
    print(f"kept {''.join('k' if good else '-' for good in kept)}: hold {value:g} ps, bound {is_bound}")
    assert value == hold
    assert is_bound == bounded


def test_hold_sorts_the_sweep():
    assert hold_ps([100, -100, 0, 50], [True, False, False, True]) == (50, False)
    assert hold_ps([100, -100, 0, 50], [True, True, True, True]) == (-100, True)


def test_hold_past_the_limit_is_still_a_figure():
    assert hold_ps([900, 950, 1000, 1050, 1100], [False, False, False, True, True]) == (1050, False)
    assert hold_ps([900, 950, 1000, 1050, 1100], [True, True, False, True, True]) == (1050, False)


@pytest.mark.parametrize("offsets, kept, message", [
    (OFFSETS, [True] * 10 + [False], "largest offset, 300 ps"),
    (OFFSETS, [False] * 11, "beyond the sweep"),
    (OFFSETS, [True] * 10, "11 offsets but 10"),
    ([], [], "no offsets"),
    ([0, 50, 50], [True] * 3, "repeats"),
])
def test_hold_fails_when_it_cannot_be_decided(offsets, kept, message):
    with pytest.raises(MeasureError, match=message):
        hold_ps(offsets, kept)


@pytest.mark.parametrize("broken, hold", [
    ((), -50),
    (("v(qa5)",), 100),
    (("v(qna5)",), 100),
    (("v(qb7)",), 200),
    (("v(qnb7)",), 200),
    (("v(qa3)", "v(qnb9)"), 300),
])
def test_one_wrong_output_loses_the_offset(broken, hold):
    found = latch_figures(bench_traces(broken=broken), OFFSETS)
    print(f"spoilt {', '.join(broken) or 'nothing'}: hold {found['hold_ps']:g} ps")
    assert found["hold_ps"] == hold
    assert found["hold_bounded"] == 0


def test_value_near_the_threshold_counts_as_lost():
    traces = bench_traces(kept=[True] * 11)
    traces["v(qnb10)"] = np.full_like(TIME, 0.74)
    with pytest.raises(MeasureError, match="largest offset"):
        latch_figures(traces, OFFSETS)
    traces["v(qnb10)"] = np.full_like(TIME, 0.76)
    assert latch_figures(traces, OFFSETS)["hold_ps"] == -200


def test_hold_check_must_lie_inside_the_run():
    traces = {name: wave[TIME < 9.5e-9] for name, wave in bench_traces().items()}
    with pytest.raises(MeasureError, match="misses 9.9 ns"):
        latch_figures(traces, OFFSETS)


# Skew and delay

@pytest.mark.parametrize("edges, skew, delay, q_rise, q_fall", [
    ((10.12, 10.13, 20.22, 20.17), 50, 195, 95, 195),
    ((10.12, 10.20, 20.22, 20.24), 80, 215, 95, 195),
    ((10.30, 10.13, 20.11, 20.12), 170, 275, 275, 85),
    ((10.10, 10.11, 20.30, 20.40), 100, 375, 75, 275),
    ((10.20, 10.20, 20.10, 20.10), 0, 175, 175, 75),
])
def test_skew_and_delay_take_the_larger_edge(edges, skew, delay, q_rise, q_fall):
    found = edge_figures(TIME, CLOCK, *outputs(*edges))
    print(f"edges {edges} ns: {', '.join(f'{name} {value:.1f}' for name, value in found.items())}")
    assert found == pytest.approx({"skew_ps": skew, "delay_ps": delay, "delay_q_rise_ps": q_rise,
                                   "delay_q_fall_ps": q_fall}, abs=1e-3)


@pytest.mark.parametrize("small, large, skew", [
    ((10.12, 10.13, 20.22, 20.17), (10.12, 10.15, 20.22, 20.19), 50),
    ((10.12, 10.15, 20.22, 20.19), (10.12, 10.13, 20.22, 20.17), 50),
    ((10.12, 10.12, 20.22, 20.22), (10.12, 10.20, 20.22, 20.24), 80),
    ((10.20, 10.12, 20.22, 20.24), (10.12, 10.12, 20.22, 20.22), 80),
], ids=["small_worse", "large_worse", "large_only", "small_only"])
def test_skew_is_the_worse_load(small, large, skew):
    found = latch_figures(bench_traces(loaded={1: small, 32: large}), OFFSETS)
    print(f"1 LSB {found['skew_1_ps']:.1f} ps, 32 LSB {found['skew_32_ps']:.1f} ps: skew {found['skew_ps']:.1f} ps")
    assert found["skew_ps"] == pytest.approx(skew, abs=1e-3)
    assert found["skew_ps"] == max(found["skew_1_ps"], found["skew_32_ps"])


def test_skew_just_past_the_limit_is_printed_as_it_is():
    found = latch_figures(bench_traces(loaded={1: (10.12, 10.1395, 20.22, 20.2395),
                                               32: (10.12, 10.1405, 20.22, 20.2405)}), OFFSETS)
    print(f"1 LSB {found['skew_1_ps']:.2f} ps, 32 LSB {found['skew_32_ps']:.2f} ps")
    assert found["skew_1_ps"] == pytest.approx(19.5, abs=1e-3)
    assert found["skew_ps"] == pytest.approx(20.5, abs=1e-3)


def test_delays_come_from_the_32_lsb_latch():
    found = latch_figures(bench_traces(loaded={1: (10.30, 10.31, 20.40, 20.41), 32: LOADED_NS[32]}), OFFSETS)
    assert found["delay_q_rise_ps"] == pytest.approx(95, abs=1e-3)
    assert found["delay_q_fall_ps"] == pytest.approx(195, abs=1e-3)
    assert found["delay_ps"] == pytest.approx(195, abs=1e-3)


def test_second_edge_is_found_up_to_the_end_of_the_run():
    q, qb = outputs(*EDGES_NS)
    assert crossing_time(TIME, q, VDD / 2, (20e-9, 22e-9), False, "v(q)") == pytest.approx(20.22e-9)
    early = TIME <= 20.2e-9
    with pytest.raises(MeasureError, match="does not cross 0.75 V between 20 ns and 20.2 ns"):
        edge_figures(TIME[early], CLOCK[early], q[early], qb[early])


GLITCH = (TIME > 10.5e-9) & (TIME < 10.6e-9)


@pytest.mark.parametrize("change, message", [
    (lambda clock, q, qb: (clock, 0 * q, qb), r"v\(q\) does not cross 0.75 V between 10 ns and 12 ns"),
    (lambda clock, q, qb: (clock, q, np.where(TIME > 20.5e-9, 0.0, qb)), r"v\(qb\) crosses 0.75 V 2 times"),
    (lambda clock, q, qb: (clock, np.where(GLITCH, 0.0, q), qb), r"v\(q\) crosses 0.75 V 3 times"),
    (lambda clock, q, qb: (clock, VDD - q, qb), r"v\(q\) falls through 0.75 V between 10 ns and 12 ns, but should"),
    (lambda clock, q, qb: (np.where(GLITCH, 0.0, clock), q, qb), r"v\(clk\) crosses 0.75 V 3 times"),
])
def test_edges_must_cross_exactly_once(change, message):
    clock, q, qb = change(CLOCK, *outputs(*EDGES_NS))
    with pytest.raises(MeasureError, match=message):
        edge_figures(TIME, clock, q, qb)


def test_crossing_lands_between_samples():
    time = np.array([0, 1, 2, 3]) * 1e-9
    assert crossing_time(time, [0, 0.5, 1.5, 1.5], 0.75, (0, 3e-9), True, "v") == pytest.approx(1.25e-9)
    assert crossing_time(time, [1.5, 0.75, 0, 0], 0.75, (0, 3e-9), False, "v") == pytest.approx(1e-9)


@pytest.mark.parametrize("time, values, message", [
    (TIME[:5], CLOCK[:4], "4 points, time 5"),
    (TIME[:1], CLOCK[:1], "at least 2 points"),
    (TIME[::-1], CLOCK, "time does not increase"),
    (TIME, np.where(TIME > 10.05e-9, np.nan, CLOCK), "v is nan at point 1006"),
])
def test_broken_traces_fail(time, values, message):
    with pytest.raises(MeasureError, match=message):
        crossing_time(time, values, 0.75, (10e-9, 12e-9), True, "v")


# Droop

@pytest.mark.parametrize("fall, rise, recover", [
    (30, 10, False), (10, 30, False), (0, 25, False), (25, 0, False), (40, 5, True), (5, 40, True), (0, 0, False),
])
def test_droop_is_the_larger_drift(fall, rise, recover):
    s1, s2 = storage(fall, rise, recover)
    value = droop_mv(TIME, s1, s2, VDD)
    print(f"fall {fall} mV, rise {rise} mV, recovered {recover}: droop {value:.3f} mV")
    assert value == pytest.approx(max(fall, rise), abs=1e-6)


def test_droop_fails_unless_the_latch_holds_a_one():
    s1, s2 = storage(30, 10)
    with pytest.raises(MeasureError, match="not high and low"):
        droop_mv(TIME, s2, s1, VDD)
    with pytest.raises(MeasureError, match="misses the hold phase"):
        droop_mv(TIME[TIME < 19e-9], s1[TIME < 19e-9], s2[TIME < 19e-9], VDD)


# Offsets and the raw file

def test_offsets_come_from_the_bench_script():
    offsets = load_offsets(SCRIPT)
    print(f"offsets {offsets[0]:g} ps to {offsets[-1]:g} ps, {len(offsets)} in all")
    assert offsets == OFFSETS


def test_committed_deck_matches_the_script():
    spec = importlib.util.spec_from_file_location("make_latch_tr", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.deck() == (ROOT / "benches" / "latch_tr.sp").read_text()


def test_script_is_taken_from_the_working_folder_first(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "make_latch_tr.py").write_text("OFFSETS = range(-100, 101, 100)\n")
    assert find_script([tmp_path, ROOT]) == tmp_path / "benches" / "make_latch_tr.py"
    assert load_offsets(find_script([tmp_path, ROOT])) == [-100, 0, 100]
    assert find_script([tmp_path / "elsewhere", ROOT]) == SCRIPT
    with pytest.raises(MeasureError, match="missing"):
        find_script([tmp_path / "elsewhere"])


@pytest.mark.parametrize("text", ["OFFSET = [0]\n", "OFFSETS = []\n", "OFFSETS = ['late']\n", "OFFSETS = (\n"])
def test_script_without_offsets_fails(tmp_path, text):
    path = tmp_path / "make_latch_tr.py"
    path.write_text(text)
    with pytest.raises(MeasureError, match="gives no offsets"):
        load_offsets(path)


def test_instances_are_counted_from_the_trace_names():
    names = list(bench_traces())
    assert hold_instances(names) == 11
    assert hold_instances([name.upper() for name in names]) == 11
    with pytest.raises(MeasureError, match=r"no trace v\(qnb4\)"):
        hold_instances([name for name in names if name != "v(qnb4)"])
    with pytest.raises(MeasureError, match=r"no trace v\(qa10\)"):
        hold_instances([name for name in names if name != "v(qa10)"])


def test_post_script_on_a_synthetic_run(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "latch_tr.raw", bench_traces())
    status, output = run_post(latch_tr.main, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert output.err == ""
    assert list(figures(output.out)) == list(FIGURES)
    assert figures(output.out) == pytest.approx(FIGURES, abs=1e-3)


def test_post_script_prints_a_bound(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "latch_tr.raw", bench_traces(kept=[True] * 11))
    status, output = run_post(latch_tr.main, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert "hold_ps = -200\nhold_bounded = 1\n" in output.out


def test_post_script_works_from_any_folder(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "latch_tr.raw", bench_traces())
    monkeypatch.chdir(tmp_path)
    status, output = run_post(latch_tr.main, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures(output.out)["hold_ps"] == -50


def test_post_script_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert latch_tr.main() != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    status, output = run_post(latch_tr.main, tmp_path, monkeypatch, capsys)
    assert status != 0
    assert output.out == ""
    assert "latch_tr.raw is missing" in output.err


def spoil(traces, name, change):
    traces = dict(traces)
    if change is None:
        del traces[name]
    else:
        traces[name] = change(traces[name].copy())
    return traces


def with_nan(wave):
    wave[1500] = np.nan
    return wave


def glitch(wave):
    wave[(TIME > 10.6e-9) & (TIME < 10.7e-9)] = 0.0
    return wave


@pytest.mark.parametrize("name, change, message", [
    ("v(xnom32.s2)", None, r"latch_tr.raw has no trace v\(xnom32.s2\)"),
    ("v(q_1)", None, r"latch_tr.raw has no trace v\(q_1\)"),
    ("v(qb_32)", None, r"latch_tr.raw has no trace v\(qb_32\)"),
    ("v(qnb4)", None, r"latch_tr.raw has no trace v\(qnb4\)"),
    ("v(q_32)", with_nan, r"v\(q_32\) is nan at point 1500"),
    ("v(qna2)", with_nan, r"v\(qna2\) is nan at point 1500"),
    ("v(q_1)", lambda wave: np.zeros_like(wave), r"v\(q_1\) does not cross 0.75 V between 10 ns and 12 ns"),
    ("v(q_32)", glitch, r"v\(q_32\) crosses 0.75 V 3 times between 10 ns and 12 ns"),
    ("v(qb_1)", lambda wave: np.where(TIME > 20.5e-9, 0.0, wave), r"v\(qb_1\) crosses 0.75 V 2 times"),
    ("v(qa10)", lambda wave: np.zeros_like(wave), "loses its value even at the largest offset"),
])
def test_post_script_fails_on_a_broken_run(tmp_path, monkeypatch, capsys, name, change, message):
    write_raw(tmp_path / "latch_tr.raw", spoil(bench_traces(), name, change))
    status, output = run_post(latch_tr.main, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert output.out == ""
    assert output.err.startswith("latch_tr: ")
    assert re.search(message, output.err)


def test_post_script_fails_on_a_garbled_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "latch_tr.raw").write_bytes(b"Title: latch_tr\n\x00\x17garbage\xff" * 20)
    status, output = run_post(latch_tr.main, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert output.out == ""
    assert "latch_tr.raw is unreadable" in output.err


def test_post_script_fails_on_a_stale_deck(tmp_path, monkeypatch, capsys):
    traces = {name: wave for name, wave in bench_traces().items() if not name.endswith("10)")}
    write_raw(tmp_path / "latch_tr.raw", traces)
    status, output = run_post(latch_tr.main, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "10 hold instances but benches/make_latch_tr.py gives 11 offsets" in output.err


# Real latch

@pytest.fixture(scope="module")
def real_latch(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch_tr")
    title, body = (ROOT / "benches" / "latch_tr.sp").read_text().split("\n", 1)
    cells = "".join(cell.spice() for cell in (LATCH, SRDS[1], SRDS[32], CURRENT_CELL, CURRENT_CELL_32))
    deck = f"{title}\n{Kit().header('tt', 27)}.param vdd=1.5\n{cells}{body}"
    print(f"simulating the latch at tt in {folder}")
    ngspice.run(deck, folder, "latch_tr")
    return folder


def test_real_latch_at_tt(real_latch, monkeypatch, capsys):
    status, output = run_post(latch_tr.main, real_latch, monkeypatch, capsys)
    assert status == 0
    found = figures(output.out)
    assert -300 <= found["hold_ps"] <= 300
    assert found["hold_bounded"] == 0
    assert 20 <= found["delay_q_rise_ps"] <= found["delay_ps"] <= 500
    assert 20 <= found["delay_q_fall_ps"] <= found["delay_ps"]
    assert 0 <= found["skew_ps"] < found["delay_ps"]
    assert 0 <= found["droop_mv"] < 100


def test_real_latch_outputs_switch_together(real_latch, monkeypatch, capsys):
    status, output = run_post(latch_tr.main, real_latch, monkeypatch, capsys)
    assert status == 0
    found = figures(output.out)
    assert found["skew_1_ps"] < 20
    assert found["skew_32_ps"] < 20
