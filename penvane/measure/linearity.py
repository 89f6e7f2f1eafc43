# Static linearity of the DAC
import os
import sys
from pathlib import Path

import numpy as np

from penvane.measure.raw import MeasureError, read_traces
from penvane.sim import ngspice

BITS = 8
BINARY_BITS = 5
CODES = 1 << BITS

RAW = "linearity.raw"
CODE = "v(code)"
OUTP = "i(vsensep)"
OUTN = "i(vsensen)"

# Reference current and output loads of the testbench
IREF = 10e-6
LOAD = 500

# Added inside floor() so that an exact integer code never rounds down to the bit below
EPSILON = 1e-3

# A swept code voltage may sit this far from its integer
CODE_TOLERANCE = 1e-6

# Start-up file of the sweep's own ngspice mode. The sign-off's start-up file sets ngbehavior=hsa,
# under which the 17-code sweep at tt needs 4,079 Newton iterations instead of 2,282.
OWN_MODE = "set num_threads=1\n"

# Separate operating points and the largest distance allowed from the superposed outputs (LSB)
OP_CODES = (37, 128, 201)
OP_LIMIT_LSB = 0.25


def unary_bits(size, binary_bits):
    """Number of thermometer-coded MSBs of a converter with size codes."""
    bits = max(size, 1).bit_length() - 1
    if size != 1 << bits or bits <= binary_bits:
        raise MeasureError(f"{size} codes do not fit {binary_bits} binary bits and a unary part")
    return bits - binary_bits


def cumulative_codes(binary_bits=BINARY_BITS, unary=BITS - BINARY_BITS):
    """Code zero and the codes that turn on one more source (1, 2, 4, 8, 16, 32, 64 ... 224 for dac8)."""
    codes = [0] + [1 << bit for bit in range(binary_bits)]
    step = 1 << binary_bits
    return tuple(codes + [index * step for index in range(1, 1 << unary)])


def carry_codes(binary_bits=BINARY_BITS, unary=BITS - BINARY_BITS):
    """Codes on both sides of every major carry (31, 32, 63, 64, 127 and 128 for dac8)."""
    codes = []
    for bit in range(unary):
        carry = 1 << (binary_bits + bit)
        codes += [carry - 1, carry]
    return tuple(codes)


def sweep_codes(binary_bits=BINARY_BITS, unary=BITS - BINARY_BITS):
    """Codes that the bench visits, in rising order."""
    # Code 255 is swept only to compare the direct full scale with the superposed one (full_scale_check_lsb).
    # The endpoint line keeps the superposed value, so the figures equal those of a sweep of every code.
    full = (1 << (binary_bits + unary)) - 1
    return tuple(sorted(set(cumulative_codes(binary_bits, unary)) | set(carry_codes(binary_bits, unary)) | {full}))


SWEEP_CODES = sweep_codes()


def checked_sweep(codes, current, expected=SWEEP_CODES):
    """Output current at each expected code, from a sweep that holds every one of them once, in order."""
    codes = np.asarray(codes, dtype=float)
    current = np.asarray(current, dtype=float)
    expected = [int(code) for code in expected]
    if codes.size != current.size:
        raise MeasureError(f"the sweep holds {codes.size} codes but {current.size} currents")
    for label, values in (("code", codes), ("current", current)):
        bad = ~np.isfinite(values)
        if bad.any():
            index = int(np.flatnonzero(bad)[0])
            raise MeasureError(f"the {label} is {values[index]} at point {index}")

    # Check the code of every point
    nearest = np.rint(codes)
    loose = np.flatnonzero(np.abs(codes - nearest) > CODE_TOLERANCE)
    if loose.size:
        index = int(loose[0])
        raise MeasureError(f"the code {codes[index]:.9g} at point {index} is not an integer")
    found = [int(code) for code in nearest]
    for index, code in enumerate(found):
        if code not in expected:
            raise MeasureError(f"point {index} holds code {code}, which is not one of the sweep's codes")
        if code in found[:index]:
            raise MeasureError(f"code {code} appears twice (again at point {index})")
    missing = [code for code in expected if code not in found]
    if missing:
        raise MeasureError(f"code {missing[0]} is missing ({len(missing)} of {len(expected)} codes)")
    for index, (code, wanted) in enumerate(zip(found, expected)):
        if code != wanted:
            raise MeasureError(f"the codes are out of order at point {index}, which holds code {code}")

    # Require the output to rise over the whole sweep, which a swapped output fails. A step that
    # falls is a DNL below -1 LSB and is measured, not refused.
    if not current[-1] > current[0]:
        raise MeasureError(f"the output does not rise from code {found[0]} to code {found[-1]} "
                           f"({current[0]:.6g} A to {current[-1]:.6g} A)")
    return dict(zip(found, current.tolist()))


def size_of(points):
    """Number of codes of the converter, from the largest code swept."""
    if not points:
        raise MeasureError("the sweep holds no points")
    return max(points) + 1


def level(points, code):
    if code not in points:
        raise MeasureError(f"the sweep has no point at code {code}")
    return points[code]


def source_currents(points, binary_bits=BINARY_BITS):
    """Current of every binary (b1 ...) and unary (u1 ...) source, taken at the cumulative codes."""
    unary = unary_bits(size_of(points), binary_bits)
    sources = {}
    for bit in range(binary_bits):
        weight = 1 << bit
        sources[f"b{weight}"] = level(points, weight) - level(points, 0)
    step = 1 << binary_bits
    for index in range(1, 1 << unary):
        sources[f"u{index}"] = level(points, index * step) - level(points, (index - 1) * step)
    return sources


def superposed(points, binary_bits=BINARY_BITS):
    """Output of every code rebuilt from the offset and the source currents."""
    sources = source_currents(points, binary_bits)
    size = size_of(points)
    unary = unary_bits(size, binary_bits)
    codes = np.arange(size)

    # Add the unary sources in switching order, then the binary bits that are set
    stack = np.cumsum([0.0] + [sources[f"u{index}"] for index in range(1, 1 << unary)])
    output = level(points, 0) + stack[codes >> binary_bits]
    for bit in range(binary_bits):
        output = output + np.where((codes >> bit) & 1, sources[f"b{1 << bit}"], 0.0)
    return output


def outputs(points, binary_bits=BINARY_BITS):
    """Superposed outputs with the directly swept values at the major carries."""
    output = superposed(points, binary_bits)
    for code in carry_codes(binary_bits, unary_bits(size_of(points), binary_bits)):
        output[code] = level(points, code)
    return output


def average_lsb(output):
    lsb = (output[-1] - output[0]) / (output.size - 1)
    if not lsb > 0:
        raise MeasureError(f"the average LSB is {lsb:.6g} A, from {output[0]:.6g} A at code 0 "
                           f"to {output[-1]:.6g} A at code {output.size - 1}")
    return lsb


def dnl(output):
    """DNL of codes 1 and up against the endpoint line (LSB)."""
    output = np.asarray(output, dtype=float)
    return np.diff(output) / average_lsb(output) - 1


def inl(output):
    """INL of every code against the endpoint line (LSB)."""
    output = np.asarray(output, dtype=float)
    return (output - output[0]) / average_lsb(output) - np.arange(output.size)


def distance_lsb(points, currents, binary_bits=BINARY_BITS):
    """Largest distance of the given code currents from the superposed outputs (LSB)."""
    if not currents:
        raise MeasureError("no currents to compare with the superposed outputs")
    rebuilt = superposed(points, binary_bits)
    lsb = average_lsb(outputs(points, binary_bits))
    distances = []
    for code, value in currents.items():
        if not 0 <= code < rebuilt.size:
            raise MeasureError(f"code {code} lies outside the converter's {rebuilt.size} codes")
        if not np.isfinite(value):
            raise MeasureError(f"the current at code {code} is {value}")
        distances.append(abs(value - rebuilt[code]) / lsb)
    return float(max(distances))


def static_figures(points, binary_bits=BINARY_BITS):
    """Untrimmed linearity, carry error, full scale and offset of one sweep."""
    output = outputs(points, binary_bits)
    lsb = average_lsb(output)
    full = output.size - 1
    carries = carry_codes(binary_bits, unary_bits(output.size, binary_bits))
    return {"dnl_untrimmed_lsb": float(np.abs(dnl(output)).max()),
            "inl_untrimmed_lsb": float(np.abs(inl(output)).max()),
            "carry_error_lsb": distance_lsb(points, {code: level(points, code) for code in carries}, binary_bits),
            "full_scale_check_lsb": distance_lsb(points, {full: level(points, full)}, binary_bits),
            "full_scale_ua": float(output[-1] - output[0]) * 1e6,
            "offset_ua": float(output[0]) * 1e6}


def sum_error_pct(outp, outn):
    """Largest departure of the summed outputs from their mean, in percent of the mean."""
    total = np.asarray(outp, dtype=float) + np.asarray(outn, dtype=float)
    mean = total.mean()
    if not mean > 0:
        raise MeasureError(f"the summed output current averages {mean:.6g} A")
    return float(np.abs(total - mean).max() / mean * 100)


def bit_levels(code, vdd, bits=BITS):
    """Levels of the data bits of one code, MSB first."""
    return [vdd if (code >> bit) & 1 else 0.0 for bit in reversed(range(bits))]


def bit_expression(bit, vdd):
    """Behavioural level of one data bit, taken from the code voltage."""
    return (f"{vdd}*(floor(v(code)/{1 << bit}+{EPSILON:g})"
            f"-2*floor(v(code)/{1 << (bit + 1)}+{EPSILON:g}))")


def bit_sources(vdd, bits=BITS):
    """Deck lines making each bit d<k> from the code, with a DC source in series for the operating points."""
    lines = []
    for bit in reversed(range(bits)):
        lines.append(f"bbit{bit} b{bit} 0 v={bit_expression(bit, vdd)}")
        lines.append(f"vbit{bit} d{bit} b{bit} 0")
    return lines


def op_commands(code, vdd, bits=BITS):
    """Control lines for the operating point of one code with the bits held by the DC sources."""
    levels = bit_levels(code, vdd, bits)
    lines = [f"alter vbit{bit} dc={level:g}" for bit, level in zip(reversed(range(bits)), levels)]
    return lines + ["op", f"write op_{code}.raw {OUTP}"]


def code_table(codes, per_line=16):
    """Behavioural code voltage that takes the value codes[k] at sweep index k."""
    pairs = [f"{index},{code}" for index, code in enumerate(codes)]
    rows = [", ".join(pairs[start:start + per_line]) for start in range(0, len(pairs), per_line)]
    return "\n".join(["bcode code 0 v=pwl(v(index),"] + [f"+ {row}," for row in rows[:-1]] + [f"+ {rows[-1]})"])


def deck(header, netlist, vdd, sweeps=((RAW, SWEEP_CODES),)):
    """Testbench of the code sweeps and the separate operating points.

    Each sweep is a raw file name and the rising codes that it visits. One table holds the codes of
    every sweep after each other, and each sweep runs over its own range of indices.
    """
    table = [int(code) for _, codes in sweeps for code in codes]
    if not table or table[0] != 0:
        raise ValueError("the first sweep must start at code 0, which the operating points use")
    for name, codes in sweeps:
        if len(codes) < 2 or any(later <= earlier for earlier, later in zip(codes, codes[1:])):
            raise ValueError(f"the codes of {name} must rise")
    pins = " ".join(f"d{bit}" for bit in reversed(range(BITS)))
    lines = [
        "linearity: dac8 code sweep with the latches transparent",
        f".include {header}",
        f".include {netlist}",
        "",
        "* Supplies, clock and reference",
        f"vdda vdda 0 {vdd}",
        f"vddd vddd 0 {vdd}",
        f"vclk clk 0 {vdd}",
        f"iref vdda iref {IREF * 1e6:g}u",
        "",
        "* Sweep index, its code and the bits",
        "vindex index 0 0",
        code_table(table),
        *bit_sources(vdd),
        "",
        "* Loads through the ammeters",
        f"rloadp vdda loadp {LOAD}",
        "vsensep loadp outp 0",
        f"rloadn vdda loadn {LOAD}",
        "vsensen loadn outn 0",
        "",
        f"xdac {pins} clk iref outp outn vdda vddd 0 dac8",
        "",
        "* Skip the devices whose voltages did not move, and take large gmin steps where a code needs them",
        "* (nearly every code at ff_cold). Both leave the currents unchanged to seven digits.",
        ".option bypass=1 gminfactor=100",
        "",
        ".control",
        "set num_threads=1",
    ]
    first = 0
    for name, codes in sweeps:
        lines += [f"dc vindex {first} {first + len(codes) - 1} 1", f"write {name} {OUTP} {OUTN} {CODE}"]
        first += len(codes)
    lines += ["", "* Operating points with the code at zero", "alter vindex dc=0"]
    for code in OP_CODES:
        lines += op_commands(code, vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_log(log):
    """Refuse a run in which ngspice gave up on an analysis."""
    for line in log.splitlines():
        lowered = line.lower()
        if "simulation" in lowered and "aborted" in lowered:
            raise ngspice.SimulationError(f"ngspice: {line.strip()}")


def simulate(text, folder, name="linearity"):
    """Run a deck in the bench's own ngspice mode and return its log."""
    # Run without a time limit, because the sign-off bounds the whole run
    folder = Path(folder)
    startup = folder / "own_mode"
    startup.mkdir(parents=True, exist_ok=True)
    (startup / ".spiceinit").write_text(OWN_MODE)
    log = ngspice.run(text, folder, name, timeout=None, environment={"SPICE_USERINIT_DIR": str(startup)})
    check_log(log)
    return log


def read_sweep(path, expected=SWEEP_CODES):
    """Checked outp and outn currents of one sweep, each keyed by code."""
    traces = read_traces(path, [CODE, OUTP, OUTN])
    outp = checked_sweep(traces[CODE], traces[OUTP], expected)
    outn = dict(zip(outp, np.asarray(traces[OUTN], dtype=float).tolist()))
    return outp, outn


def bench_figures(folder):
    """Every figure of the bench from the raw files of one run."""
    folder = Path(folder)
    outp, outn = read_sweep(folder / RAW)
    figures = static_figures(outp)

    # Compare the complementary output and the separate operating points
    figures["outn_sum_error_pct"] = sum_error_pct(list(outp.values()), list(outn.values()))
    op_currents = {}
    for code in OP_CODES:
        op_currents[code] = float(read_traces(folder / f"op_{code}.raw", [OUTP])[OUTP][0])
    figures["op_check_lsb"] = distance_lsb(outp, op_currents)
    return figures


def settings():
    """Run folder, header, netlist and supply given by the sign-off."""
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        values[name] = os.environ.get(name)
        if not values[name]:
            raise MeasureError(f"{name} is not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise MeasureError(f"{name}={values[name]} is not a file")
    try:
        vdd = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD={values['SIGNOFF_VDD']} is not a number") from None
    return Path(values["SIGNOFF_DIR"]), values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], vdd


def main():
    try:
        folder, header, netlist, vdd = settings()
    except MeasureError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 2

    try:
        simulate(deck(header, netlist, vdd), folder)
        figures = bench_figures(folder)
    except (MeasureError, ngspice.SimulationError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if figures["op_check_lsb"] > OP_LIMIT_LSB:
        print(f"linearity: the operating points lie {figures['op_check_lsb']:.3g} LSB from the superposed "
              f"outputs, more than {OP_LIMIT_LSB} LSB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
