# Extracted dac8 stand-in
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from penvane.kit import Kit, KitError
from penvane.measure.raw import MeasureError

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "views" / "spice" / "dac8.spice"
CELLS_CONFIG = ROOT / "signoff" / "cells.toml"
DAC_CONFIG = ROOT / "signoff" / "dac8.toml"
EXTRACTED = ROOT / "build" / "extracted"
FOLDER = ROOT / "build" / "standin"
TOP = "dac8"
DEVICE_PREFIX = "sky130_fd_pr__"

# Trial set-ups
BITS = 8
PERIOD = 10e-9
LAUNCH = 7.5e-9
EDGE = 50e-12
SINE_CODES = 64
SINE_CYCLES = 7
SINE_AMPLITUDE = 124.4
SINE_PHASE = 0.0172
OP_CODES = (0, 1, 37, 128, 201, 255)

TIME_KEYS = {"analysis_s": "Total analysis time (seconds)",
             "iterations": "Total iterations",
             "transient_iterations": "Transient iterations",
             "timepoints": "Transient timepoints",
             "rejected": "Rejected timepoints",
             "equations": "Circuit Equations",
             "fill_ins": "Circuit fill-in non-zeroes"}


class StandinError(ValueError):
    pass


class Block:
    def __init__(self, name, ports, lines, lead=()):
        self.name = name
        self.ports = ports
        self.lines = lines
        self.lead = list(lead)

    def elements(self):
        return [line for line in self.lines[1:-1] if line.strip() and not line.lstrip().startswith("*")]


# spicelib's editor refuses lower-case instance names such as xarray, so the blocks are split here
def split_blocks(text, source):
    """Subcircuits of a flat netlist file by name, in file order, each with the comments just above it."""
    blocks = {}
    outside = []
    comments = []
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword.startswith("+"):
            raise StandinError(f"{source}:{number}: continuation lines are not handled")
        if keyword == ".subckt":
            if current is not None:
                raise StandinError(f"{source}:{number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise StandinError(f"{source}:{number}: .subckt without a name")
            current = Block(words[1], words[2:], [line], comments)
            comments = []
            continue
        if current is None:
            if keyword == ".ends":
                raise StandinError(f"{source}:{number}: .ends outside a subcircuit")
            if keyword.startswith("*"):
                comments.append(line)
            elif words:
                outside.append(line)
            continue
        current.lines.append(line)
        if keyword == ".ends":
            if current.name in blocks:
                raise StandinError(f"{source}: {current.name} is defined twice")
            blocks[current.name] = current
            current = None
    if current is not None:
        raise StandinError(f"{source}: {current.name} has no .ends")
    if outside:
        raise StandinError(f"{source}: {outside[0].strip()!r} stands outside every subcircuit")
    return blocks


def element_fields(line):
    """Name, nodes and model of an instance line, with its parameters as a dictionary."""
    words = line.split()
    parameters = {}
    while words and "=" in words[-1]:
        key, value = words.pop().split("=", 1)
        parameters[key.lower()] = value
    if len(words) < 2:
        raise StandinError(f"unreadable element: {line.strip()}")
    return words[0], words[1:-1], words[-1], parameters


def multiplier(parameters, line):
    text = parameters.get("m", "1")
    try:
        value = float(text)
    except ValueError:
        raise StandinError(f"unreadable m={text}: {line.strip()}") from None
    if value < 1 or value != int(value):
        raise StandinError(f"m={text} is not a whole count: {line.strip()}")
    return int(value)


def counts(blocks, name, seen=()):
    """Devices (kit transistors, m counted), capacitors and resistors of one subcircuit, flattened."""
    if name in seen:
        raise StandinError(f"{name} instantiates itself")
    if name not in blocks:
        raise StandinError(f"{name} is not defined")
    total = {"devices": 0, "capacitors": 0, "resistors": 0}
    for line in blocks[name].elements():
        kind = line[0].lower()
        if kind == "c":
            total["capacitors"] += 1
        elif kind == "r":
            total["resistors"] += 1
        elif kind == "x":
            _, _, model, parameters = element_fields(line)
            number = multiplier(parameters, line)
            if model.lower().startswith(DEVICE_PREFIX):
                total["devices"] += number
            else:
                inner = counts(blocks, model, seen + (name,))
                for key in total:
                    total[key] += number * inner[key]
        elif kind != ".":
            raise StandinError(f"{name}: element {line.split()[0]} is neither a device, a capacitor nor an instance")
    return total


def drawn_cells(config=CELLS_CONFIG):
    with open(config, "rb") as handle:
        return list(tomllib.load(handle)["library"]["cells"])


def read_extraction(folder, name, schematic):
    """The capacitance-only extraction of one cell, with the schematic's ports."""
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise StandinError(f"{path} is missing; run signoff extract on a copy of {CELLS_CONFIG.name} "
                           "with parasitics = \"c\"")
    blocks = split_blocks(path.read_text(), path.name)
    if name not in blocks:
        raise StandinError(f"{path.name} does not define {name}")
    block = blocks[name]
    if [port.lower() for port in block.ports] != [port.lower() for port in schematic.ports]:
        raise StandinError(f"{name}: the extraction's ports ({' '.join(block.ports)}) differ from the "
                           f"schematic's ({' '.join(schematic.ports)})")
    extra = sorted(set(blocks) - {name})
    if extra:
        raise StandinError(f"{path.name} defines other subcircuits: {', '.join(extra)}")
    found = counts(blocks, name)
    if found["resistors"]:
        raise StandinError(f"{name}: the extraction holds {found['resistors']} resistors; "
                           "the stand-in takes capacitance-only extractions")
    return block


def check_models(blocks, kit):
    """Refuse a device that no model bin of the kit covers."""
    for block in blocks.values():
        for line in block.elements():
            if line[0].lower() != "x":
                continue
            _, _, model, parameters = element_fields(line)
            if not model.lower().startswith(DEVICE_PREFIX):
                continue
            try:
                width, length = float(parameters["w"]), float(parameters["l"])
            except (KeyError, ValueError):
                raise StandinError(f"{block.name}: no W and L in {line.strip()}") from None
            try:
                kit.check_size(model[len(DEVICE_PREFIX):], width, length)
            except KitError as error:
                raise StandinError(f"{block.name}: {error}") from None


def standin(schematic_text, folder=EXTRACTED, drawn=None, kit=None):
    """Stand-in netlist text, the cells taken from their extractions and those left as schematic."""
    blocks = split_blocks(schematic_text, SCHEMATIC.name)
    if TOP not in blocks:
        raise StandinError(f"the schematic does not define {TOP}")
    drawn = drawn_cells() if drawn is None else drawn
    replaced = [name for name in blocks if name in drawn]
    kept = [name for name in blocks if name not in drawn and name != TOP]
    if not replaced:
        raise StandinError("no cell of the schematic is drawn")

    # Swap every drawn cell for its extraction
    swapped = dict(blocks)
    for name in replaced:
        swapped[name] = read_extraction(folder, name, blocks[name])
        drawn_devices = counts(swapped, name)["devices"]
        schematic_devices = counts(blocks, name)["devices"]
        if drawn_devices != schematic_devices:
            raise StandinError(f"{name}: the extraction holds {drawn_devices} devices, "
                               f"the schematic {schematic_devices}")
    before = counts(blocks, TOP)
    after = counts(swapped, TOP)
    if after["devices"] != before["devices"]:
        raise StandinError(f"the stand-in holds {after['devices']} devices, the schematic {before['devices']}")
    if after["resistors"]:
        raise StandinError(f"the stand-in holds {after['resistors']} resistors")
    if kit is not None:
        check_models(swapped, kit)

    # Write the blocks in the schematic's order
    lines = [f"* {TOP} stand-in: {', '.join(replaced)} from capacitance-only extractions",
             f"* schematic: {', '.join(kept)} and the top level of {TOP}"]
    for name, block in swapped.items():
        lead = [line for line in block.lead if not line.startswith(f"* {TOP}:")]
        lines += [""] + lead + block.lines
    summary = {"extracted": replaced, "schematic": kept, "devices": after["devices"],
               "schematic_devices": before["devices"], "capacitors": after["capacitors"],
               "schematic_capacitors": before["capacitors"]}
    return "\n".join(lines) + "\n", summary


def capacitance_only(text):
    """A copy of the cells configuration that extracts every cell with capacitance only."""
    pattern = re.compile(r'^parasitics[ \t]*=[ \t]*"[^"]*"[ \t]*$', re.M)
    found = len(pattern.findall(text))
    if found > 1:
        raise StandinError(f"{CELLS_CONFIG.name} sets parasitics {found} times")
    if found:
        return pattern.sub('parasitics = "c"', text)
    if text.count("[library]\n") != 1:
        raise StandinError(f"{CELLS_CONFIG.name} has no [library] table")
    return text.replace("[library]\n", '[library]\nparasitics = "c"\n')


def private_config(text, schematic, benches):
    """A copy of the dac8 configuration on another schematic, with extra deck benches."""
    pattern = re.compile(r'^schematic[ \t]*=[ \t]*"[^"]*"[ \t]*$', re.M)
    if len(pattern.findall(text)) != 1:
        raise StandinError(f"{DAC_CONFIG.name} does not hold exactly one schematic line")
    text = pattern.sub(f'schematic = "{schematic}"', text)
    for name, deck in benches:
        text += f'\n[[bench]]\nname = "{name}"\ndeck = "{deck}"\n'
    return text


def bit_pwl(name, node, times, codes, bit):
    """A PWL source for one data bit, switching with 50 ps edges at the given launch times."""
    def level(code):
        return "{vdd}" if (code >> bit) & 1 else "0"

    points = [f"0 {level(codes[0])}"]
    for time, previous, code in zip(times, codes, codes[1:]):
        if (previous >> bit) & 1 != (code >> bit) & 1:
            points.append(f"{time * 1e9:.4f}n {level(previous)} {(time + EDGE) * 1e9:.4f}n {level(code)}")
    rows = [" ".join(points[start:start + 4]) for start in range(0, len(points), 4)]
    return "\n+ ".join([f"{name} {node} 0 pwl({rows[0]}"] + rows[1:]) + ")"


def code_pwl(times, codes):
    return [bit_pwl(f"vd{bit}", f"d{bit}", times, codes, bit) for bit in reversed(range(BITS))]


def fixture(title, data, clock):
    """Supplies, clock, reference, data and loads around the DAC."""
    pins = " ".join(f"d{bit}" for bit in reversed(range(BITS)))
    lines = [title, "", "* Supplies, clock and reference", "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}",
             f"vclk clk 0 {clock}", "iref vdda iref 10u", "", "* Data bits", *data]
    lines += ["", "* Loads of 500 ohm to the supply and 1 pF on each output",
              "rloadp vdda loadp 500", "vsensep loadp outp 0", "cloadp outp 0 1p",
              "rloadn vdda loadn 500", "vsensen loadn outn 0", "cloadn outn 0 1p", "",
              f"xdac {pins} clk iref outp outn vdda vddd 0 {TOP}", ""]
    return lines


def op_deck():
    # Set the bits from a code parameter, which alterparam changes between the operating points
    data = [".param code=0"] + [f"vd{bit} d{bit} 0 {{vdd*(floor(code/{1 << bit})-2*floor(code/{2 << bit}))}}"
                                for bit in reversed(range(BITS))]
    lines = fixture("standin_op: dac8 output current with the code held and the latches transparent",
                    data, "{vdd}")
    lines += [".control", "set num_threads=1"]
    for code in OP_CODES:
        lines += [f"alterparam code={code}", "reset", "op", f"let iout_{code}_ua = i(vsensep)*1e6",
                  f"let isum_{code}_ua = (i(vsensep)+i(vsensen))*1e6", f"print iout_{code}_ua isum_{code}_ua"]
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def step_deck():
    times = [LAUNCH, LAUNCH + PERIOD]
    lines = fixture("standin_step: dac8 code 0 to 255 and back, from the operating point of code 0",
                    code_pwl(times, [0, 255, 0]), "pulse(0 {vdd} 0 50p 50p 4.95n 10n)")
    lines += [".save v(outp) v(outn)", "", ".control", "set num_threads=1", "tran 20p 30n 0 20p",
              "meas tran outp_high_v find v(outp) at=19.9n", "meas tran outp_low_v find v(outp) at=29.9n",
              "write standin_step.raw v(outp) v(outn)", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def sine_codes():
    return [round(127.5 + SINE_AMPLITUDE * math.sin(2 * math.pi * SINE_CYCLES * n / SINE_CODES + SINE_PHASE))
            for n in range(SINE_CODES)]


def sine_deck():
    codes = sine_codes()

    # Hold the first code through one settling clock, then launch one code a clock
    times = [LAUNCH + PERIOD * index for index in range(1, SINE_CODES)]
    stop = PERIOD * (SINE_CODES + 1)
    lines = fixture(f"standin_sine: dac8 sine of {SINE_CYCLES} cycles in {SINE_CODES} codes, one settling clock",
                    code_pwl(times, codes), "pulse(0 {vdd} 0 50p 50p 4.95n 10n)")
    lines += [".option method=gear reltol=1e-4 trtol=20", ".option klu", ".save v(outp) v(outn)", "",
              ".control", "set num_threads=1", f"tran 0.3125n {stop * 1e9:g}n 0 500p",
              f"meas tran outp_min_v min v(outp) from={PERIOD * 1e9:g}n to={stop * 1e9:g}n",
              f"meas tran outp_max_v max v(outp) from={PERIOD * 1e9:g}n to={stop * 1e9:g}n",
              "write standin_sine.raw v(outp) v(outn)", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def run_times(log):
    """CPU seconds, Newton iterations and matrix figures that rusage printed in one run's log."""
    found = {}
    for line in log.splitlines():
        label, _, value = line.partition("=")
        for key, wanted in TIME_KEYS.items():
            if label.strip() == wanted:
                if key in found:
                    raise MeasureError(f"'{wanted}' is printed twice")
                try:
                    found[key] = float(value)
                except ValueError:
                    raise MeasureError(f"'{wanted}' is not a number: {value.strip()!r}") from None
                if not math.isfinite(found[key]) or found[key] < 0:
                    raise MeasureError(f"'{wanted}' is {value.strip()}")
    missing = [TIME_KEYS[key] for key in TIME_KEYS if key not in found]
    if missing:
        raise MeasureError(f"the log holds no {', '.join(missing)}")
    return found


def inside_root(folder):
    if not folder.is_relative_to(ROOT):
        raise StandinError(f"{folder} lies outside the project, so no configuration can name it")
    return folder


def cells(folder):
    folder = inside_root(folder)
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "cells_c.toml"
    config.write_text(capacitance_only(CELLS_CONFIG.read_text()))
    used = [name for name in split_blocks(SCHEMATIC.read_text(), SCHEMATIC.name) if name in drawn_cells()]
    print(f"standin: wrote {config.relative_to(ROOT)}; extract the drawn cells of {TOP} with", flush=True)
    print(f"  signoff extract {config.relative_to(ROOT)} {' '.join(used)}")


def build(folder, extracted, benches):
    folder = inside_root(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Kit()
    print(f"standin: kit {kit.path}", flush=True)

    # Write the stand-in netlist
    text, summary = standin(SCHEMATIC.read_text(), extracted, kit=kit)
    netlist = folder / f"{TOP}.spice"
    netlist.write_text(text)
    print(f"standin: wrote {netlist.relative_to(ROOT)}", flush=True)
    print(f"  extracted: {' '.join(summary['extracted'])}")
    print(f"  schematic: {' '.join(summary['schematic'])} and the top level")
    print(f"  devices {summary['devices']} (schematic {summary['schematic_devices']}), "
          f"capacitors {summary['capacitors']} (schematic {summary['schematic_capacitors']})")

    # Write the trial decks and the two private configurations
    decks = folder / "benches"
    decks.mkdir(exist_ok=True)
    trial = [("standin_op", op_deck()), ("standin_step", step_deck()), ("standin_sine", sine_deck())]
    for name, deck in trial:
        (decks / f"{name}.sp").write_text(deck)
    listed = [(name, (decks / f"{name}.sp").relative_to(ROOT).as_posix()) for name, _ in trial] + benches
    configuration = DAC_CONFIG.read_text()
    targets = {"standin.toml": (folder / "{cell}.spice").relative_to(ROOT).as_posix(),
               "schematic.toml": "views/spice/{cell}.spice"}
    for filename, schematic in targets.items():
        (folder / filename).write_text(private_config(configuration, schematic, listed))
        print(f"standin: wrote {(folder / filename).relative_to(ROOT)} on {schematic}", flush=True)
    print(f"standin: benches {' '.join(name for name, _ in listed)}")


def times(logs):
    for path in logs:
        values = run_times(Path(path).read_text(errors="replace"))
        print(f"{path}: {values['analysis_s']:.1f} s, {values['iterations']:.0f} iterations "
              f"({values['transient_iterations']:.0f} transient), {values['timepoints']:.0f} time points "
              f"({values['rejected']:.0f} rejected), {values['equations']:.0f} equations, "
              f"{values['fill_ins']:.0f} fill-ins")


def bench_argument(text):
    name, _, deck = text.partition("=")
    if not name or not deck:
        raise argparse.ArgumentTypeError(f"expected NAME=DECK, got {text!r}")
    return name, deck


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extracted dac8 stand-in for the transient cost trial")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write the stand-in netlist, trial decks and private configurations")
    make.add_argument("--extracted", type=Path, default=EXTRACTED)
    make.add_argument("--out", type=Path, default=FOLDER)
    make.add_argument("--bench", type=bench_argument, action="append", default=[], metavar="NAME=DECK",
                      help="one more deck bench, relative to the project's root")
    copy = commands.add_parser("cells", help="write a copy of the cells configuration with parasitics = \"c\"")
    copy.add_argument("--out", type=Path, default=FOLDER)
    timing = commands.add_parser("times", help="CPU seconds and Newton iterations from run logs")
    timing.add_argument("logs", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "cells":
            cells(arguments.out.resolve())
        elif arguments.command == "build":
            build(arguments.out.resolve(), arguments.extracted, arguments.bench)
        else:
            times(arguments.logs)
    except (StandinError, KitError, MeasureError, OSError) as error:
        print(f"standin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
