# Settling and edges of the switch drivers
import os
import sys
from pathlib import Path

import numpy as np

from penvane.measure.latch_tr import checked, crossing_time, supply_v, value_at
from penvane.measure.raw import MeasureError, read_traces

RAW = "driver_tr.raw"
WEIGHTS = (1, 2, 4, 8, 16, 32)

# Weight whose 50 % times the others are held to
REFERENCE = 32

# Full-scale swing of the output model, 637.5 uA into 500 ohm, and its 0.5 LSB band (V)
FULL_SCALE_V = 637.5e-6 * 500
BAND_V = 0.5 * FULL_SCALE_V / 255

# Falling and rising edge of the model: moment of the old value, window start and end, direction (s)
EDGES = ((9.9e-9, 10e-9, 29.9e-9, False), (29.9e-9, 30e-9, 39.9e-9, True))

# Reach either side of a window start in which the clock's rising edge is looked for (s)
CLOCK_REACH = 1e-9

# A drift through the end of a window would pass as settled, because the new value is taken there,
# so the output must stay inside its band for this long before the window ends (s)
SETTLED_HOLD = 1e-9

# Start of the gate peak search and the cascode windows through and after each edge (s)
GATE_START = 1e-9
CASCODE_WINDOWS = ((9.5e-9, 20e-9), (29.5e-9, 40e-9))

# Last sample may fall short of a window end by this much, as the transient stops at tstop (s)
END_SLACK = 1e-12

GATES = [f"v({gate}{weight})" for weight in WEIGHTS for gate in ("gp", "gn")]
CASCODES = {weight: (f"v(xcell{weight}.cs)", f"v(xcell{weight}.du)") for weight in WEIGHTS}
TRACES = (["time", "v(clk)"] + GATES + [f"v(model{weight})" for weight in WEIGHTS]
          + [name for pair in CASCODES.values() for name in pair])


def ns(moment):
    return f"{moment * 1e9:.4g} ns"


def span(time, values, start, end, name):
    """Samples of a trace from start to end, both ends interpolated."""
    time, values = checked(time, values, name)
    if time[0] > start or time[-1] < end - END_SLACK:
        raise MeasureError(f"the transient runs from {ns(time[0])} to {ns(time[-1])} "
                           f"and misses {ns(start)} to {ns(end)}")
    end = min(end, time[-1])
    inside = (time > start) & (time < end)
    moments = np.concatenate([[start], time[inside], [end]])
    return moments, np.interp(moments, time, values)


def between(moments, values, index, level):
    """Time at which values reach level between samples index and index + 1."""
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(moments[index] + share * (moments[index + 1] - moments[index]))


def settling(time, model, edge, name, band=BAND_V):
    """Band exit and settling time of one edge, with the old and new values (s, V)."""
    before, start, end, _ = edge
    old = value_at(time, model, before, name)
    new = value_at(time, model, end, name)
    moments, values = span(time, model, start, end, name)
    where = f"between {ns(start)} and {ns(end)}"

    # Find where the output leaves the band around its old value
    away = np.flatnonzero(np.abs(values - old) > band)
    if away.size == 0:
        raise MeasureError(f"{name} never leaves 0.5 LSB of its old value of {old:.4g} V {where}")
    if abs(new - old) <= 2 * band:
        raise MeasureError(f"{name} leaves its old value of {old:.4g} V but ends within 1 LSB of it "
                           f"at {ns(end)}")
    first = int(away[0])
    if first == 0:
        leave = start
    else:
        leave = between(moments, values, first - 1, old + np.copysign(band, values[first] - old))

    # Find the last moment outside the band around the new value
    outside = np.flatnonzero(np.abs(values - new) > band)
    if outside.size == 0:
        raise MeasureError(f"{name} is already within 0.5 LSB of its new value of {new:.4g} V at {ns(start)}")
    last = int(outside[-1])
    settled = between(moments, values, last, new + np.copysign(band, values[last] - new))
    if settled > moments[-1] - SETTLED_HOLD:
        raise MeasureError(f"{name} never settles: it is still more than 0.5 LSB from {new:.4g} V "
                           f"at {ns(settled)}, within {ns(SETTLED_HOLD)} of the window end at {ns(end)}")
    return leave, settled, old, new


def weight_edges(time, clock, model, name):
    """Settling time, latency and 50 % time of the falling and the rising edge of one weight (s)."""
    level = supply_v(clock) / 2
    edges = []
    for edge in EDGES:
        _, start, end, rising = edge
        leave, settled, old, new = settling(time, model, edge, name)
        halfway = crossing_time(time, model, (old + new) / 2, (start, end), rising, name)
        clock_time = crossing_time(time, clock, level, (start - CLOCK_REACH, start + CLOCK_REACH), True, "v(clk)")
        edges.append({"settle": settled - leave, "latency": halfway - clock_time, "halfway": halfway})
    return edges


def gate_peak_v(time, gates):
    """Highest value of any of the named gate traces from the gate start to the end of the run."""
    peaks = []
    for name, values in gates.items():
        time, values = checked(time, values, name)
        if time[-1] <= GATE_START:
            raise MeasureError(f"the transient ends at {ns(time[-1])}, before the gate peak search starts "
                               f"at {ns(GATE_START)}")
        peaks.append(float(span(time, values, GATE_START, time[-1], name)[1].max()))
    return max(peaks)


def cascode_vds_min_v(time, cs, du, name):
    """Lowest cascode drain-source voltage inside the cascode windows."""
    checked(time, cs, name)
    time, du = checked(time, du, name)
    difference = np.asarray(cs, dtype=float) - du
    return min(float(span(time, difference, start, end, name)[1].min()) for start, end in CASCODE_WINDOWS)


def skew(edges, reference):
    """Signed 50 % time of one weight less the reference's, on the edge where it is larger (s)."""
    return max((edge["halfway"] - other["halfway"] for edge, other in zip(edges, reference)), key=abs)


def driver_figures(traces):
    """Every figure of the bench from its named traces."""
    time = traces["time"]

    # Measure both edges of every weight
    edges = {weight: weight_edges(time, traces["v(clk)"], traces[f"v(model{weight})"], f"v(model{weight})")
             for weight in WEIGHTS}
    settle = {weight: max(edge["settle"] for edge in edges[weight]) for weight in WEIGHTS}
    latency = {weight: max(edge["latency"] for edge in edges[weight]) for weight in WEIGHTS}
    skews = {weight: skew(edges[weight], edges[REFERENCE]) for weight in WEIGHTS if weight != REFERENCE}

    # Take the gate peak and the cascode headroom
    gate = gate_peak_v(time, {name: traces[name] for name in GATES})
    cascode = min(cascode_vds_min_v(time, traces[cs], traces[du], f"{cs} - {du}")
                  for cs, du in CASCODES.values())

    # Collect the worst figures, then those of each weight
    figures = {"settle_ns": max(settle.values()) * 1e9}
    figures |= {f"settle_{weight}_ns": settle[weight] * 1e9 for weight in WEIGHTS}
    figures |= {f"latency_{weight}_ns": latency[weight] * 1e9 for weight in WEIGHTS}
    figures |= {"gate_peak_v": gate, "cascode_vds_min_v": cascode,
                "edge_skew_ps": max(abs(value) for value in skews.values()) * 1e12}

    # Add zero to turn a skew of -0 into 0
    figures |= {f"skew_{weight}_ps": value * 1e12 + 0.0 for weight, value in skews.items()}
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("driver_tr: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = driver_figures(read_traces(Path(folder) / RAW, TRACES))
    except MeasureError as error:
        print(f"driver_tr: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
