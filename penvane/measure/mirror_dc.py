# Ratio error of the cascoded current mirror
import os
import sys
from pathlib import Path

import numpy as np

from penvane.measure.raw import MeasureError, read_traces

RAW = "mirror_dc.raw"


def ratio_error_pct(output_v, vout_current, vref_current, references, ratio):
    """Worst ratio error in % from i(vout) and i(vref), and the output voltage where it occurs."""
    output_v = np.asarray(output_v, dtype=float)
    vout_current = np.asarray(vout_current, dtype=float)
    reference_current = np.asarray(vref_current, dtype=float)
    if not output_v.size == vout_current.size == reference_current.size:
        raise MeasureError("traces differ in length")
    if output_v.size == 0:
        raise MeasureError("the sweep has no points")
    if references <= 0 or ratio <= 0:
        raise MeasureError(f"mirror of {references} to {ratio} units")

    # The output source delivers the current that the mirror sinks, so ngspice reports it negative
    output_current = -vout_current
    if (output_current <= 0).any():
        index = int(np.flatnonzero(output_current <= 0)[0])
        raise MeasureError(f"the mirror does not sink current at {output_v[index]:.4g} V "
                           f"(i(vout) = {vout_current[index]:.4g} A)")
    if (reference_current <= 0).any():
        index = int(np.flatnonzero(reference_current <= 0)[0])
        raise MeasureError(f"the reference current is {reference_current[index]:.4g} A "
                           f"at {output_v[index]:.4g} V")

    # Pick the largest error of the sweep
    error = 100 * np.abs(output_current * references / (reference_current * ratio) - 1)
    worst = int(np.argmax(error))
    return float(error[worst]), float(output_v[worst])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("mirror_dc: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        traces = read_traces(Path(folder) / RAW, ["v(out)", "i(vout)", "i(vref)"])
        from penvane.cells import CASCODE_MIRROR
        worst_pct, worst_v = ratio_error_pct(
            traces["v(out)"], traces["i(vout)"], traces["i(vref)"],
            CASCODE_MIRROR.references, CASCODE_MIRROR.ratio)
    except (ImportError, MeasureError) as error:
        print(f"mirror_dc: {error}", file=sys.stderr)
        return 1

    print(f"ratio_error_pct = {worst_pct:.6g}")
    print(f"worst_output_v = {worst_v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
