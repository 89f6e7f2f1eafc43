# Hold time and edges of the dynamic latch
import importlib.util
import os
import re
import sys
from pathlib import Path

import numpy as np

from penvane.measure.raw import MeasureError, read_raw, trace

RAW = "latch_tr.raw"
SCRIPT = Path("benches") / "make_latch_tr.py"
ROOT = Path(__file__).resolve().parents[2]

# Moment at which every hold instance must still keep its value (s)
HOLD_CHECK = 9.9e-9

# Windows of the two switching clock edges and the low phase that holds a one (s)
EDGES = ((10e-9, 12e-9), (20e-9, 22e-9))
HOLD_PHASE = (15.3e-9, 19.9e-9)

# Weights of the drivers that load the nominal latches
WEIGHTS = (1, 32)

# The delays and the droop are taken on the latch of the largest weight
MEASURED = 32

OUTPUTS = {weight: (f"v(q_{weight})", f"v(qb_{weight})") for weight in WEIGHTS}
STORAGE = (f"v(xnom{MEASURED}.s1)", f"v(xnom{MEASURED}.s2)")
NOMINAL = ["time", "v(clk)"] + [name for weight in WEIGHTS for name in OUTPUTS[weight]] + list(STORAGE)
HOLD_TRACE = re.compile(r"v\(qn?[ab](\d+)\)")


def checked(time, values, name):
    """Time and one trace as float arrays, after checking that they fit together."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size:
        raise MeasureError(f"{name} has {values.size} points, time {time.size}")
    if time.size < 2:
        raise MeasureError(f"the transient needs at least 2 points, not {time.size}")
    for label, wave in (("time", time), (name, values)):
        bad = ~np.isfinite(wave)
        if bad.any():
            index = int(np.flatnonzero(bad)[0])
            raise MeasureError(f"{label} is {wave[index]} at point {index}")
    if (np.diff(time) <= 0).any():
        raise MeasureError("time does not increase")
    return time, values


def crossings(time, values, level, name="trace"):
    """Times at which values cross level, interpolated, with +1 for a rise and -1 for a fall."""
    time, values = checked(time, values, name)
    above = values >= level
    before = np.flatnonzero(above[:-1] != above[1:])
    after = before + 1
    share = (level - values[before]) / (values[after] - values[before])
    times = time[before] + share * (time[after] - time[before])
    return times, np.where(above[after], 1, -1)


def crossing_time(time, values, level, window, rising, name):
    """Time of the single crossing of level inside window, which must go the expected way."""
    start, end = window
    end = min(end, float(np.asarray(time)[-1]))
    times, directions = crossings(time, values, level, name)
    inside = (times >= start) & (times <= end)
    where = f"between {start * 1e9:.4g} ns and {end * 1e9:.4g} ns"
    if not inside.any():
        raise MeasureError(f"{name} does not cross {level:.4g} V {where}")
    if inside.sum() > 1:
        raise MeasureError(f"{name} crosses {level:.4g} V {int(inside.sum())} times {where}")
    index = int(np.flatnonzero(inside)[0])
    if (directions[index] > 0) != rising:
        raise MeasureError(f"{name} {'falls' if rising else 'rises'} through {level:.4g} V {where}, "
                           f"but should {'rise' if rising else 'fall'}")
    return float(times[index])


def value_at(time, values, moment, name):
    """Value of a trace at one moment, interpolated."""
    time, values = checked(time, values, name)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"the transient runs from {time[0] * 1e9:.4g} ns to {time[-1] * 1e9:.4g} ns "
                           f"and misses {moment * 1e9:.4g} ns")
    return float(np.interp(moment, time, values))


def supply_v(clock):
    """Supply voltage, taken as the clock's highest value."""
    clock = np.asarray(clock, dtype=float)
    if clock.size == 0 or not np.isfinite(clock).all():
        raise MeasureError("the clock is empty or not finite")
    vdd = float(clock.max())
    if vdd <= 0:
        raise MeasureError(f"the clock never rises above {vdd:.4g} V")
    return vdd


def keeps(time, q, qn, vdd, stored, name):
    """Whether an instance holds the stored bit on both outputs at the hold check."""
    high = value_at(time, q, HOLD_CHECK, f"v(q{name})")
    low = value_at(time, qn, HOLD_CHECK, f"v(qn{name})")
    if not stored:
        high, low = low, high
    return high > vdd / 2 and low < vdd / 2


def hold_ps(offsets, kept):
    """Smallest offset from which every larger one keeps its value, and whether it is only a bound."""
    if len(offsets) != len(kept):
        raise MeasureError(f"{len(offsets)} offsets but {len(kept)} results")
    if len(offsets) == 0:
        raise MeasureError("the sweep has no offsets")
    if len(set(offsets)) != len(offsets):
        raise MeasureError("the sweep repeats an offset")

    # Sort the sweep and find the last offset that loses its value
    order = np.argsort(offsets)
    offsets = [float(offsets[index]) for index in order]
    kept = [bool(kept[index]) for index in order]
    if not kept[-1]:
        raise MeasureError(f"the latch loses its value even at the largest offset, {offsets[-1]:g} ps, "
                           "so the hold time lies beyond the sweep")
    lost = [index for index, good in enumerate(kept) if not good]
    if not lost:
        return offsets[0], True
    return offsets[lost[-1] + 1], False


def edge_figures(time, clock, q, qb, names=("v(q)", "v(qb)")):
    """Output skew and clock to output delays of one nominal latch in ps."""
    vdd = supply_v(clock)
    level = vdd / 2
    delays = {}
    skews = []
    for window, q_rises in zip(EDGES, (True, False)):
        clock_time = crossing_time(time, clock, level, window, True, "v(clk)")
        q_time = crossing_time(time, q, level, window, q_rises, names[0])
        qb_time = crossing_time(time, qb, level, window, not q_rises, names[1])
        edge = "rise" if q_rises else "fall"
        delays[f"delay_q_{edge}_ps"] = (q_time - clock_time) * 1e12
        delays[f"delay_qb_{edge}_ps"] = (qb_time - clock_time) * 1e12
        skews.append(abs(q_time - qb_time) * 1e12)
    return {"skew_ps": max(skews), "delay_ps": max(delays.values()),
            "delay_q_rise_ps": delays["delay_q_rise_ps"], "delay_q_fall_ps": delays["delay_q_fall_ps"]}


def droop_mv(time, high, low, vdd, window=HOLD_PHASE):
    """Larger of the fall of the high storage node and the rise of the low one over window, in mV."""
    start, end = window
    time, high = checked(time, high, "the high storage node")
    time, low = checked(time, low, "the low storage node")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the transient runs from {time[0] * 1e9:.4g} ns to {time[-1] * 1e9:.4g} ns "
                           f"and misses the hold phase from {start * 1e9:.4g} ns to {end * 1e9:.4g} ns")

    # Take the samples inside the window and both interpolated ends
    inside = (time > start) & (time < end)
    high_window = np.concatenate([np.interp([start, end], time, high), high[inside]])
    low_window = np.concatenate([np.interp([start, end], time, low), low[inside]])
    if not high_window[0] > vdd / 2 > low_window[0]:
        raise MeasureError(f"the storage nodes start the hold phase at {high_window[0]:.4g} V and "
                           f"{low_window[0]:.4g} V, not high and low")

    fall = high_window[0] - high_window.min()
    rise = low_window.max() - low_window[0]
    return max(fall, rise) * 1e3


def find_script(folders):
    """The first bench script found under the given folders."""
    for folder in folders:
        path = Path(folder) / SCRIPT
        if path.is_file():
            return path
    raise MeasureError(f"{SCRIPT} is missing from {', '.join(str(folder) for folder in folders)}")


def load_offsets(path):
    """Data offsets of the hold instances (ps), as the bench script defines them."""
    try:
        spec = importlib.util.spec_from_file_location("make_latch_tr", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        offsets = [float(offset) for offset in module.OFFSETS]
    except Exception as error:
        raise MeasureError(f"{Path(path).name} gives no offsets: {error}") from None
    if not offsets:
        raise MeasureError(f"{Path(path).name} gives no offsets")
    return offsets


def hold_instances(names):
    """Number of hold instances in the raw file, numbered from 0 with all four outputs each."""
    found = {}
    for name in names:
        match = HOLD_TRACE.fullmatch(name.casefold())
        if match:
            found.setdefault(int(match.group(1)), set()).add(name.casefold())
    count = len(found)
    for index in range(count):
        expected = {f"v(qa{index})", f"v(qna{index})", f"v(qb{index})", f"v(qnb{index})"}
        missing = sorted(expected - found.get(index, set()))
        if missing:
            raise MeasureError(f"{RAW} has no trace {missing[0]}")
    return count


def latch_figures(traces, offsets):
    """Every figure of the bench from its named traces and the hold offsets (ps)."""
    time = traces["time"]
    vdd = supply_v(traces["v(clk)"])

    # Judge the hold instances, each offset on both sets
    kept = []
    for index in range(len(offsets)):
        one = keeps(time, traces[f"v(qa{index})"], traces[f"v(qna{index})"], vdd, True, f"a{index}")
        zero = keeps(time, traces[f"v(qb{index})"], traces[f"v(qnb{index})"], vdd, False, f"b{index}")
        kept.append(one and zero)
    hold, bounded = hold_ps(offsets, kept)

    # Measure the nominal latch of each load
    edges = {}
    for weight, (q, qb) in OUTPUTS.items():
        edges[weight] = edge_figures(time, traces["v(clk)"], traces[q], traces[qb], (q, qb))
    skews = {f"skew_{weight}_ps": edges[weight]["skew_ps"] for weight in WEIGHTS}
    measured = edges[MEASURED]
    droop = droop_mv(time, traces[STORAGE[0]], traces[STORAGE[1]], vdd)
    return {"hold_ps": hold, "hold_bounded": int(bounded), "skew_ps": max(skews.values()), **skews,
            "delay_ps": measured["delay_ps"], "delay_q_rise_ps": measured["delay_q_rise_ps"],
            "delay_q_fall_ps": measured["delay_q_fall_ps"], "droop_mv": droop}


def read_bench(path, offsets):
    """Named traces of the raw file, after checking that it holds one instance pair per offset."""
    raw = read_raw(path)
    count = hold_instances(raw.get_trace_names())
    if count != len(offsets):
        raise MeasureError(f"{Path(path).name} holds {count} hold instances but {SCRIPT} gives "
                           f"{len(offsets)} offsets, so the deck is out of date")
    names = NOMINAL + [f"v({kind}{index})" for index in range(count) for kind in ("qa", "qna", "qb", "qnb")]
    return {name: trace(raw, name, Path(path).name) for name in names}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("latch_tr: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # Look for the bench script in the working folder first, because signoff starts the post in the root of
    # the project that it signs off, which need not be the one this package was installed from
    try:
        offsets = load_offsets(find_script([Path.cwd(), ROOT]))
        traces = read_bench(Path(folder) / RAW, offsets)
        figures = latch_figures(traces, offsets)
    except MeasureError as error:
        print(f"latch_tr: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
