# Systematic error of the unit array
import math
import os
import sys
from pathlib import Path

from penvane.measure.raw import MeasureError, read_traces

RAW = "array_dc.raw"


def unit_errors_lsb(currents, weights):
    """Signed error of every net in LSB, from i(v<net>) as ngspice writes it and the net's weight."""
    if not currents or not weights:
        raise MeasureError("no nets to measure")
    if set(currents) != set(weights):
        missing = sorted(set(weights) - set(currents))
        extra = sorted(set(currents) - set(weights))
        raise MeasureError(f"currents and weights differ in nets (no current for {missing}, "
                           f"no weight for {extra})")

    for name, weight in weights.items():
        if not math.isfinite(weight) or weight <= 0:
            raise MeasureError(f"net {name} has weight {weight}")

    # The drain sources deliver the current that the array sinks, so ngspice reports it negative
    sunk = {}
    for name, current in currents.items():
        current = float(current)
        if not math.isfinite(current):
            raise MeasureError(f"i(v{name}) is {current}")
        if current >= 0:
            raise MeasureError(f"net {name} does not sink current (i(v{name}) = {current:.4g} A)")
        sunk[name] = -current

    mean = sum(sunk.values()) / sum(weights.values())
    return {name: (sunk[name] - weights[name] * mean) / mean for name in currents}


def systematic_error_lsb(currents, weights):
    """Largest error magnitude over every net, in LSB of the mean unit current."""
    return max(abs(error) for error in unit_errors_lsb(currents, weights).values())


def array_weights(array):
    """Weights of the sources, without the reference units that set the gate."""
    return {source.name: source.weight for source in array.sources}


def operating_point(wave, name):
    if len(wave) != 1:
        raise MeasureError(f"{name} has {len(wave)} points, an operating point has 1")
    return float(wave[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("array_dc: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        from penvane.cells.unit_array import UNIT_ARRAY
        weights = array_weights(UNIT_ARRAY)
        names = [f"i(v{net})" for net in weights]
        traces = read_traces(Path(folder) / RAW, names)
        currents = {net: operating_point(traces[f"i(v{net})"], f"i(v{net})") for net in weights}
        errors = unit_errors_lsb(currents, weights)
    except (ImportError, MeasureError) as error:
        print(f"array_dc: {error}", file=sys.stderr)
        return 1

    for net in weights:
        print(f"error_{net}_lsb = {errors[net]:.6g}")
    print(f"systematic_error_lsb = {max(abs(error) for error in errors.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
