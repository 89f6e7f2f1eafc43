# Spectrum, distortion, bias ripple and supply current of the sine
import math
import os
import sys
from pathlib import Path

import numpy as np

from penvane.measure import spectrum
from penvane.measure.latch_tr import checked
from penvane.measure.raw import MeasureError, read_traces

RAW = "sine.raw"
BITS = 8

# Sine of 7 cycles in 64 codes, its amplitude and phase chosen for a clean ideal spectrum
CYCLES = 7
SAMPLES = 64
MIDSCALE = 127.5
AMPLITUDE = 124.4
PHASE = 0.0172

# Clock, data launch 2.5 ns after the falling edge, data edge and record sampling (s)
CLOCK_PERIOD = 10e-9
LAUNCH = 7.5e-9
EDGE = 50e-12
POINTS_PER_CLOCK = 32
RECORD_POINTS = SAMPLES * POINTS_PER_CLOCK
SETTLING_CLOCKS = 1

# First Nyquist zone of the clock in bins of the 64-clock record
BINS = range(1, SAMPLES // 2 + 1)

# Last sample may fall short of the record end by this much, as the transient stops at tstop (s)
END_SLACK = 1e-12

# Search ranges of the ideal output's delay and pole, and the coarse grid that starts the search (s)
DELAYS = np.linspace(0, 5e-9, 51)
TAUS = np.geomspace(20e-12, 3e-9, 25)
FIT_DELAY_RESOLUTION = 0.01e-12
FIT_TAU_RESOLUTION = 1e-5

TRACES = ("v(outp)", "v(outn)", "v(xdac.vcas)", "i(vdda)", "i(vddd)")
SUPPLIES = ("i(vdda)", "i(vddd)")


def applied_codes():
    return [round(MIDSCALE + AMPLITUDE * math.sin(2 * math.pi * CYCLES * n / SAMPLES + PHASE))
            for n in range(SAMPLES)]


def record_window(settling=SETTLING_CLOCKS):
    """Start and end of the 64 recorded clocks (s)."""
    return settling * CLOCK_PERIOD, (settling + SAMPLES) * CLOCK_PERIOD


def read_record(path):
    """Time and every trace that the figures need."""
    return read_traces(path, ["time", *TRACES])


def window(time, values, start, stop, name):
    """Samples of a trace from start to stop, both ends interpolated."""
    time, values = checked(time, values, name)
    if time[0] > start or time[-1] < stop - END_SLACK:
        raise MeasureError(f"the transient runs from {time[0] * 1e9:.4g} ns to {time[-1] * 1e9:.4g} ns, "
                           f"too short for the record from {start * 1e9:.4g} ns to {stop * 1e9:.4g} ns")
    stop = min(stop, float(time[-1]))
    inside = (time > start) & (time < stop)
    moments = np.concatenate([[start], time[inside], [stop]])
    return moments, np.interp(moments, time, values)


def sample_times(start, clocks=SAMPLES):
    return start + CLOCK_PERIOD / POINTS_PER_CLOCK * np.arange(clocks * POINTS_PER_CLOCK)


def resampled(time, values, start, name, clocks=SAMPLES):
    """A trace at the record's fixed sample times, interpolated."""
    window(time, values, start, start + clocks * CLOCK_PERIOD, name)
    time, values = checked(time, values, name)
    return np.interp(sample_times(start, clocks), time, values)


def held_codes(moments, codes, delay, tau):
    """Codes held one clock each from moment 0, delayed and through one pole, repeating every 64 clocks."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    steps = codes - np.roll(codes, 1)
    shifted = np.mod(np.asarray(moments, dtype=float) - delay, count * CLOCK_PERIOD)
    clock = np.minimum((shifted // CLOCK_PERIOD).astype(int), count - 1)
    phase = shifted - clock * CLOCK_PERIOD

    # Sum the decaying remainders of every step up to each clock, over every earlier repetition too
    earlier = np.arange(count)
    decay = np.exp(-CLOCK_PERIOD / tau) ** earlier
    remainder = steps[(earlier[:, None] - earlier) % count] @ decay / -math.expm1(-count * CLOCK_PERIOD / tau)
    return codes[clock] - np.exp(-phase / tau) * remainder[clock]


def ideal_fit(moments, record, codes, delay, tau):
    """Gain and offset that fit the held codes to the record at one delay and pole, and the squared error."""
    model = held_codes(moments, codes, delay, tau)
    basis = np.column_stack([model, np.ones_like(model)])
    (gain, offset), *_ = np.linalg.lstsq(basis, record, rcond=None)
    error = record - basis @ (gain, offset)
    return float(error @ error), float(gain), float(offset)


def fit_ideal(moments, record, codes):
    """Delay, pole, gain and offset of the held codes that fit the record best in least squares."""
    cost = {}

    def residual(delay, tau):
        key = (delay, tau)
        if key not in cost:
            cost[key] = ideal_fit(moments, record, codes, delay, tau)[0]
        return cost[key]

    # Start from the best point of a coarse grid
    delay, tau = min(((delay, tau) for delay in DELAYS for tau in TAUS), key=lambda point: residual(*point))

    # Refine by a pattern search that halves its steps whenever no neighbour is better
    delay_step = DELAYS[1] - DELAYS[0]
    tau_step = math.log(TAUS[1] / TAUS[0])
    while delay_step > FIT_DELAY_RESOLUTION or tau_step > FIT_TAU_RESOLUTION:
        neighbours = [(delay + delay_step * across, tau * math.exp(tau_step * up))
                      for across in (-1, 0, 1) for up in (-1, 0, 1) if across or up]
        neighbours = [point for point in neighbours if DELAYS[0] <= point[0] <= DELAYS[-1]]
        best = min(neighbours, key=lambda point: residual(*point))
        if residual(*best) < residual(delay, tau):
            delay, tau = best
        else:
            delay_step /= 2
            tau_step /= 2

    # Refuse a fit held at the edge of its range, which decides nothing
    if not (DELAYS[0] < delay < DELAYS[-1] and TAUS[0] < tau < TAUS[-1]):
        raise MeasureError(f"the ideal output's fit ends at the edge of its range (delay {delay * 1e9:.4g} ns, "
                           f"pole {tau * 1e9:.4g} ns)")
    error, gain, offset = ideal_fit(moments, record, codes, delay, tau)
    return {"delay": delay, "tau": tau, "gain": gain, "offset": offset, "rms": math.sqrt(error / len(record))}


def distortion(moments, record, codes):
    """Largest spur of the record less its fitted ideal, against the record's fundamental, and the fit."""
    fit = fit_ideal(moments, record, codes)
    ideal = fit["gain"] * held_codes(moments, codes, fit["delay"], fit["tau"]) + fit["offset"]
    reference = spectrum.carrier(spectrum.amplitudes(record, RECORD_POINTS), CYCLES)
    dbc, worst = spectrum.largest_spur_dbc(record - ideal, RECORD_POINTS, reference, CYCLES, BINS)
    return dbc, worst, fit


def ripple_mv(time, vcas, start, stop):
    """Peak-to-peak of the cascode bias over the record (mV)."""
    _, values = window(time, vcas, start, stop, "v(xdac.vcas)")
    return float(np.ptp(values)) * 1e3


def settled_ripple_mv(time, vcas, start):
    """Peak-to-peak of the cascode bias at the last sample of every clock of the record (mV)."""
    values = resampled(time, vcas, start, "v(xdac.vcas)")[POINTS_PER_CLOCK - 1::POINTS_PER_CLOCK]
    return float(np.ptp(values)) * 1e3


def supply_ma(time, currents, start, stop):
    """Average current drawn from the supplies over the record, integrated over time (mA)."""
    total = 0.0
    for name, values in currents.items():
        moments, values = window(time, values, start, stop, name)
        total += float(np.sum((values[1:] + values[:-1]) * np.diff(moments)) / 2)

    # Sources deliver current out of their positive node, which ngspice counts as negative
    average = -total / (stop - start)
    if not average > 0:
        raise MeasureError(f"the supplies deliver {average * 1e3:.4g} mA on average, not a positive current")
    return average * 1e3


def figures(traces, settling=SETTLING_CLOCKS):
    """Every figure of the bench from its traces, in the order it prints them."""
    start, stop = record_window(settling)
    time = traces["time"]
    codes = applied_codes()

    # Sample the differential output and take both spectra
    outp = resampled(time, traces["v(outp)"], start, "v(outp)")
    outn = resampled(time, traces["v(outn)"], start, "v(outn)")
    record = outp - outn
    sfdr, sfdr_bin = spectrum.sfdr_db(record, RECORD_POINTS, CYCLES, BINS)
    ideal, ideal_bin = spectrum.sfdr_db(codes, SAMPLES, CYCLES, BINS)

    # Compare with the ideal held codes
    dbc, dbc_bin, fit = distortion(sample_times(0.0), record, codes)

    return {"sfdr_db": sfdr, "sfdr_ideal_db": ideal, "distortion_dbc": dbc,
            "vcas_ripple_mv": ripple_mv(time, traces["v(xdac.vcas)"], start, stop),
            "idd_ma": supply_ma(time, {name: traces[name] for name in SUPPLIES}, start, stop),
            "vcas_settled_ripple_mv": settled_ripple_mv(time, traces["v(xdac.vcas)"], start),
            "sfdr_spur_bin": sfdr_bin, "sfdr_ideal_spur_bin": ideal_bin, "distortion_spur_bin": dbc_bin,
            "fit_delay_ns": fit["delay"] * 1e9, "fit_tau_ns": fit["tau"] * 1e9,
            "fit_gain_mv": fit["gain"] * 1e3, "fit_offset_mv": fit["offset"] * 1e3,
            "fit_rms_mv": fit["rms"] * 1e3}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sine: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        found = figures(read_record(Path(folder) / RAW))
    except MeasureError as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
