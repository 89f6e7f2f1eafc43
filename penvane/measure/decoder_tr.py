# Delays and code table of the thermometer decoder
import os
import sys
from pathlib import Path

import numpy as np

from penvane.code_table import TableError, read_table
from penvane.measure.latch_tr import checked, crossings, value_at
from penvane.measure.raw import MeasureError, read_traces

RAW = "decoder_tr.raw"

# Hold time of each code, input ramp and sample point before the next edge (s)
HOLD = 2e-9
EDGE = 50e-12
SAMPLE = 0.1e-9

# Last sample may fall short of the run by this much, as the transient stops at tstop (s)
END_SLACK = 1e-12

CODES = 8
STEPS = CODES * (CODES - 1)

# Logic thresholds as fractions of vdd
HIGH = 0.9
LOW = 0.1

INPUTS = ("a", "b", "c")
OUTPUTS = tuple(f"t{index}" for index in range(1, CODES))
BINARY = tuple(f"q{index}" for index in range(5))
TRACES = ["time", "v(vdd)"] + [f"v({name})" for name in INPUTS + OUTPUTS + BINARY]

# Widest stimulus line before a continuation line is started
LINE_WIDTH = 80


def ns(moment):
    return f"{moment * 1e9:.4g} ns"


def bits(code):
    """Levels of a, b and c for one code, a being the MSB."""
    return tuple(bool(code >> shift & 1) for shift in (2, 1, 0))


def code_sequence():
    """Codes from 0 back to 0 that step exactly once between every ordered pair of different codes."""
    unused = {code: [other for other in range(CODES) if other != code] for code in range(CODES)}
    path = [0]
    circuit = []
    while path:
        code = path[-1]
        if unused[code]:
            path.append(unused[code].pop(0))
        else:
            circuit.append(path.pop())
    return circuit[::-1]


def input_points(sequence, position):
    """Breakpoints (s) and levels of one input, where only a change of its bit adds a ramp."""
    points = [(0.0, bits(sequence[0])[position])]
    for step in range(1, len(sequence)):
        old = bits(sequence[step - 1])[position]
        new = bits(sequence[step])[position]
        if old != new:
            points += [(step * HOLD, old), (step * HOLD + EDGE, new)]
    return points


def pwl_source(name, points):
    """One PWL voltage source to ground, wrapped onto continuation lines."""
    pairs = [f"{moment:.6g} {'{vdd}' if high else '0'}" for moment, high in points]
    lines = [f"v{name} {name} 0 pwl({pairs[0]}"]
    for pair in pairs[1:]:
        if len(lines[-1]) + len(pair) + 2 > LINE_WIDTH:
            lines.append(f"+ {pair}")
        else:
            lines[-1] += f" {pair}"
    lines[-1] += ")"
    return "\n".join(lines)


def stimulus():
    """Sources of a, b and c that apply the code sequence, one code every HOLD."""
    sequence = code_sequence()
    return "\n".join(pwl_source(name, input_points(sequence, position)) for position, name in enumerate(INPUTS))


def level(value, vdd):
    """Logic level of a voltage, or None between the thresholds."""
    if value > HIGH * vdd:
        return True
    if value < LOW * vdd:
        return False
    return None


def sample(time, values, moment, name):
    """Value at moment, taken at the end of the run if that stops just short of it."""
    end = float(time[-1])
    if end < moment <= end + END_SLACK:
        moment = end
    return value_at(time, values, moment, name)


def sample_time(step):
    return (step + 1) * HOLD - SAMPLE


def within(times, start, end):
    return times[(times >= start) & (times < end)]


def supply_v(wave):
    vdd = float(np.median(wave))
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"v(vdd) has a median of {vdd:.4g} V")
    return vdd


def read_codes(time, waves, vdd):
    """Code held in every hold period, after checking that the steps cover every ordered pair."""
    codes = []
    for step in range(STEPS + 1):
        moment = sample_time(step)
        code = 0
        for name in INPUTS:
            value = sample(time, waves[name], moment, f"v({name})")
            bit = level(value, vdd)
            if bit is None:
                raise MeasureError(f"v({name}) is undecided at {ns(moment)}: {value:.4g} V "
                                   f"with vdd at {vdd:.4g} V")
            code = 2 * code + bit
        codes.append(code)

    # Check the coverage of the bench
    steps = set(zip(codes, codes[1:]))
    for old in range(CODES):
        for new in range(CODES):
            if old != new and (old, new) not in steps:
                raise MeasureError(f"the inputs never step from code {old} to code {new}, "
                                   "so the bench misses a transition")
    return codes


def input_times(time, waves, vdd, codes):
    """Start of every transition and the crossing of c where c changes (s)."""
    half = vdd / 2
    times = {name: crossings(time, waves[name], half, f"v({name})")[0] for name in INPUTS}
    starts = {}
    c_moments = {}
    for step in range(1, STEPS + 1):
        start, end = step * HOLD, (step + 1) * HOLD
        old, new = bits(codes[step - 1]), bits(codes[step])
        changing = []
        for position, name in enumerate(INPUTS):
            moments = within(times[name], start, end)
            expected = int(old[position] != new[position])
            if moments.size != expected:
                raise MeasureError(f"v({name}) crosses {half:.4g} V {moments.size} times between {ns(start)} "
                                   f"and {ns(end)}, not {expected}, as code {codes[step - 1]} steps to "
                                   f"code {codes[step]}")
            if expected:
                changing.append(float(moments[0]))
                if name == "c":
                    c_moments[step] = float(moments[0])
        starts[step] = min(changing)
    return starts, c_moments


def decoder_delays(time, waves, vdd, starts):
    """Last output crossing after the start of each transition, for every output that crosses (s)."""
    delays = []
    for output in OUTPUTS:
        times = crossings(time, waves[output], vdd / 2, f"v({output})")[0]
        for step, start in starts.items():
            moments = within(times, start, (step + 1) * HOLD)
            if moments.size:
                delays.append(float(moments[-1]) - start)
    if not delays:
        raise MeasureError("no decoder output crosses vdd/2 in any transition")
    return delays


def table_errors(time, waves, vdd, codes, table):
    """Outputs that do not read as the table value of their code before each next edge."""
    errors = 0
    for step in range(1, STEPS + 1):
        moment = sample_time(step)
        expected = table[codes[step]]
        for output in OUTPUTS:
            value = sample(time, waves[output], moment, f"v({output})")
            if level(value, vdd) != bool(expected[output]):
                errors += 1
    return errors


def binary_delays(time, waves, vdd, codes, c_moments):
    """Delay from c to the last crossing of every binary output where c changes (s)."""
    delays = []
    for name in BINARY:
        label = f"v({name})"
        times = crossings(time, waves[name], vdd / 2, label)[0]
        for step in range(1, STEPS + 1):
            start, end = step * HOLD, (step + 1) * HOLD
            moments = within(times, start, end)

            # Hold still while c holds
            if step not in c_moments:
                if moments.size:
                    raise MeasureError(f"the binary path does not follow c at {ns(moments[0])}: {label} crosses "
                                       "while c holds")
                continue

            # Follow c to its new level
            moment = c_moments[step]
            wanted = bits(codes[step])[2]
            value = sample(time, waves[name], sample_time(step), label)
            if moments.size == 0:
                raise MeasureError(f"the binary path does not follow c at {ns(moment)}: {label} does not cross "
                                   f"before {ns(end)}")
            if level(value, vdd) != wanted:
                raise MeasureError(f"the binary path does not follow c at {ns(moment)}: {label} ends at "
                                   f"{value:.4g} V, but c is {'high' if wanted else 'low'}")
            if moments[-1] < moment:
                raise MeasureError(f"the binary path does not follow c at {ns(moment)}: {label} switches "
                                   f"first, at {ns(moments[-1])}")
            delays.append(float(moments[-1]) - moment)
    return delays


def decoder_figures(traces, table):
    """Every figure of the bench from its named traces and the code table."""
    time = np.asarray(traces["time"], dtype=float)
    waves = {name: checked(time, traces[f"v({name})"], f"v({name})")[1]
             for name in ("vdd",) + INPUTS + OUTPUTS + BINARY}
    vdd = supply_v(waves["vdd"])

    # Read the codes and time the input edges
    codes = read_codes(time, waves, vdd)
    starts, c_moments = input_times(time, waves, vdd, codes)

    # Measure both paths
    decoder = decoder_delays(time, waves, vdd, starts)
    errors = table_errors(time, waves, vdd, codes, table)
    binary = binary_delays(time, waves, vdd, codes, c_moments)
    skew = max(max(decoder) - min(binary), max(binary) - min(decoder))

    return {"delay_ns": max(decoder) * 1e9, "table_errors": errors,
            "binary_delay_ns": max(binary) * 1e9, "path_skew_ns": skew * 1e9}


def main(argv=()):
    argv = list(argv)
    if argv == ["--stimulus"]:
        print(stimulus())
        return 0
    if argv:
        print("usage: python3 -m penvane.measure.decoder_tr [--stimulus]", file=sys.stderr)
        return 2

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("decoder_tr: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        traces = read_traces(Path(folder) / RAW, TRACES)
        figures = decoder_figures(traces, read_table())
    except (MeasureError, TableError) as error:
        print(f"decoder_tr: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
