# Cascode and bias sizing
import argparse
import itertools
import re
import sys
from dataclasses import dataclass, replace

from penvane.cells.current_cell import CASCODE_MIRROR, CURRENT_CELL, SWITCH_PAIR, CurrentCell
from penvane.kit import Kit
from penvane.primitives.base import ParameterError
from penvane.sizing.runs import WORKERS, Report, corners, run_all

# Minimum output below the supply, and the margin every device keeps beyond saturation (V)
OUTPUT_DROP = 0.319
MARGIN = 0.05
OFF_GATE = 0.9
REFERENCE = 10e-6

# Candidate cascode sizes and replica stacks
CASCODES = ((0.5, 0.5), (0.5, 0.7), (1.0, 0.5))
REPLICAS = ((3, 0.9), (4, 0.9), (5, 0.9), (4, 0.5))

# Devices of the cell whose headroom counts, by their netlist names
ROLES = (("unit", "u", "nfet_01v8_lvt"), ("cascode", "cu", "nfet_03v3_nvt"),
         ("switch", "sw_sp", "nfet_01v8_lvt"))

VALUE = re.compile(r"^(\w+) = (\S+)$", re.M)


@dataclass(frozen=True)
class Candidate:
    number: int
    cell: CurrentCell

    @property
    def mirror(self):
        return self.cell.mirror

    def describe(self):
        mirror = self.mirror
        return (f"unit {mirror.unit_width:g}/{mirror.unit_length:g}, cascode "
                f"{mirror.cascode_width:g}/{mirror.cascode_length:g}, replica {mirror.replicas} x "
                f"{mirror.cascode_width:g}/{mirror.replica_length:g}")


def candidates(unit=None):
    """Every combination of cascode size and replica stack on the given unit size."""
    width, length = unit or (CASCODE_MIRROR.unit_width, CASCODE_MIRROR.unit_length)
    found = []
    for (cascode_width, cascode_length), (count, replica_length) in itertools.product(CASCODES, REPLICAS):
        try:
            mirror = replace(CASCODE_MIRROR, name=f"mirror{len(found)}", unit_width=width, unit_length=length,
                             cascode_width=cascode_width, cascode_length=cascode_length, replicas=count,
                             replica_length=replica_length)
        except ParameterError as error:
            print(f"cascode: skip {cascode_width}/{cascode_length} with {count} x {replica_length}: {error}")
            continue
        cell = CurrentCell(name=f"candidate{len(found)}", mirror=mirror, pair=SWITCH_PAIR)
        found.append(Candidate(len(found), cell))
    return found


def deck(corner, group):
    """One operating point of every candidate at the minimum output."""
    lines = [f"cascode sizing at {corner.name}", Kit().header(corner.process, corner.temp).rstrip(),
             f".param vdd={corner.vdd}", "vsup vdda 0 {vdd}", f"vgp gp 0 {{vdd}}", f"vgn gn 0 {OFF_GATE}",
             f"vout out 0 {{vdd-{OUTPUT_DROP}}}", "vouttop outtop 0 {vdd}"]
    probes = []
    for candidate in group:
        number = candidate.number
        lines.append(candidate.cell.spice().rstrip())
        lines += [f"iref{number} vdda ref{number} {REFERENCE}",
                  f"x{number} out outtop gp gn ref{number} vdda 0 {candidate.cell.name}"]
        for role, device, model in ROLES:
            path = f"@m.x{number}.x{device}.msky130_fd_pr__{model}"
            probes.append(f"echo \"c{number}_{role}_vdsat = $&{path}[vdsat]\"")
            probes.append(f"echo \"c{number}_{role}_vds = $&{path}[vds]\"")
        probes.append(f"echo \"c{number}_vcas = $&v(x{number}.vcas)\"")
        probes.append(f"echo \"c{number}_drain = $&v(x{number}.du)\"")
        probes.append(f"echo \"c{number}_source = $&v(x{number}.cs)\"")
    lines += [".control", "set num_threads=1", "op"] + probes + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log, group):
    values = {name: float(value) for name, value in VALUE.findall(log)}
    results = {}
    for candidate in group:
        number = candidate.number
        entry = {}
        for role, _, _ in ROLES:
            try:
                vdsat = values[f"c{number}_{role}_vdsat"]
                vds = values[f"c{number}_{role}_vds"]
            except KeyError:
                raise RuntimeError(f"no {role} operating point for candidate {number}") from None
            entry[role] = (vds, vdsat, vds - abs(vdsat))
        for name in ("vcas", "drain", "source"):
            try:
                entry[name] = values[f"c{number}_{name}"]
            except KeyError:
                raise RuntimeError(f"no {name} for candidate {number}") from None
        results[number] = entry
    return results


def evaluate(group, folder, workers=WORKERS):
    """Headroom of every candidate at every corner, as {number: {corner: entry}}."""
    jobs = [(corner.name, deck(corner, group)) for corner in corners()]
    logs = run_all(jobs, folder, workers)
    table = {candidate.number: {} for candidate in group}
    for corner in corners():
        for number, entry in parse(logs[corner.name], group).items():
            table[number][corner.name] = entry
    return table


def worst_margin(headroom):
    return min(entry[role][2] for entry in headroom.values() for role, _, _ in ROLES)


def cascode_area(candidate):
    mirror = candidate.mirror
    return mirror.cascode_width * mirror.cascode_length + mirror.replicas * mirror.cascode_width * mirror.replica_length


def choose(group, table):
    """The candidate with the largest worst margin, once every margin is met, then the smaller native area.

    The native devices are small next to the units, so margin is bought rather than area saved.
    """
    passing = [candidate for candidate in group if worst_margin(table[candidate.number]) >= MARGIN]
    if not passing:
        return None
    return min(passing, key=lambda candidate: (-round(worst_margin(table[candidate.number]), 4),
                                               round(cascode_area(candidate), 4), candidate.number))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the cascode and its replica bias")
    parser.add_argument("--folder", default="build/sizing/cascode")
    parser.add_argument("--workers", type=int, default=WORKERS)
    options = parser.parse_args(argv)

    report = Report("cascode", "Cascode and replica bias sizing")
    group = candidates()
    print(f"cascode: {len(group)} candidates at {len(corners())} corners", flush=True)
    table = evaluate(group, options.folder, options.workers)
    chosen = choose(group, table)
    current = next((candidate for candidate in group
                    if (candidate.mirror.cascode_width, candidate.mirror.cascode_length, candidate.mirror.replicas,
                        candidate.mirror.replica_length) ==
                    (CASCODE_MIRROR.cascode_width, CASCODE_MIRROR.cascode_length, CASCODE_MIRROR.replicas,
                     CASCODE_MIRROR.replica_length)), None)

    report.add(f"Every candidate is the `current_cell` netlist with its own cascode and replica stack, run at the "
               f"six sign-off corners with the on switch gate at the supply, the off gate at {OFF_GATE} V, "
               f"10 µA into `iref` and the output at its minimum, {OUTPUT_DROP} V below the supply. The margin of a "
               f"device is its drain-source voltage less its BSIM saturation voltage, and every device must keep "
               f"{MARGIN * 1000:.0f} mV. The chosen candidate meets that margin at every corner and keeps the largest "
               "worst margin, because the native devices are small next to the units.", "")
    rows = []
    for candidate in group:
        headroom = table[candidate.number]
        rows.append([candidate.number, candidate.describe(), f"{cascode_area(candidate):.2f}",
                     f"{worst_margin(headroom) * 1000:.0f}",
                     min(headroom, key=lambda name: min(headroom[name][role][2] for role, _, _ in ROLES))])
    report.table(["Candidate", "Sizes (µm)", "Native area (µm²)", "Worst margin (mV)", "At"], rows)
    if chosen is None:
        report.add("No candidate meets the margin at every corner.", "")
    else:
        report.add(f"The chosen candidate is {chosen.number}: {chosen.describe()}.", "")
        if current is not None and current.number != chosen.number:
            report.add(f"The cell is drawn with candidate {current.number} ({current.describe()}), whose worst "
                       f"margin is {worst_margin(table[current.number]) * 1000:.0f} mV.", "")
        elif current is not None:
            report.add("This is the size that the cells are drawn with.", "")
    for title, candidate in (("Chosen candidate", chosen), ("Drawn cell", current)):
        if candidate is None:
            continue
        headroom = table[candidate.number]
        report.add(f"## {title}", "")
        report.table(["Corner", "Cascode gate (V)", "Unit drain (V)", "Switch source (V)",
                      "Unit margin (mV)", "Cascode margin (mV)", "Switch margin (mV)"],
                     [[name, f"{entry['vcas']:.3f}", f"{entry['drain']:.3f}", f"{entry['source']:.3f}",
                       f"{entry['unit'][2] * 1000:.0f}", f"{entry['cascode'][2] * 1000:.0f}",
                       f"{entry['switch'][2] * 1000:.0f}"] for name, entry in headroom.items()])
        if candidate is chosen and current is not None and current.number == chosen.number:
            break
    report.write(workers=options.workers)
    print(f"cascode: chose {chosen.describe() if chosen else 'nothing'}", flush=True)
    return 0 if chosen is not None else 1


if __name__ == "__main__":
    sys.exit(main())
