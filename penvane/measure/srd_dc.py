# Levels and static current of the swing-reduced drivers
import os
import sys
from pathlib import Path

import numpy as np

from penvane.measure.array_dc import operating_point
from penvane.measure.raw import MeasureError, read_traces

OP_RAW = "srd_dc_op.raw"
SWEEP_RAW = "srd_dc_sweep.raw"
WEIGHTS = (1, 2, 4, 8, 16, 32)

# Share of the pair's current that defines the turn-off point
SHARE = 1e-3

# Solver noise allowed on the wrong side of zero before a current counts as reversed
NOISE_A = 1e-9

OP_TRACES = [name for weight in WEIGHTS for name in (
    f"v(low{weight})", f"i(vlow{weight})", f"i(vhigh{weight})", f"i(voff{weight})")]
SWEEP_TRACES = ["v(g)"] + [f"i(v{switch}{weight})" for weight in WEIGHTS
                           for switch in ("soff", "son")]


def sunk_a(current, name, gate_v=None):
    """Current that a switch sinks from its drain source, which ngspice reports negative."""
    current = np.atleast_1d(np.asarray(current, dtype=float))
    bad = ~np.isfinite(current)
    if bad.any():
        index = int(np.flatnonzero(bad)[0])
        raise MeasureError(f"{name} is {current[index]} at point {index}")

    # Fail on a sourcing switch, but count solver noise around zero as zero
    sourcing = current > NOISE_A
    if sourcing.any():
        index = int(np.flatnonzero(sourcing)[0])
        where = f" at {gate_v[index]:.4g} V" if gate_v is not None else ""
        raise MeasureError(f"{name} is {current[index]:.4g} A{where}, "
                           "so the switch sources current")
    return np.where(current < 0, -current, 0.0)


def turnoff_v(gate_v, off_current, on_current, share=SHARE):
    """Lowest swept gate voltage at which the off switch carries share of the pair's current."""
    gate_v = np.asarray(gate_v, dtype=float)
    if not gate_v.size == np.size(off_current) == np.size(on_current):
        raise MeasureError("traces differ in length")
    if gate_v.size < 2:
        raise MeasureError(f"the sweep needs at least 2 points, not {gate_v.size}")
    bad = ~np.isfinite(gate_v)
    if bad.any():
        index = int(np.flatnonzero(bad)[0])
        raise MeasureError(f"the gate voltage is {gate_v[index]} at point {index}")
    falling = np.diff(gate_v) <= 0
    if falling.any():
        index = int(np.flatnonzero(falling)[0])
        raise MeasureError(f"the gate voltage does not increase after {gate_v[index]:.4g} V "
                           f"(point {index})")

    # Split the pair's current
    off = sunk_a(off_current, "the off switch current", gate_v)
    on = sunk_a(on_current, "the on switch current", gate_v)
    total = off + on
    if (total <= 0).any():
        index = int(np.flatnonzero(total <= 0)[0])
        raise MeasureError(f"the pair carries no current at {gate_v[index]:.4g} V")
    fraction = off / total

    # Find the first point at or above the share
    if fraction[0] >= share:
        raise MeasureError(f"the off switch already carries {100 * fraction[0]:.4g} % at "
                           f"{gate_v[0]:.4g} V, where the sweep starts")
    reached = np.flatnonzero(fraction >= share)
    if reached.size == 0:
        raise MeasureError(f"the off switch carries at most {100 * fraction.max():.4g} % up to "
                           f"{gate_v[-1]:.4g} V, never {100 * share:g} %")
    after = int(reached[0])
    before = after - 1

    # Interpolate in log10 of the share, which is near linear below threshold, or linearly when
    # the lower point carries nothing
    low, high = fraction[before], fraction[after]
    if low > 0:
        step = (np.log10(share) - np.log10(low)) / (np.log10(high) - np.log10(low))
    else:
        step = (share - low) / (high - low)
    return float(gate_v[before] + step * (gate_v[after] - gate_v[before]))


def supply_ua(current, name):
    """Supply current in uA drawn through a driver's ammeter, which ngspice reports positive."""
    current = float(current)
    if not np.isfinite(current):
        raise MeasureError(f"{name} is {current}")
    if current < -NOISE_A:
        raise MeasureError(f"{name} is {current:.4g} A, so the driver feeds the supply")
    return current * 1e6 if current > 0 else 0.0


def weight_figures(weight, op, sweep):
    """Figures of one weight from the traces of both raw files, keyed by trace name."""
    def point(name):
        return operating_point(op[name], name)

    # Find the turn-off point of the sweep pair
    gate_v = sweep["v(g)"]
    off_current = sweep[f"i(vsoff{weight})"]
    on_current = sweep[f"i(vson{weight})"]
    try:
        turnoff = turnoff_v(gate_v, off_current, on_current)
    except MeasureError as error:
        raise MeasureError(f"{weight} LSB sweep: {error}") from None
    low = point(f"v(low{weight})")

    # Take the pair's current from the sweep's last point, where both gates sit at the rail, so the
    # leak is a share of the same current that sets the turn-off point
    pair = float(sunk_a(off_current[-1], f"i(vsoff{weight})")[0]
                 + sunk_a(on_current[-1], f"i(vson{weight})")[0])
    leak = float(sunk_a(point(f"i(voff{weight})"), f"i(voff{weight})")[0])

    return {
        f"low_{weight}_v": low,
        f"turnoff_{weight}_v": turnoff,
        f"margin_{weight}_v": turnoff - low,
        f"off_leak_{weight}_pct": 100 * leak / pair,
        f"static_low_{weight}_ua": supply_ua(point(f"i(vlow{weight})"), f"i(vlow{weight})"),
        f"static_high_{weight}_ua": supply_ua(point(f"i(vhigh{weight})"), f"i(vhigh{weight})"),
    }


def srd_figures(op, sweep):
    """Every figure of each weight, then the worst static current and level margin."""
    figures = {}
    for weight in WEIGHTS:
        figures |= weight_figures(weight, op, sweep)

    # Take the worst weight and the worse state
    figures["static_ua"] = max(figures[f"static_{state}_{weight}_ua"]
                               for weight in WEIGHTS for state in ("low", "high"))
    figures["level_margin_v"] = min(figures[f"margin_{weight}_v"] for weight in WEIGHTS)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("srd_dc: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        op = read_traces(Path(folder) / OP_RAW, OP_TRACES)
        sweep = read_traces(Path(folder) / SWEEP_RAW, SWEEP_TRACES)
        figures = srd_figures(op, sweep)
    except MeasureError as error:
        print(f"srd_dc: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
