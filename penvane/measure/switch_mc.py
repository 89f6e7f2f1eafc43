# Gate to current skew of the switch pair
import os
import sys
from pathlib import Path

import numpy as np

from penvane.measure.raw import MeasureError, read_traces

RAW = "switch_mc.raw"


def rising_crossings(time, values):
    """Times at which values go from negative to non-negative, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size:
        raise MeasureError("traces differ in length")
    if time.size < 2:
        raise MeasureError(f"the transient needs at least 2 points, not {time.size}")
    if (np.diff(time) < 0).any():
        raise MeasureError("time does not increase")

    before = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    after = before + 1
    share = -values[before] / (values[after] - values[before])
    return time[before] + share * (time[after] - time[before])


def gate_cross_time(time, gp_v, gn_v):
    """First time at which v(gp) rises through v(gn)."""
    difference = np.asarray(gp_v, dtype=float) - np.asarray(gn_v, dtype=float)
    if difference.size and difference[0] >= 0:
        raise MeasureError(f"v(gp) - v(gn) starts at {difference[0]:.4g} V, not below zero")
    crossings = rising_crossings(time, difference)
    if crossings.size == 0:
        raise MeasureError("the gates do not cross")
    return float(crossings[0])


def split_time(time, voutp_current, voutn_current):
    """Last time at which the cell current moves from outn to outp."""
    # Both output sources report the sunk current negative, so this is outp minus outn current
    difference = np.asarray(voutn_current, dtype=float) - np.asarray(voutp_current, dtype=float)
    if difference.size and difference[0] >= 0:
        raise MeasureError("the current does not start in outn")
    if difference.size and difference[-1] <= 0:
        raise MeasureError("the current does not end in outp")

    # Take the last crossing so that gate feedthrough near the edge does not count
    crossings = rising_crossings(time, difference)
    if crossings.size == 0:
        raise MeasureError("the current does not switch")
    return float(crossings[-1])


def skew_ps(time, gp_v, gn_v, voutp_current, voutn_current):
    """Skew in ps from the gate crossing to the current split, and both times in ns."""
    gate = gate_cross_time(time, gp_v, gn_v)
    split = split_time(time, voutp_current, voutn_current)
    return (split - gate) * 1e12, gate * 1e9, split * 1e9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("switch_mc: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        traces = read_traces(Path(folder) / RAW,
                             ["time", "v(gp)", "v(gn)", "i(voutp)", "i(voutn)"])
        skew, gate, split = skew_ps(traces["time"], traces["v(gp)"], traces["v(gn)"],
                                    traces["i(voutp)"], traces["i(voutn)"])
    except MeasureError as error:
        print(f"switch_mc: {error}", file=sys.stderr)
        return 1

    print(f"skew_ps = {skew:.6g}")
    print(f"gate_cross_ns = {gate:.6g}")
    print(f"split_ns = {split:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
