# Thermometer decoder gate sizing
import math
import sys
import time
from dataclasses import dataclass

from penvane.code_table import expected, read_table
from penvane.kit import Kit
from penvane.primitives.geometry import CONTACT_REGION
from penvane.sim import ngspice
from penvane.sim.ngspice import SimulationError
from penvane.sizing.runs import ROOT, WORKERS, Report, run_all

VDD = 1.5
PROCESS = "tt"
TEMP = 27.0
LENGTH = 0.15
UNIT_WIDTH = 0.42
GRID = 0.01
NMOS = "nfet_01v8"
PMOS = "pfet_01v8"
FOLDER = ROOT / "build" / "sizing" / "gates"

# Unit inverter loads for the resistance fit (F)
FIT_LOADS = (10e-15, 40e-15)

# Near-step input edge, so that the benches match the step model of the delay
EDGE = 1e-12

# Reference inverters standing in for the latch input on every output
OUTPUT_LOAD = 1

KINDS = {"inv": 1, "nand2": 2, "nand3": 3}


@dataclass(frozen=True)
class Gate:
    name: str
    kind: str
    inputs: tuple
    output: str


# NAND and inverter decoder, two gate levels from every input to every output
DECODER = (
    Gate("ia", "inv", ("a",), "an"),
    Gate("ib", "inv", ("b",), "bn"),
    Gate("ic", "inv", ("c",), "cn"),
    Gate("g1", "nand3", ("an", "bn", "cn"), "t1"),
    Gate("g2", "nand2", ("an", "bn"), "t2"),
    Gate("nbc", "nand2", ("b", "c"), "bcn"),
    Gate("g3", "nand2", ("an", "bcn"), "t3"),
    Gate("g4", "inv", ("an",), "t4"),
    Gate("nab", "nand2", ("a", "b"), "abn"),
    Gate("nac", "nand2", ("a", "c"), "acn"),
    Gate("g5", "nand2", ("abn", "acn"), "t5"),
    Gate("g6", "inv", ("abn",), "t6"),
    Gate("nabc", "nand3", ("a", "b", "c"), "abcn"),
    Gate("g7", "inv", ("abcn",), "t7"),
)

INPUTS = ("a", "b", "c")
OUTPUTS = ("t1", "t2", "t3", "t4", "t5", "t6", "t7")


def parallel(*ratios):
    """Equivalent W/L of devices in parallel."""
    return sum(ratios)


def series(*ratios):
    """Equivalent W/L of devices in series."""
    product = math.prod(ratios)
    return product / sum(product / ratio for ratio in ratios)


def code_bits(code):
    return bool(code & 4), bool(code & 2), bool(code & 1)


def evaluate(gates, code):
    """Logic value of every net for one input code."""
    values = dict(zip(INPUTS, code_bits(code)))
    pending = list(gates)
    while pending:
        ready = [gate for gate in pending if all(net in values for net in gate.inputs)]
        if not ready:
            raise ValueError(f"gates {', '.join(gate.name for gate in pending)} have undriven inputs")
        for gate in ready:
            if gate.kind not in KINDS or len(gate.inputs) != KINDS[gate.kind]:
                raise ValueError(f"gate {gate.name} is a {gate.kind} with {len(gate.inputs)} inputs")
            values[gate.output] = not all(values[net] for net in gate.inputs)
            pending.remove(gate)
    return values


def table_errors(gates):
    """(code, output, got) for every output that differs from the code table."""
    table = read_table()
    errors = []
    for code in range(8):
        values = evaluate(gates, code)
        for output, want in expected(code, table).items():
            if values.get(output) != want:
                errors.append((code, output, values.get(output)))
    return errors


def fanout(gates, net):
    return [gate for gate in gates if net in gate.inputs]


@dataclass(frozen=True)
class Devices:
    """Unit resistances (ohm for one unit device) and capacitances (F per um of width)."""
    r_eqn: float
    r_eqp: float
    gate_n: float
    gate_p: float
    drain_n: float
    drain_p: float


@dataclass(frozen=True)
class Reference:
    wn: float
    wp: float


def on_grid(width):
    return round(round(width / GRID) * GRID, 2)


def reference_inverter(devices):
    """Unit NMOS and the PMOS that matches its resistance."""
    wp = on_grid(UNIT_WIDTH * devices.r_eqp / devices.r_eqn)
    return Reference(UNIT_WIDTH, max(UNIT_WIDTH, wp))


def widths(kind, reference):
    """W_N and W_P of every device of a gate, sized to the reference inverter."""
    count = KINDS[kind]

    # Give each of the N stacked NMOS N times the reference width, so the stack has its W/L
    wn = on_grid(reference.wn * count)

    # Size each PMOS alone to the reference, as a single one may pull up
    return wn, reference.wp


def resistances(kind, reference, devices):
    """Pull-down and worst-case pull-up resistance in ohm."""
    wn, wp = widths(kind, reference)
    down = series(*[wn / UNIT_WIDTH] * KINDS[kind])
    return devices.r_eqn / down, devices.r_eqp / (wp / UNIT_WIDTH)


def input_capacitance(kind, reference, devices):
    wn, wp = widths(kind, reference)
    return devices.gate_n * wn + devices.gate_p * wp


def self_capacitance(kind, reference, devices):
    """Drains on the output: the top NMOS of the stack and every PMOS."""
    wn, wp = widths(kind, reference)
    return devices.drain_n * wn + KINDS[kind] * devices.drain_p * wp


@dataclass(frozen=True)
class Load:
    self: float
    fanout: float
    wire: float = 0.0

    @property
    def total(self):
        return self.self + self.fanout + self.wire


def load(gates, gate, reference, devices, terminals=None, capacitors=None):
    """Load of one gate's output: its own drains, the inputs it drives and any fixed capacitor."""
    terminals = terminals or {}
    capacitors = capacitors or {}
    driven = sum(input_capacitance(other.kind, reference, devices)
                 for other in fanout(gates, gate.output))
    driven += terminals.get(gate.output, 0) * input_capacitance("inv", reference, devices)
    driven += capacitors.get(gate.output, 0.0)
    return Load(self_capacitance(gate.kind, reference, devices), driven)


def predicted_delay(gate, reference, devices, total):
    """0.7 R C with the worse of the pull-down and pull-up resistance."""
    return 0.7 * max(resistances(gate.kind, reference, devices)) * total


# Netlists

def device(name, drain, gate, source, body, model, width):
    """One finger with source and drain as Magic's generator draws them."""
    area = width * CONTACT_REGION
    perimeter = 2 * (width + CONTACT_REGION)
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width:.2f} l={LENGTH} "
            f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")


def gate_devices(gate, reference, nets=None):
    """Transistors of one gate, its nets renamed through nets."""
    nets = nets or {}
    inputs = [nets.get(net, net) for net in gate.inputs]
    output = nets.get(gate.output, gate.output)
    wn, wp = widths(gate.kind, reference)
    lines = []

    # Add the pull-up devices in parallel
    for index, net in enumerate(inputs):
        lines.append(device(f"{gate.name}_p{index}", output, net, "vdd", "vdd", PMOS, wp))

    # Stack the pull-down with the first input at the output
    nodes = [output] + [f"{gate.name}_s{index}" for index in range(1, len(inputs))] + ["0"]
    for index, net in enumerate(inputs):
        lines.append(device(f"{gate.name}_n{index}", nodes[index], net, nodes[index + 1], "0", NMOS, wn))
    return lines


def deck(title, body, control):
    return (f"{title}\n{Kit().header(PROCESS, TEMP)}vdd vdd 0 {VDD}\n" + "\n".join(body)
            + "\n\n.control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n")


def echo(name):
    return f'echo "{name} = $&m_{name}"'


# Unit devices

def resistance_deck():
    """Unit inverters into two capacitors, stepped up and back down."""
    unit = Reference(UNIT_WIDTH, UNIT_WIDTH)
    body = [f"vin in 0 pwl(0 0 100p 0 {100e-12 + EDGE:.4g} {VDD} 3n {VDD} {3e-9 + EDGE:.4g} 0)"]
    control = ["tran 0.2p 6n"]
    for index, capacitance in enumerate(FIT_LOADS):
        body += gate_devices(Gate(f"u{index}", "inv", ("in",), f"out{index}"), unit)
        body.append(f"cl{index} out{index} 0 {capacitance:.4g}")
        control += [f"meas tran m_fall{index} trig v(in) val={VDD / 2} rise=1 "
                    f"targ v(out{index}) val={VDD / 2} fall=1",
                    f"meas tran m_rise{index} trig v(in) val={VDD / 2} fall=1 "
                    f"targ v(out{index}) val={VDD / 2} rise=1",
                    echo(f"fall{index}"), echo(f"rise{index}")]
    return deck("unit inverter delay into two loads", body, control)


def unit_resistances(log):
    """R_eqn and R_eqp of a unit device from the slope of delay over load."""
    names = [f"{edge}{index}" for index in range(len(FIT_LOADS)) for edge in ("fall", "rise")]
    values = ngspice.figures(log, names)
    step = FIT_LOADS[1] - FIT_LOADS[0]
    result = []
    for edge in ("fall", "rise"):
        slope = (values[f"{edge}1"] - values[f"{edge}0"]) / step
        if not all(values[f"{edge}{index}"] > 0 for index in range(len(FIT_LOADS))) or slope <= 0:
            raise SimulationError(f"the unit inverter {edge} delays {values[f'{edge}0']:.4g} s and "
                                  f"{values[f'{edge}1']:.4g} s do not grow with the load")
        result.append(slope / 0.7)
    return tuple(result)


# Off and on ends of a switching event for each device (drain, gate), source and body
SWING_ENDS = {
    "n": (NMOS, (VDD, 0.0), (0.0, VDD), "0"),
    "p": (PMOS, (0.0, VDD), (VDD, 0.0), "vdd"),
}
RAMP = 1e-9


def capacitance_deck():
    """Unit devices moved from off to on along a path on which they never conduct."""
    body, control = [], [f"tran 1p {2.4 * RAMP:.4g}"]
    for kind, (model, (drain_off, gate_off), (drain_on, gate_on), rail) in SWING_ENDS.items():
        body.append(device(kind, f"d{kind}", f"g{kind}", rail, rail, model, UNIT_WIDTH))

        # Move the drain with the gate off, then the gate with no drain-source voltage
        body.append(f"vd{kind} d{kind} 0 pwl(0 {drain_off} {0.1 * RAMP:.4g} {drain_off} "
                    f"{1.1 * RAMP:.4g} {drain_on})")
        body.append(f"vg{kind} g{kind} 0 pwl(0 {gate_off} {1.2 * RAMP:.4g} {gate_off} "
                    f"{2.2 * RAMP:.4g} {gate_on})")
        for terminal in ("g", "d"):
            control += [f"meas tran m_{kind}_{terminal} integ i(v{terminal}{kind}) "
                        f"from=0 to={2.4 * RAMP:.4g}", echo(f"{kind}_{terminal}")]
    return deck("unit device charges over a switching event", body, control)


def unit_capacitances(log):
    """Gate and drain capacitance per um of width for NMOS and PMOS, as charge over a full swing."""
    names = [f"{kind}_{terminal}" for kind in SWING_ENDS for terminal in ("g", "d")]
    values = ngspice.figures(log, names)
    result = {}
    for kind in SWING_ENDS:
        per_um = []
        for terminal in ("g", "d"):
            capacitance = abs(values[f"{kind}_{terminal}"]) / VDD / UNIT_WIDTH
            if not 1e-17 < capacitance < 1e-13:
                raise SimulationError(f"{kind}_{terminal} gives {capacitance:.4g} F/um, "
                                      "not a unit device capacitance")
            per_um.append(capacitance)
        result[kind] = tuple(per_um)
    return result


def devices_from(resistance_log, capacitance_log):
    r_eqn, r_eqp = unit_resistances(resistance_log)
    capacitances = unit_capacitances(capacitance_log)
    return Devices(r_eqn, r_eqp, capacitances["n"][0], capacitances["p"][0],
                   capacitances["n"][1], capacitances["p"][1])


def extract(folder, workers=WORKERS):
    logs = run_all([("resistance", resistance_deck()), ("capacitance", capacitance_deck())],
                   folder, workers)
    return devices_from(logs["resistance"], logs["capacitance"])


# Gate delays

WINDOW = 2e-9


def delay_deck(gates, name, reference, devices, terminals=None, capacitors=None):
    """One gate driven by steps on each input in turn, with its real fanout gates as the load."""
    terminals = terminals or {}
    capacitors = capacitors or {}
    gate = next(gate for gate in gates if gate.name == name)
    body = gate_devices(gate, reference)

    # Load with the fanout gates, their other inputs held high so that they switch
    for other in fanout(gates, gate.output):
        nets = {net: "vdd" for net in other.inputs if net != gate.output}
        nets[other.output] = f"{other.name}_y"
        body += gate_devices(other, reference, nets)
        downstream = load(gates, other, reference, devices, terminals, capacitors).fanout
        if downstream > 0:
            body.append(f"c{other.name}_y {other.name}_y 0 {downstream:.4g}")

    # Hang the terminal inverters and any fixed capacitor on the output
    for index in range(terminals.get(gate.output, 0)):
        body += gate_devices(Gate(f"term{index}", "inv", (gate.output,), f"term{index}_y"), reference)
    if capacitors.get(gate.output):
        body.append(f"cload {gate.output} 0 {capacitors[gate.output]:.4g}")

    # Pulse each input low in a window of its own, the others high
    control = [f"tran 0.2p {WINDOW * len(gate.inputs):.4g}"]
    for index, net in enumerate(gate.inputs):
        start = WINDOW * index + 0.2e-9
        back = start + WINDOW / 2
        body.append(f"v{net} {net} 0 pwl(0 {VDD} {start:.4g} {VDD} {start + EDGE:.4g} 0 "
                    f"{back:.4g} 0 {back + EDGE:.4g} {VDD})")
        control += [f"meas tran m_rise{index} trig v({net}) val={VDD / 2} fall=1 "
                    f"targ v({gate.output}) val={VDD / 2} rise={index + 1}",
                    f"meas tran m_fall{index} trig v({net}) val={VDD / 2} rise=1 "
                    f"targ v({gate.output}) val={VDD / 2} fall={index + 1}",
                    echo(f"rise{index}"), echo(f"fall{index}")]
    return deck(f"{name} delay into its fanout", body, control)


@dataclass(frozen=True)
class Delay:
    seconds: float
    net: str
    edge: str


def gate_delays(log, gate):
    """Rise and fall delay from each input, each one positive."""
    names = [f"{edge}{index}" for index in range(len(gate.inputs)) for edge in ("rise", "fall")]
    values = ngspice.figures(log, names)
    delays = []
    for index, net in enumerate(gate.inputs):
        for edge in ("rise", "fall"):
            seconds = values[f"{edge}{index}"]
            if not 0 < seconds < WINDOW / 2:
                raise SimulationError(f"{gate.name}: {edge} delay from {net} is {seconds:.4g} s")
            delays.append(Delay(seconds, net, edge))
    return delays


def worst(delays):
    return max(delays, key=lambda delay: delay.seconds)


# Function check

HOLD = 2e-9
SLEW = 20e-12


def function_deck(gates, reference):
    """The whole decoder stepped through the eight codes, every output loaded as in the DAC."""
    body = []
    for gate in gates:
        body += gate_devices(gate, reference)
    for output in OUTPUTS:
        for index in range(OUTPUT_LOAD):
            body += gate_devices(Gate(f"l{output}{index}", "inv", (output,), f"l{output}{index}_y"),
                                 reference)

    # Step the inputs through codes 0 to 7
    for net, bit in zip(INPUTS, (4, 2, 1)):
        points = []
        for code in range(8):
            level = VDD if code & bit else 0.0
            points += [f"{code * HOLD + SLEW:.4g} {level}", f"{(code + 1) * HOLD:.4g} {level}"]
        body.append(f"v{net} {net} 0 pwl(0 0 " + " ".join(points) + ")")

    # Sample every output late in each code
    control = [f"tran 1p {8 * HOLD:.4g}"]
    for code in range(8):
        for output in OUTPUTS:
            control += [f"meas tran m_{output}_{code} find v({output}) at={(code + 0.9) * HOLD:.4g}",
                        echo(f"{output}_{code}")]
    return deck("thermometer decoder over eight codes", body, control)


def sampled_levels(log):
    """Output voltages of every code, as {code: {output: volts}}."""
    names = [f"{output}_{code}" for code in range(8) for output in OUTPUTS]
    values = ngspice.figures(log, names)
    return {code: {output: values[f"{output}_{code}"] for output in OUTPUTS} for code in range(8)}


def logic(volts):
    """True or False for a settled level, None between 10 % and 90 % of VDD."""
    if volts > 0.9 * VDD:
        return True
    if volts < 0.1 * VDD:
        return False
    return None


def simulated_errors(levels):
    table = read_table()
    errors = []
    for code in range(8):
        for output, want in expected(code, table).items():
            got = logic(levels[code][output])
            if got != want:
                errors.append((code, output, levels[code][output]))
    return errors


# Report

def femto(value):
    return f"{value * 1e15:.2f}"


def spread(values):
    return f"{min(values):.2f} to {max(values):.2f}" if len(values) > 1 else f"{values[0]:.2f}"


def pico(value):
    return f"{value * 1e12:.1f}"


def write_report(report, devices, reference, rows, levels, errors, workers):
    report.add(
        "The DAC's 3-to-7 thermometer decoder is built from static CMOS NAND gates and inverters "
        f"only, with `{NMOS}` and `{PMOS}` devices of L = {LENGTH} µm at VDD = {VDD} V. Every gate is "
        "sized to have the delay of one reference inverter driving the same load, by the method of "
        "*High-Speed Design of High-Resolution DACs*, section 4.4.3 (equations 4.19 to 4.24). "
        f"All figures on this page are for {PROCESS} at {TEMP:g} °C.", "")

    report.add("## Unit resistances", "",
               f"A unit device is W/L = {UNIT_WIDTH}/{LENGTH} µm. R_eqn and R_eqp are the resistances "
               "of one unit device, so a device of width W has R = R_eq × "
               f"{UNIT_WIDTH} µm / W. They are defined as the resistance that makes τ = 0.7 R C "
               "give the simulated 50 % delay of a unit inverter (both devices of unit size) with a "
               f"{EDGE * 1e12:g} ps input step. The fit takes the slope of delay over load between "
               f"{FIT_LOADS[0] * 1e15:g} fF and {FIT_LOADS[1] * 1e15:g} fF, so the inverter's own drain "
               "capacitance drops out. Note that these are not the values of the 0.35 µm process "
               "that the thesis quotes.", "")
    report.table(["Device", "R per unit device (kΩ)", "R for W/L = 1 (kΩ)"], [
        ["NMOS (R_eqn)", f"{devices.r_eqn / 1e3:.2f}",
         f"{devices.r_eqn * UNIT_WIDTH / LENGTH / 1e3:.1f}"],
        ["PMOS (R_eqp)", f"{devices.r_eqp / 1e3:.2f}",
         f"{devices.r_eqp * UNIT_WIDTH / LENGTH / 1e3:.1f}"],
    ])

    report.add("## Capacitances", "",
               "Each capacitance is the charge that a unit device takes at its gate or drain over "
               "a whole switching event, from off (gate at its off level, drain at the far rail) to "
               "on (gate at its on level, drain at its own rail), divided by VDD. The charges are "
               "integrated from the source currents in a transient that moves the drain first "
               "with the gate off and then the gate with no drain-source voltage, so the device "
               "never conducts. Small-signal `cgg` and `capbd` at the two end states are not used, "
               "because they leave out the charge carried by the gate-drain capacitance while "
               "the drain swings against the gate, and they give too small a load. Every drain and "
               f"source has the {CONTACT_REGION} µm diffusion of a single finger from Magic's "
               "generator. Wires are short and neglected.", "")
    report.table(["Device", "Gate (fF/µm)", "Drain (fF/µm)"], [
        ["NMOS", femto(devices.gate_n), femto(devices.drain_n)],
        ["PMOS", femto(devices.gate_p), femto(devices.drain_p)],
    ])

    ratio = devices.r_eqp / devices.r_eqn
    report.add("## Reference inverter", "",
               f"The reference inverter has a unit NMOS (W_N = {reference.wn:.2f} µm) and a PMOS "
               f"R_eqp / R_eqn = {ratio:.2f} times as wide, rounded to the {GRID * 1e3:.0f} nm grid "
               f"(W_P = {reference.wp:.2f} µm). Its pull-down and pull-up resistances are "
               f"{resistances('inv', reference, devices)[0] / 1e3:.2f} kΩ and "
               f"{resistances('inv', reference, devices)[1] / 1e3:.2f} kΩ.", "")

    report.add("## Decoder", "",
               "Each output is reached through two gate levels. T5 = A(B+C) is taken as "
               "NAND(NAND(A, B), NAND(A, C)), so it shares NAND(A, B) with T6. A NAND gate with N inputs has "
               "N times the reference NMOS width in its stack and the reference PMOS width, so its "
               "pull-down matches the reference inverter and so does a single conducting PMOS. "
               "The first input of a NAND is the one nearest the output.", "")
    report.table(["Gate", "Type", "Inputs", "Output", "W_N (µm)", "W_P (µm)"],
                 [[gate.name, gate.kind.upper(), ", ".join(net.upper() for net in gate.inputs),
                   gate.output.upper(), f"{widths(gate.kind, reference)[0]:.2f}",
                   f"{widths(gate.kind, reference)[1]:.2f}"] for gate in DECODER])

    report.add("## Loads and delays", "",
               "The load of each gate is C_self + C_fanout, with the wire neglected. Every decoder "
               f"output drives {OUTPUT_LOAD} reference inverter, which stands for the input inverter "
               "of the latch. The `decoder_tr` testbench loads every output with the whole extracted "
               "latch instead. The predicted delay is 0.7 R C_L with the worse of the gate's pull-down "
               "and pull-up resistances.", "",
               "The simulated delay is taken with the gate's real fanout gates as its load. Their "
               "other inputs are held high so that they switch, and their own outputs carry "
               "capacitors equal to their fanout loads. Each input of the gate is stepped down and "
               f"back up in turn with {EDGE * 1e12:g} ps edges while the others are held high, and the "
               "table gives the worst of all these delays.", "")
    table = []
    for gate, gate_load, prediction, first, delay in rows:
        table.append([gate.name, ", ".join(other.name for other in fanout(DECODER, gate.output))
                      or f"{OUTPUT_LOAD} × reference", femto(gate_load.self), femto(gate_load.fanout),
                      femto(gate_load.total), pico(prediction), pico(first.seconds),
                      pico(delay.seconds), f"{delay.edge} from {delay.net.upper()}",
                      f"{delay.seconds / prediction:.2f}"])
    report.table(["Gate", "Fanout", "C_self (fF)", "C_fanout (fF)", "C_L (fF)", "Predicted (ps)",
                  "Simulated, first input (ps)", "Simulated, worst (ps)", "Worst edge",
                  "Worst / predicted"], table)
    report.table(["Type", "Worst / predicted", "First input / predicted"], [
        [kind.upper(), spread([delay.seconds / prediction for gate, _, prediction, _, delay in rows
                               if gate.kind == kind]),
         spread([first.seconds / prediction for gate, _, prediction, first, _ in rows
                 if gate.kind == kind])]
        for kind in KINDS])
    report.add("The inverters follow the prediction. A NAND gate is slowest when the input at the "
               "bottom of its stack falls. Its PMOS then also charges the internal stack nodes "
               "through the NMOS devices that are still on, and equation 4.24 counts only the "
               "capacitance on the output. From the input nearest the output the NAND gates are "
               "faster than the prediction. The self capacitance counts every PMOS drain with the "
               "charge of a whole switching event, while a PMOS that stays off takes less. "
               "Note that you should connect the latest-arriving signal to the input nearest the "
               "output when a NAND path is critical.", "")

    report.add("## Function check", "",
               "The whole decoder is simulated at transistor level and stepped through the eight "
               f"codes, each held for {HOLD * 1e9:g} ns with {SLEW * 1e12:g} ps input edges. Every "
               "output is sampled at 90 % of the hold time. A level above 90 % of VDD reads as 1, "
               "one below 10 % as 0, and anything between counts as an error.", "")
    codes = read_table()
    rows_out = []
    for code in range(8):
        a, b, c = code_bits(code)
        want = expected(code, codes)
        bits = "".join("1" if logic(levels[code][output]) else "0" for output in OUTPUTS[::-1])
        table_bits = "".join("1" if want[output] else "0" for output in OUTPUTS[::-1])
        wrong = any(error[0] == code for error in errors)
        rows_out.append([int(a), int(b), int(c), table_bits, bits, "no" if wrong else "yes"])
    report.table(["A", "B", "C", "Table T7 to T1", "Simulated T7 to T1", "Match"], rows_out)
    if errors:
        report.add(f"{len(errors)} outputs differ from the table: "
                   + ", ".join(f"{output.upper()} at code {code} ({volts:.3f} V)"
                               for code, output, volts in errors) + ".", "")
    else:
        report.add("All 56 outputs match the table.", "")
    return report.write(workers=workers)


def main(workers=WORKERS):
    start = time.monotonic()
    report = Report("gates", "Thermometer decoder gate sizing")
    errors = table_errors(DECODER)
    if errors:
        print(f"gates: the decoder data fails the table: {errors}", file=sys.stderr)
        return 1

    # Extract the unit devices
    print("gates: extracting unit resistances and capacitances", flush=True)
    devices = extract(FOLDER / "units", workers)
    reference = reference_inverter(devices)
    print(f"gates: R_eqn {devices.r_eqn / 1e3:.2f} kΩ, R_eqp {devices.r_eqp / 1e3:.2f} kΩ, "
          f"reference W_N {reference.wn:.2f} µm W_P {reference.wp:.2f} µm", flush=True)

    # Simulate every gate into its fanout and the whole decoder
    terminals = {output: OUTPUT_LOAD for output in OUTPUTS}
    jobs = [(gate.name, delay_deck(DECODER, gate.name, reference, devices, terminals))
            for gate in DECODER]
    jobs.append(("function", function_deck(DECODER, reference)))
    print(f"gates: simulating {len(DECODER)} gates and the decoder on {workers} workers", flush=True)
    logs = run_all(jobs, FOLDER / "delays", workers)

    rows = []
    for gate in DECODER:
        gate_load = load(DECODER, gate, reference, devices, terminals)
        prediction = predicted_delay(gate, reference, devices, gate_load.total)
        delays = gate_delays(logs[gate.name], gate)
        first = worst([delay for delay in delays if delay.net == gate.inputs[0]])
        delay = worst(delays)
        rows.append((gate, gate_load, prediction, first, delay))
        print(f"gates: {gate.name:5} C_L {femto(gate_load.total):>6} fF  "
              f"predicted {pico(prediction):>6} ps  simulated {pico(delay.seconds):>6} ps  "
              f"ratio {delay.seconds / prediction:.2f}", flush=True)

    levels = sampled_levels(logs["function"])
    errors = simulated_errors(levels)
    print(f"gates: function check {56 - len(errors)} of 56 outputs match", flush=True)
    write_report(report, devices, reference, rows, levels, errors, workers)
    print(f"gates: done in {time.monotonic() - start:.0f} s", flush=True)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
