# Switch timing spread
import math
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from penvane.cells.sizes import DRIVER_SIZES
from penvane.kit import Kit, KitError
from penvane.measure.raw import MeasureError, read_traces
from penvane.measure.switch_mc import rising_crossings
from penvane.primitives.geometry import CONTACT_REGION
from penvane.sim import ngspice
from penvane.sim.ngspice import SimulationError
from penvane.sizing.runs import LIMITS, ROOT, WORKERS, Report, corners, run_all

SWITCH = "nfet_01v8_lvt"
LENGTH = 0.15
UNIT_WIDTH = 0.42
UNIT_CURRENT = 2.5e-6
WEIGHTS = (1, 32)
SAMPLES = 30
OUTPUT_DROP = 0.16
FOLDER = ROOT / "build" / "sizing" / "switch_timing"
RAW = "switch_timing.raw"

# Switches on one output, binary then unary, in LSB
DAC_SWITCHES = (1, 2, 4, 8, 16) + (32,) * 7
BINARY_BITS = 5
OUTPUT_BUDGET = 0.2e-12
CODES = (0, 128, 255)

# Input edge and transient (s)
EDGE_START = 0.2e-9
EDGE = 50e-12
EDGE_MIDDLE = EDGE_START + EDGE / 2
STOP = 0.6e-9
MAX_STEP = 0.5e-12

# Step of the check run on the nominal edge (s)
FINE_STEP = 0.1e-12

# Half width of the window that reads a gate slope (s)
SLOPE_WINDOW = 0.5e-12

AC_FREQUENCY = 10e6
EPSILON_0 = 8.8541878128e-12


@dataclass(frozen=True)
class Part:
    name: str
    device: str
    width: float
    length: float
    drain: str
    gate: str
    source: str
    body: str


# Swing-reduced driver of one switch gate, with each weight's pull-up and accelerator from the driver procedure
def driver_parts(weight):
    pull_up, pull_up_length, accelerator, accelerator_length = DRIVER_SIZES[weight]
    return (
        Part("m2", "pfet_01v8", pull_up, pull_up_length, "out", "in", "vdd", "vdd"),
        Part("ms", "nfet_01v8_lvt", 0.42, 0.15, "out", "in", "x", "0"),
        Part("mb", "nfet_01v8_lvt", 0.42, 16, "x", "vdd", "0", "0"),
        Part("m3", "nfet_03v3_nvt", 0.42, 0.9, "vdd", "vdd", "out", "0"),
        Part("m5", "pfet_01v8_hvt", accelerator, accelerator_length, "out", "inbar", "0", "vdd"),
    )


BENCH = """\
switch timing of a {weight} LSB switch pair
{header}
.param vdd={vdd}

.subckt srd in inbar out vdd{mask}
{driver}
.ends

vsup vdd 0 {{vdd}}
vina ina 0 pwl(0 0 {start:g} 0 {end:g} {{vdd}})
vinb inb 0 pwl(0 {{vdd}} {start:g} {{vdd}} {end:g} 0)
xsrda ina inb sa vdd srd
xsrdb inb ina sb vdd srd
vga sa ga 0
vgb sb gb 0
{switch_a}
{switch_b}
itail cs 0 {current:g}
vda da 0 {{vdd-{drop}}}
vdb db 0 {{vdd-{drop}}}

.control
set num_threads=1
{analysis}
.endc
.end
"""

NOMINAL = """\
save v(ga) v(gb) i(vga) i(vgb) {channel_a} {channel_b}
tran 0.1p {stop:g} 0 {step:g}
let ida = {channel_a}
let idb = {channel_b}
write {raw} v(ga) v(gb) i(vga) i(vgb) ida idb"""

MONTE_CARLO = """\
let sample = 1
while sample <= {samples}
  setseed $&sample
  reset
  save {channel_a} {channel_b}
  tran 0.1p {stop:g} 0 {step:g}
  let difference = {channel_b} - {channel_a}
  meas tran split when difference=0 rise=last
  echo "split_$&sample = $&split"
  destroy all
  let sample = sample + 1
end"""

OUTPUT = """\
switch drain capacitance on one output
{header}
.param vdd={vdd}
vsup vdd 0 {{vdd}}
vlow low 0 {low:.6f}
{pairs}

.control
set num_threads=1
ac lin 1 {frequency:g} {frequency:g}
{prints}
.endc
.end
"""


@dataclass(frozen=True)
class Edge:
    weight: int
    delay: float
    low: float
    peak: float
    dip: float
    final: float
    falling_current: float
    rising_current: float
    falling_slope: float
    rising_slope: float

    @property
    def drive(self):
        return self.falling_current + self.rising_current

    @property
    def slope(self):
        return self.falling_slope + self.rising_slope

    @property
    def capacitance(self):
        return self.drive / self.slope


# Kit figures

@lru_cache(maxsize=None)
def _model_text(path):
    return Path(path).read_text()


def device_text(device, kit=None):
    """The device's subcircuit in the kit's FET models."""
    kit = kit or Kit()
    text = _model_text(str(kit.fet_models))
    start = re.search(rf"^\.subckt\s+sky130_fd_pr__{re.escape(device)}\s", text, re.M)
    if not start:
        raise KitError(f"device {device!r} is not in the kit's models ({kit.fet_models})")
    end = text.find(".ends", start.end())
    return text[start.end():end]


def oxide(device=SWITCH, kit=None):
    """Oxide thickness toxe (m) and relative permittivity epsrox, the same in every model bin."""
    text = device_text(device, kit)
    found = {}
    for name in ("toxe", "epsrox"):
        values = {float(value) for value in re.findall(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)}
        if len(values) != 1:
            raise KitError(f"{device}: the model bins give {name} {sorted(values)}, not one value")
        found[name] = values.pop()
    return found["toxe"], found["epsrox"]


def oxide_capacitance(device=SWITCH, kit=None):
    """Cox in F/m²."""
    toxe, epsrox = oxide(device, kit)
    return epsrox * EPSILON_0 / toxe


def threshold_coefficient(device=SWITCH, kit=None):
    """Vth mismatch coefficient of one device in V·m."""
    kit = kit or Kit()
    name = f"sw_mm_vth0_sky130_fd_pr__{device}"
    path = kit.models_dir / "continuous" / "models_global.spice"
    values = re.findall(rf"\b{name}\s*=\s*([-+0-9.eE]+)", _model_text(str(path)))
    if len(values) != 1:
        raise KitError(f"{path.name} gives {len(values)} values of {name}, not one")

    # Require the draw to scale with 1/√(WL), where the kit's scale option puts W and L in µm
    draw = f"{name}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    if draw not in device_text(device, kit).replace(" ", ""):
        raise KitError(f"{device} does not draw its threshold as {draw}")
    return float(values[0]) * 1e-6


def pair_coefficient(device=SWITCH, kit=None):
    """Vth mismatch coefficient of a pair of separate devices in V·m."""
    return math.sqrt(2) * threshold_coefficient(device, kit)


def spread_limit():
    """Sign-off limit on the σ of the switch timing (s) and its sample count."""
    with open(LIMITS, "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    spec = next(item for item in specs if item["name"] == "switch_timing_spread")
    if spec.get("unit") != "ps":
        raise ValueError(f"switch_timing_spread is given in {spec.get('unit')}, not ps")
    return spec["max"] * 1e-12, spec["samples"]


# Formula

def timing_sigma(coefficient, cox, width, length, current):
    """σ of the switching time (s) from the pair's Vth coefficient, all arguments in SI units."""
    if min(coefficient, cox, width, length, current) <= 0:
        raise ValueError("every argument of the timing formula must be positive")
    return coefficient * cox * math.sqrt(width * length) / current


def slope_sigma(coefficient, width, length, slope):
    """σ of the switching time (s) for a gate difference that moves at slope (V/s)."""
    return coefficient / math.sqrt(width * length) / slope


def sigma_error(sigma, samples):
    return sigma / math.sqrt(2 * (samples - 1))


def switch_width(weight):
    return round(UNIT_WIDTH * weight, 3)


# Decks

def instance(name, drain, gate, source, body, device, width, length):
    # Give every diffusion the contact region of a single finger
    area = width * CONTACT_REGION
    perimeter = 2 * (width + CONTACT_REGION)
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} w={width:g} "
            f"l={length:g} ad={area:.5g} as={area:.5g} pd={perimeter:.5g} ps={perimeter:.5g}")


def channel(name):
    return f"@m.{name}.msky130_fd_pr__{SWITCH}[id]"


def bench(weight, corner, analysis, header, driver_mismatch=True):
    width = switch_width(weight)
    devices = "\n".join(instance(part.name, part.drain, part.gate, part.source, part.body,
                                 part.device, part.width, part.length) for part in driver_parts(weight))

    # Setting MC_MM_SWITCH=0 on the driver subcircuit hides the kit's global switch from the
    # devices inside it, so only the two switches draw mismatch
    mask = "" if driver_mismatch else " MC_MM_SWITCH=0"
    return BENCH.format(
        weight=weight, header=header, vdd=corner.vdd, mask=mask, driver=devices,
        start=EDGE_START, end=EDGE_START + EDGE,
        switch_a=instance("a", "da", "ga", "cs", "0", SWITCH, width, LENGTH),
        switch_b=instance("b", "db", "gb", "cs", "0", SWITCH, width, LENGTH),
        current=UNIT_CURRENT * weight, drop=OUTPUT_DROP, analysis=analysis)


def nominal_deck(weight, corner, step=MAX_STEP):
    analysis = NOMINAL.format(channel_a=channel("xa"), channel_b=channel("xb"), stop=STOP,
                              step=step, raw=RAW)
    return bench(weight, corner, analysis, Kit().header(corner.process, corner.temp))


def monte_carlo_deck(weight, corner, samples=SAMPLES, driver_mismatch=True):
    # Seed every sample with setseed ahead of its reset, and save the channel currents again
    # after it, because reset drops the save list
    analysis = MONTE_CARLO.format(samples=samples, channel_a=channel("xa"),
                                  channel_b=channel("xb"), stop=STOP, step=MAX_STEP)
    header = Kit().header(corner.process, corner.temp, mismatch=True)
    return bench(weight, corner, analysis, header, driver_mismatch)


def output_deck(corner, low, weights=None):
    # Bias one pair for every switch size and state, with the AC source on the probed drain
    weights = weights or sorted(set(DAC_SWITCHES))
    pairs = []
    prints = []
    for weight in weights:
        width = switch_width(weight)
        for state, (probed, other) in (("on", ("vdd", "low")), ("off", ("low", "vdd"))):
            tag = f"{state}_{weight}"
            pairs += [instance(f"p_{tag}", f"p_{tag}", probed, f"cs_{tag}", "0", SWITCH, width,
                               LENGTH),
                      instance(f"n_{tag}", f"n_{tag}", other, f"cs_{tag}", "0", SWITCH, width,
                               LENGTH),
                      f"i_{tag} cs_{tag} 0 {UNIT_CURRENT * weight:g}",
                      f"vp_{tag} p_{tag} 0 dc {{vdd-{OUTPUT_DROP}}} ac 1",
                      f"vn_{tag} n_{tag} 0 {{vdd-{OUTPUT_DROP}}}"]
            prints += [f"let c_{tag} = -imag(vp_{tag}#branch) / (2 * pi * {AC_FREQUENCY:g})",
                       f'echo "c_{tag} = $&c_{tag}"']
    header = Kit().header(corner.process, corner.temp)
    return OUTPUT.format(header=header, vdd=corner.vdd, low=low, pairs="\n".join(pairs),
                         frequency=AC_FREQUENCY, prints="\n".join(prints))


# Results

def value_at(time, values, moment):
    return float(np.interp(moment, time, values))


def edge(weight, time, gate_a, gate_b, current_a, current_b, channel_a, channel_b):
    """Nominal edge with switch a turning off and switch b turning on."""
    time = np.asarray(time, dtype=float)
    gate_a = np.asarray(gate_a, dtype=float)
    difference = np.asarray(channel_b, dtype=float) - np.asarray(channel_a, dtype=float)
    if difference[0] >= 0:
        raise MeasureError("the pair current does not start in switch a")
    if difference[-1] <= 0:
        raise MeasureError("the pair current does not end in switch b")
    crossings = rising_crossings(time, difference)
    if crossings.size == 0:
        raise MeasureError("the pair current does not split")
    split = float(crossings[-1])

    # Read the gate currents at the split and the gate slopes over a short window
    before, after = split - SLOPE_WINDOW, split + SLOPE_WINDOW
    falling = (value_at(time, gate_a, before) - value_at(time, gate_a, after)) / (after - before)
    rising = (value_at(time, gate_b, after) - value_at(time, gate_b, before)) / (after - before)
    out_of_a = -value_at(time, current_a, split)
    into_b = value_at(time, current_b, split)
    if min(falling, rising, out_of_a, into_b) <= 0:
        raise MeasureError(f"the gates are not driven apart at the split ({split * 1e9:.4f} ns)")

    return Edge(weight=weight, delay=split - EDGE_MIDDLE, low=float(gate_b[0]),
                peak=float(gate_a.max()), dip=float(gate_a[time > split].min()),
                final=float(gate_a[-1]),
                falling_current=out_of_a, rising_current=into_b,
                falling_slope=falling, rising_slope=rising)


def read_edge(path, weight):
    traces = read_traces(path, ["time", "v(ga)", "v(gb)", "i(vga)", "i(vgb)", "i(ida)", "i(idb)"])
    return edge(weight, traces["time"], traces["v(ga)"], traces["v(gb)"], traces["i(vga)"],
                traces["i(vgb)"], traces["i(ida)"], traces["i(idb)"])


def split_times(log, samples=SAMPLES):
    """Split time of every sample after the input midpoint (s)."""
    names = [f"split_{sample}" for sample in range(1, samples + 1)]
    values = ngspice.figures(log, names)
    times = np.array([values[name] for name in names]) - EDGE_MIDDLE
    if not np.all(np.isfinite(times)) or np.any(times <= 0) or np.any(times >= STOP - EDGE_MIDDLE):
        raise SimulationError("a split time lies outside the transient")

    # Reject a batch that repeats its draw
    if len(set(times)) < samples / 2:
        raise SimulationError("the split time repeats between samples")
    return times


def read_output(log, weights=None):
    """Drain capacitance (F) of an on and an off switch of every size."""
    weights = weights or sorted(set(DAC_SWITCHES))
    names = [f"c_{state}_{weight}" for weight in weights for state in ("on", "off")]
    values = ngspice.figures(log, names)
    if any(value <= 0 for value in values.values()):
        raise SimulationError("a drain capacitance is not positive")
    return {weight: (values[f"c_on_{weight}"], values[f"c_off_{weight}"]) for weight in weights}


def switches_on(code):
    """On state of every switch of DAC_SWITCHES on the positive output for one code."""
    if not 0 <= code <= 255:
        raise ValueError(f"code {code} is not an 8-bit code")
    binary = code % (1 << BINARY_BITS)
    unary = code >> BINARY_BITS
    states = [bool(binary >> bit & 1) for bit in range(BINARY_BITS)]
    states += [index < unary for index in range(len(DAC_SWITCHES) - BINARY_BITS)]
    return states


def output_load(capacitances, code):
    """Switch capacitance on the positive output (F) for one code."""
    return sum(capacitances[weight][0 if on else 1]
               for weight, on in zip(DAC_SWITCHES, switches_on(code)))


# Runs

def nominal_corner():
    for corner in corners():
        if corner.process == "tt":
            return corner
    raise ValueError("the sign-off corners hold no tt corner")


def nominal_edges(weights, corner, folder=FOLDER, workers=WORKERS, step=MAX_STEP,
                  prefix="nominal"):
    folder = Path(folder)
    jobs = [(f"{prefix}_{weight}", nominal_deck(weight, corner, step)) for weight in weights]
    for name, _ in jobs:
        (folder / name / RAW).unlink(missing_ok=True)
    run_all(jobs, folder, workers)
    return {weight: read_edge(folder / f"{prefix}_{weight}" / RAW, weight) for weight in weights}


def check_sizes(kit):
    for weight in WEIGHTS:
        for part in driver_parts(weight):
            kit.check_size(part.device, part.width, part.length)
    for weight in set(WEIGHTS) | set(DAC_SWITCHES):
        kit.check_size(SWITCH, switch_width(weight), LENGTH)


def main():
    start = time.monotonic()
    report = Report("switch_timing", "Switch timing spread")
    workers = WORKERS
    kit = Kit()
    check_sizes(kit)
    corner = nominal_corner()

    # Read the oxide and the mismatch coefficient from the kit
    toxe, epsrox = oxide(SWITCH, kit)
    cox = oxide_capacitance(SWITCH, kit)
    single = threshold_coefficient(SWITCH, kit)
    pair = pair_coefficient(SWITCH, kit)
    print(f"switch_timing: toxe {toxe * 1e9:.4f} nm, Cox {cox * 1e3:.3f} fF/µm², "
          f"A_VT {single * 1e9:.3f} mV·µm per device, {pair * 1e9:.3f} mV·µm per pair",
          flush=True)

    # Run the nominal edge of both switch sizes
    print(f"switch_timing: nominal edges at {corner.name} for {', '.join(map(str, WEIGHTS))} LSB",
          flush=True)
    edges = nominal_edges(WEIGHTS, corner, FOLDER, workers)
    fine = nominal_edges(WEIGHTS, corner, FOLDER, workers, FINE_STEP, "fine_step")
    formula = {}
    for weight, item in edges.items():
        width = switch_width(weight) * 1e-6
        formula[weight] = timing_sigma(pair, cox, width, LENGTH * 1e-6, item.drive)
        print(f"  {weight:>2} LSB  split {item.delay * 1e12:.2f} ps after the input midpoint, "
              f"I_drive {item.drive * 1e6:.2f} µA, C_in {item.capacitance * 1e15:.3f} fF, "
              f"formula σ {formula[weight] * 1e12:.3f} ps, split moves "
              f"{(fine[weight].delay - item.delay) * 1e12:+.4f} ps at a "
              f"{FINE_STEP * 1e12:g} ps step", flush=True)

    # Run the Monte Carlo batches and the output capacitance
    jobs = []
    for weight in WEIGHTS:
        jobs.append((f"monte_carlo_{weight}", monte_carlo_deck(weight, corner)))
        jobs.append((f"switches_only_{weight}",
                     monte_carlo_deck(weight, corner, driver_mismatch=False)))
    jobs.append(("output", output_deck(corner, edges[max(WEIGHTS)].low)))
    print(f"switch_timing: {2 * len(WEIGHTS)} Monte Carlo batches of {SAMPLES} samples and the "
          f"output capacitance on {workers} workers", flush=True)
    logs = run_all(jobs, FOLDER, workers)
    spreads = {}
    for weight in WEIGHTS:
        every = split_times(logs[f"monte_carlo_{weight}"])
        switches = split_times(logs[f"switches_only_{weight}"])
        spreads[weight] = (every, switches)
        print(f"  {weight:>2} LSB  Monte Carlo σ {every.std(ddof=1) * 1e12:.3f} ps, switches only "
              f"{switches.std(ddof=1) * 1e12:.3f} ps, formula / Monte Carlo "
              f"{formula[weight] / every.std(ddof=1):.3f}", flush=True)
    capacitances = read_output(logs["output"])
    for code in CODES:
        print(f"  code {code:>3}  {output_load(capacitances, code) * 1e15:.1f} fF on outp",
              flush=True)

    write_report(report, corner, toxe, epsrox, cox, single, pair, edges, fine, formula, spreads,
                 capacitances)
    report.write(workers=workers)
    print(f"switch_timing: done in {time.monotonic() - start:.0f} s", flush=True)
    return 0


# Report

def femto(value, digits=2):
    return f"{value * 1e15:.{digits}f}"


def pico(value, digits=2):
    return f"{value * 1e12:.{digits}f}"


def write_report(report, corner, toxe, epsrox, cox, single, pair, edges, fine, formula, spreads,
                 capacitances):
    sizes = " and ".join(f"{weight} LSB" for weight in WEIGHTS)
    columns = ["Quantity"] + [f"{weight} LSB" for weight in WEIGHTS]

    report.add(
        f"Every current source of `dac8` is steered by a pair of `{SWITCH}` switches "
        f"(L = {LENGTH} µm, W = {UNIT_WIDTH} µm per LSB of weight) whose drains sit on the two "
        "outputs. Each switch gate has its own swing-reduced driver (SRD), which drives the gate "
        "to the supply to turn the switch on and to a low level near 1 V to turn it off. A "
        "threshold mismatch between the two switches moves the moment at which the pair "
        "hands its current over, and this page estimates that timing spread by formula and by "
        f"Monte Carlo for the {sizes} switches. It also adds up the drain capacitance that the "
        "switches put on one output.",
        "",
        "## Testbench",
        "",
        f"The bench holds one pair of separate switch instances with their bodies at ground, an "
        f"ideal tail current of {UNIT_CURRENT * 1e6:g} µA per LSB and both drains held "
        f"{OUTPUT_DROP} V below the supply by voltage sources. Each gate is driven by its own SRD, "
        "and the two SRDs get complementary inputs, stepped between 0 V and the supply with "
        f"{EDGE * 1e12:.0f} ps edges. Every run is at {corner.name} ({corner.vdd} V, "
        f"{corner.temp:g} °C). Each weight's SRD has the pull-up M2 and accelerator M5 that the driver "
        "procedure chose for it.",
        "",
    )
    parts = {weight: driver_parts(weight) for weight in WEIGHTS}
    report.table(["Device", "Type"] + [f"W/L at {weight} LSB (µm)" for weight in WEIGHTS]
                 + ["Drain", "Gate", "Source", "Body"],
                 [[part.name.upper(), f"`{part.device}`"]
                  + [f"{parts[weight][index].width:g}/{parts[weight][index].length:g}" for weight in WEIGHTS]
                  + [part.drain, part.gate, part.source, part.body]
                  for index, part in enumerate(parts[WEIGHTS[0]])])
    report.add(
        "In the SRD, `in` is the driver's own input, `inbar` is the input of the other driver "
        "and `x` is the node between MS and MB. Every drain and source has the "
        f"{CONTACT_REGION} µm diffusion of a single finger. Wiring is not included.",
        "",
        "The edge turns switch a off and switch b on. The switching time is the moment at which "
        "the two channel currents (the BSIM `id` of each switch) are equal, taken from the "
        "midpoint of the input edge. The drain terminal currents are not used, because while "
        "the gates move they carry gate-drain displacement current larger than the 1 LSB "
        f"pair current. The transient runs with a maximum step of {MAX_STEP * 1e12:g} ps. "
        f"The nominal edge is run again with {FINE_STEP * 1e12:g} ps steps to show that the "
        "step does not move the split.",
        "",
        "## Formula",
        "",
        "By *High-Speed Design of High-Resolution DACs*, section 4.3.1 (equations 4.13 to "
        "4.15), the switching time of a pair spreads with",
        "",
        "σ_Δt = A_VT × Cox × √(WL) / I_drive",
        "",
        "where A_VT is the threshold mismatch coefficient of the pair, Cox the gate oxide "
        "capacitance, W and L the switch size and I_drive the current that charges the switch "
        "gate while it changes state. A_VT is √2 times the kit's coefficient for one device, "
        "because the two switches draw their thresholds independently. Cox is computed from the "
        "model's oxide thickness and permittivity.",
        "",
    )
    report.table(["Kit figure", "Value"], [
        ["toxe (nm)", f"{toxe * 1e9:.4f}"],
        ["epsrox", f"{epsrox:g}"],
        ["Cox (fF/µm²)", f"{cox * 1e3:.3f}"],
        ["A_VT, one device (mV·µm)", f"{single * 1e9:.3f}"],
        ["A_VT, pair (mV·µm)", f"{pair * 1e9:.3f}"],
    ])
    report.add(
        "The pair hands its current over when the difference of its two gate voltages equals "
        "the threshold difference. Both gates move at that moment, so a threshold error shifts "
        "the split by the threshold difference divided by the sum of the two gate slopes. "
        "I_drive is therefore the sum of the currents that the two SRDs deliver into their "
        "switch gates at the nominal split. Each is read through a 0 V source between the SRD "
        "output and the gate, so the current that charges the SRD's own output capacitance is "
        "left out. C_in is I_drive divided by the sum of the gate slopes, which is the gate "
        "capacitance that the switches actually present while they change state.",
        "",
        "## Nominal edge",
        "",
    )

    def row(label, pick):
        return [label] + [pick(weight) for weight in WEIGHTS]

    rows = [
        row("Switch W (µm)", lambda weight: f"{switch_width(weight):g}"),
        row("Pair current (µA)", lambda weight: f"{UNIT_CURRENT * weight * 1e6:g}"),
        row("SRD low level before the edge (V)", lambda weight: f"{edges[weight].low:.3f}"),
        row("Off-going gate peak (V)", lambda weight: f"{edges[weight].peak:.3f}"),
        row("Off-going gate minimum (V)", lambda weight: f"{edges[weight].dip:.3f}"),
        row("Off-going gate at the end of the run (V)",
            lambda weight: f"{edges[weight].final:.3f}"),
        row("Split after the input midpoint (ps)", lambda weight: pico(edges[weight].delay, 1)),
        row(f"Split moved by a {FINE_STEP * 1e12:g} ps step (ps)",
            lambda weight: pico(fine[weight].delay - edges[weight].delay, 4)),
        row("Current out of the off-going gate (µA)",
            lambda weight: f"{edges[weight].falling_current * 1e6:.2f}"),
        row("Current into the on-going gate (µA)",
            lambda weight: f"{edges[weight].rising_current * 1e6:.2f}"),
        row("I_drive (µA)", lambda weight: f"{edges[weight].drive * 1e6:.2f}"),
        row("Sum of the gate slopes (mV/ps)", lambda weight: f"{edges[weight].slope * 1e-9:.2f}"),
        row("C_in (fF)", lambda weight: femto(edges[weight].capacitance, 3)),
        row("Cox × W × L (fF)",
            lambda weight: femto(cox * switch_width(weight) * LENGTH * 1e-12, 3)),
    ]
    report.table(columns, rows)
    report.add(
        "The off-going gate first rises above the supply, because the rising input couples "
        "into the SRD output through the gates of M2 and MS, and then falls below the SRD's "
        "static low level. The run "
        f"ends {(STOP - EDGE_MIDDLE) * 1e9:.3f} ns after the input midpoint, and the minimum is "
        "read up to that moment.",
        "",
        "## Timing spread",
        "",
        f"Each Monte Carlo batch runs {SAMPLES} samples in one ngspice process, with seeds 1 to "
        f"{SAMPLES} set by `setseed` ahead of every `reset`. In the main batches every device "
        "draws its threshold from the kit, including the SRDs. The switches-only batches use "
        "the same seeds with the SRDs' mismatch masked, so they show the part of the spread "
        "that the formula describes. The slope estimate is the pair's threshold σ divided by "
        "the sum of the simulated gate slopes, which is the formula with C_in in place of "
        "Cox × W × L.",
        "",
    )
    limit, count = spread_limit()
    every = {weight: spreads[weight][0].std(ddof=1) for weight in WEIGHTS}
    switches = {weight: spreads[weight][1].std(ddof=1) for weight in WEIGHTS}
    driver = {weight: math.sqrt(max(every[weight] ** 2 - switches[weight] ** 2, 0))
              for weight in WEIGHTS}
    slopes = {weight: slope_sigma(pair, switch_width(weight) * 1e-6, LENGTH * 1e-6,
                                  edges[weight].slope) for weight in WEIGHTS}
    rows = [
        row("Formula σ (ps)", lambda weight: pico(formula[weight], 3)),
        row("Slope estimate σ (ps)", lambda weight: pico(slopes[weight], 3)),
        row("Monte Carlo σ, every device (ps)",
            lambda weight: f"{pico(every[weight], 3)} ± "
                           f"{pico(sigma_error(every[weight], SAMPLES), 3)}"),
        row("Monte Carlo σ, switches only (ps)",
            lambda weight: f"{pico(switches[weight], 3)} ± "
                           f"{pico(sigma_error(switches[weight], SAMPLES), 3)}"),
        row("Monte Carlo mean split (ps)", lambda weight: pico(spreads[weight][0].mean(), 1)),
        row("Formula / Monte Carlo, every device",
            lambda weight: f"{formula[weight] / every[weight]:.2f}"),
        row("Formula / Monte Carlo, switches only",
            lambda weight: f"{formula[weight] / switches[weight]:.2f}"),
    ]
    report.table(columns, rows)
    report.add(
        "The ± figures are one standard error of a σ from "
        f"{SAMPLES} samples, about {100 / math.sqrt(2 * (SAMPLES - 1)):.0f} %. Against the "
        "switches-only spread the formula differs mainly by Cox × W × L / C_in, which is "
        + " and ".join(f"{cox * switch_width(weight) * LENGTH * 1e-12 / edges[weight].capacitance:.2f}"
                       for weight in WEIGHTS)
        + f" for the {sizes} switches. The slope estimate, which uses the simulated slopes "
        "instead, comes to "
        + " and ".join(f"{slopes[weight] / switches[weight]:.2f}" for weight in WEIGHTS)
        + " times the switches-only spread. The SRDs' own mismatch adds about "
        + " and ".join(f"{pico(driver[weight], 2)} ps" for weight in WEIGHTS)
        + " in quadrature, which the formula leaves out.",
        "",
        f"The sign-off limit `switch_timing_spread` is {pico(limit, 0)} ps (σ over {count} "
        "samples), measured by the `switch_mc` testbench from the gate crossing rather than "
        "from the input edge. "
        + ("Both Monte Carlo figures are below it." if max(every.values()) < limit
           else "A Monte Carlo figure exceeds it."),
        "",
        "## Output capacitance",
        "",
        "One output carries the drains of "
        f"{len(DAC_SWITCHES)} switches with {sum(DAC_SWITCHES)} LSB of width in total "
        f"({sum(DAC_SWITCHES) * UNIT_WIDTH:.2f} µm), which are the binary switches of 1 to 16 "
        f"LSB and {DAC_SWITCHES.count(32)} unary switches of 32 LSB. The drain capacitance of an "
        "on and an off switch of every size is taken from an AC run at "
        f"{AC_FREQUENCY / 1e6:g} MHz, with the drain at {OUTPUT_DROP} V below the supply, "
        "the on gate at the supply, the off gate at the 32 LSB SRD's low level "
        f"({edges[max(WEIGHTS)].low:.3f} V) and the pair's current in an ideal tail.",
        "",
    )
    report.table(["Switch (LSB)", "W (µm)", "On (fF)", "Off (fF)"],
                 [[f"{weight}", f"{switch_width(weight):g}", femto(on, 3), femto(off, 3)]
                  for weight, (on, off) in sorted(capacitances.items())])
    rows = []
    for code in CODES:
        load = output_load(capacitances, code)
        width = sum(weight for weight, on in zip(DAC_SWITCHES, switches_on(code)) if on)
        rows.append([f"{code}", f"{width}", femto(load, 1), f"{load / OUTPUT_BUDGET * 100:.0f}"])
    report.table(["Code", "On width on `outp` (LSB)", "Switch capacitance (fF)",
                  f"Share of the {femto(OUTPUT_BUDGET, 0)} fF budget (%)"], rows)
    worst = max(output_load(capacitances, code) for code in CODES)
    report.add(
        f"The worst case is {femto(worst, 1)} fF, which leaves "
        f"{femto(OUTPUT_BUDGET - worst, 0)} fF of the budget for wiring and everything else on "
        "the output.",
        "",
        "## Estimates",
        "",
        "The formula σ, the slope estimate and the output capacitance are estimates. The formula "
        "is first order in the gate slope and leaves out the SRDs' mismatch, and the "
        "capacitance leaves out wiring and assumes single-finger diffusions. The Monte Carlo "
        f"σ is a simulation of the kit's mismatch model on this bench with {SAMPLES} samples.",
        "",
        "## Running",
        "",
        "You run the procedure with `python -m penvane.sizing.switch_timing`. It takes the "
        "corner from `signoff/cells.limits.toml`, writes its decks and logs to "
        "`build/sizing/switch_timing` and this page to `doc/sizing/switch_timing.md`. "
        "`PENVANE_WORKERS` sets the number of ngspice processes. The tests in "
        "`tests/test_sizing_switch_timing.py` check the formula and hold it to the 1 LSB "
        "Monte Carlo.",
    )


if __name__ == "__main__":
    sys.exit(main())
