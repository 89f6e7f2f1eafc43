# Full-scale step of dac8
import os
import sys
from pathlib import Path

import numpy as np

from penvane.measure.driver_tr import END_SLACK, ns, settling, span
from penvane.measure.latch_tr import checked, crossing_time, supply_v
from penvane.measure.raw import MeasureError, read_traces

RAW = "step.raw"
TRACES = ("time", "v(outp)", "v(outn)", "v(clk)")

# One LSB of 2.5 uA into 500 ohm on each output, so 0.5 LSB of the differential output is also this (V)
LSB_V = 2.5e-6 * 500
DIFFERENTIAL_BAND_V = LSB_V
OUTP_BAND_V = LSB_V / 2

# Code 0 to 255 switched at 10 ns and back at 20 ns: moment of the old value, window start and end,
# direction of the output (s). Each window ends just before the next rising clock edge.
STEPS = ((9.9e-9, 10e-9, 19.9e-9, False), (19.9e-9, 20e-9, 29.9e-9, True))

# Reach either side of a window start in which the clock's rising edge is looked for (s)
CLOCK_REACH = 1e-9

# Edges that follow each step, with the step whose settled value they disturb (s)
KICKS = {
    "fall": ((15e-9, 0), (25e-9, 1)),
    "rise": ((30e-9, 1),),
    "data": ((17.5e-9, 0),),
}

# A kick comes through the latch and the driver and decays with the 0.6 ns output pole, so 2 ns holds its
# peak, and the last one, at 30 ns, needs the run to reach 32 ns
KICK_WINDOW = 2e-9
RUN_END = 32e-9


def record(traces):
    """Time, differential output, outp and clock as float arrays of one length, all finite."""
    missing = [name for name in TRACES if name not in traces]
    if missing:
        raise MeasureError(f"the run has no trace {missing[0]}")

    # Convert every trace, so that a text or empty value fails here rather than in numpy
    arrays = {}
    for name in TRACES:
        try:
            arrays[name] = np.asarray(traces[name], dtype=float)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{name} is not numeric: {error}") from None
        if arrays[name].ndim != 1:
            raise MeasureError(f"{name} is not a single record")

    time = arrays["time"]
    for name in TRACES[1:]:
        checked(time, arrays[name], name)
    if time[-1] < RUN_END - END_SLACK:
        raise MeasureError(f"the transient ends at {ns(time[-1])}, before the last kick window ends at "
                           f"{ns(RUN_END)}")
    return time, arrays["v(outp)"] - arrays["v(outn)"], arrays["v(outp)"], arrays["v(clk)"]


def step_edges(time, output, clock, band, name):
    """Settling time, latency and settled value of each step (s, V)."""
    level = supply_v(clock) / 2
    edges = []
    for step in STEPS:
        _, start, end, rising = step
        leave, settled, old, new = settling(time, output, step, name, band)
        halfway = crossing_time(time, output, (old + new) / 2, (start, end), rising, name)
        clock_time = crossing_time(time, clock, level, (start - CLOCK_REACH, start + CLOCK_REACH), True,
                                   "v(clk)")
        edges.append({"settle": settled - leave, "latency": halfway - clock_time, "value": new})
    return edges


def kick_v(time, output, moment, settled, name):
    """Largest distance of the output from its settled value within the kick window after moment (V)."""
    values = span(time, output, moment, moment + KICK_WINDOW, name)[1]
    return float(np.abs(values - settled).max())


def step_figures(traces):
    """Every figure of the bench from its named traces."""
    time, differential, outp, clock = record(traces)

    # Settle both steps on the differential output and on outp
    edges = step_edges(time, differential, clock, DIFFERENTIAL_BAND_V, "v(outp) - v(outn)")
    outp_edges = step_edges(time, outp, clock, OUTP_BAND_V, "v(outp)")
    figures = {"settle_ns": max(edge["settle"] for edge in edges) * 1e9,
               "latency_ns": max(edge["latency"] for edge in edges) * 1e9,
               "settle_outp_ns": max(edge["settle"] for edge in outp_edges) * 1e9}

    # Take the kicks of the edges after each step
    for kind, moments in KICKS.items():
        kicks = [kick_v(time, differential, moment, edges[index]["value"], "v(outp) - v(outn)")
                 for moment, index in moments]
        figures[f"kick_{kind}_mv"] = max(kicks) * 1e3

    # Print the distance from the settled value at each falling edge. A kick is measured from the settled
    # value, so the falling edge 5 ns after a step also counts what is left of the settling.
    tails = [abs(float(np.interp(moment, time, differential)) - edges[index]["value"])
             for moment, index in KICKS["fall"]]
    figures["tail_fall_mv"] = max(tails) * 1e3
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("step: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = step_figures(read_traces(Path(folder) / RAW, TRACES))
    except MeasureError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
