# Amplitude spectrum and spurs of a coherent record
import math

import numpy as np

from penvane.measure.raw import MeasureError

# Bins below this share of the largest bin hold only rounding
FLOOR = 1e-12


def amplitudes(record, points):
    """Single-sided amplitude of every bin of a record of exactly `points` samples, rectangular window."""
    try:
        values = np.asarray(record, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the record holds a value that is not a number") from None
    if values.ndim != 1:
        raise MeasureError(f"the record has {values.ndim} dimensions, not 1")
    if values.size != points:
        raise MeasureError(f"the record holds {values.size} points, not {points}")
    bad = ~np.isfinite(values)
    if bad.any():
        index = int(np.flatnonzero(bad)[0])
        raise MeasureError(f"the record is {values[index]} at point {index}")

    # Scale to tone amplitudes, halving DC and the Nyquist bin, which have no mirror image
    spectrum = np.abs(np.fft.rfft(values)) * 2 / points
    spectrum[0] /= 2
    if points % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def largest_spur(spectrum, fundamental, bins):
    """Bin and amplitude of the largest of the given bins other than the fundamental."""
    bins = list(bins)
    if fundamental not in bins:
        raise MeasureError(f"the fundamental at bin {fundamental} lies outside bins {bins[0]} to {bins[-1]}")
    if min(bins) < 0 or max(bins) >= len(spectrum):
        raise MeasureError(f"the spectrum has bins 0 to {len(spectrum) - 1}, not {min(bins)} to {max(bins)}")
    spurs = [index for index in bins if index != fundamental]
    if not spurs:
        raise MeasureError("no bin besides the fundamental is searched for spurs")

    # Take the first of equal spurs, so the choice does not depend on rounding
    worst = spurs[int(np.argmax([spectrum[index] for index in spurs]))]
    if not spectrum[worst] > FLOOR * np.max(spectrum):
        raise MeasureError(f"the record has no spur in bins {bins[0]} to {bins[-1]}, so its range is undefined")
    return worst, float(spectrum[worst])


def carrier(spectrum, fundamental):
    """Amplitude at the fundamental, which must be there."""
    if not 0 <= fundamental < len(spectrum):
        raise MeasureError(f"the spectrum has bins 0 to {len(spectrum) - 1}, not the fundamental at {fundamental}")
    amplitude = float(spectrum[fundamental])
    if not amplitude > FLOOR * np.max(spectrum):
        raise MeasureError(f"the record has nothing at its fundamental, bin {fundamental}")
    return amplitude


def sfdr_db(record, points, fundamental, bins):
    """Spurious-free dynamic range of a record and the bin of its largest spur (dB)."""
    spectrum = amplitudes(record, points)
    fundamental_amplitude = carrier(spectrum, fundamental)
    worst, spur = largest_spur(spectrum, fundamental, bins)
    return 20 * math.log10(fundamental_amplitude / spur), worst


def largest_spur_dbc(record, points, reference, fundamental, bins):
    """Largest spur of a record other than at the fundamental, against a reference amplitude (dBc)."""
    if not (math.isfinite(reference) and reference > 0):
        raise MeasureError(f"the reference amplitude {reference} is not a positive number")
    worst, spur = largest_spur(amplitudes(record, points), fundamental, bins)
    return 20 * math.log10(spur / reference), worst
