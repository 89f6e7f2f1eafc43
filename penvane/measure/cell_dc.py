# Output resistance, compliance and headroom of the switched current cell
import os
import sys
from pathlib import Path

import numpy as np

from penvane.measure.raw import MeasureError, read_traces

SWEEP_RAW = "cell_dc_sweep.raw"
AC_RAW = "cell_dc_ac.raw"
BAND = 0.001

# Must match the minimum output that cell_dc.sp sets for its AC point
HEADROOM_V = 0.319


def supply_v(output_v):
    """Highest point of an increasing output sweep."""
    output_v = np.asarray(output_v, dtype=float)
    if output_v.size < 2:
        raise MeasureError(f"the sweep needs at least 2 points, not {output_v.size}")
    if (np.diff(output_v) <= 0).any():
        raise MeasureError("the output sweep does not increase")
    return float(output_v[-1])


def compliance_v(output_v, voutp_current):
    """Lowest output voltage above which the current stays within 0.1 % of its supply value."""
    output_v = np.asarray(output_v, dtype=float)
    current = -np.asarray(voutp_current, dtype=float)
    if output_v.size != current.size:
        raise MeasureError("traces differ in length")
    supply = supply_v(output_v)

    # The output source delivers the current that the cell sinks, so ngspice reports it negative
    full = current[-1]
    if full <= 0:
        raise MeasureError(f"the cell does not sink current at {supply:.4g} V "
                           f"(i(voutp) = {-full:.4g} A)")

    # Walk down from the supply to the first point out of the band
    band = BAND * full
    deviation = np.abs(current - full)
    outside = np.flatnonzero(deviation > band)
    if outside.size == 0:
        raise MeasureError(f"the current stays within the band down to {output_v[0]:.4g} V, "
                           "so the sweep does not reach the compliance")
    low = int(outside[-1])

    # Interpolate to the band edge between that point and the one above it
    high = low + 1
    share = (deviation[low] - band) / (deviation[low] - deviation[high])
    return float(output_v[low] + share * (output_v[high] - output_v[low]))


def output_resistance_mohm(frequency, outp_v, voutp_current):
    """Output resistance in Mohm from the single AC point with the AC voltage on voutp."""
    frequency = np.asarray(frequency)
    outp_v = np.asarray(outp_v, dtype=complex)
    current = -np.asarray(voutp_current, dtype=complex)
    if not frequency.size == outp_v.size == current.size:
        raise MeasureError("traces differ in length")
    if frequency.size != 1:
        raise MeasureError(f"the AC analysis has {frequency.size} points, not 1")
    if outp_v[0] == 0:
        raise MeasureError("the output carries no AC voltage")

    conductance = (current[0] / outp_v[0]).real
    if conductance <= 0:
        raise MeasureError(f"the output conductance is {conductance:.4g} S")
    return float(1e-6 / conductance)


def headroom(output_v, cs_v, unit_drain_v, vcas_v, min_output_v):
    """Internal node voltages of the sweep at the minimum output."""
    output_v = np.asarray(output_v, dtype=float)

    # Check the sweep rises, as numpy.interp needs
    supply_v(output_v)
    nodes = {"cs_v": cs_v, "unit_drain_v": unit_drain_v, "vcas_v": vcas_v}
    if any(np.size(values) != output_v.size for values in nodes.values()):
        raise MeasureError("traces differ in length")

    # Refuse to extrapolate, because numpy.interp holds the end values outside the sweep
    if not output_v[0] <= min_output_v <= output_v[-1]:
        raise MeasureError(f"the minimum output {min_output_v:.4g} V is outside the sweep")

    levels = {name: float(np.interp(min_output_v, output_v, values))
              for name, values in nodes.items()}
    levels["cascode_vds_v"] = levels["cs_v"] - levels["unit_drain_v"]
    levels["min_output_v"] = float(min_output_v)
    return levels


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cell_dc: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)

    try:
        sweep = read_traces(folder / SWEEP_RAW,
                            ["v(outp)", "i(voutp)", "v(xdut.cs)", "v(xdut.du)", "v(xdut.vcas)"])
        ac = read_traces(folder / AC_RAW, ["frequency", "v(outp)", "i(voutp)"])

        compliance = compliance_v(sweep["v(outp)"], sweep["i(voutp)"])
        rout = output_resistance_mohm(ac["frequency"], ac["v(outp)"], ac["i(voutp)"])
        minimum = supply_v(sweep["v(outp)"]) - HEADROOM_V
        levels = headroom(sweep["v(outp)"], sweep["v(xdut.cs)"], sweep["v(xdut.du)"],
                          sweep["v(xdut.vcas)"], minimum)
    except MeasureError as error:
        print(f"cell_dc: {error}", file=sys.stderr)
        return 1

    print(f"rout_mohm = {rout:.6g}")
    print(f"compliance_v = {compliance:.6g}")
    for name, value in levels.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
