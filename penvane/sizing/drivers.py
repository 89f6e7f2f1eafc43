# Switch driver sizing
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from penvane.cells.current_cell import CURRENT_CELLS
from penvane.cells.driver import LATCH, WEIGHTS, srd_for, switch_driver_for
from penvane.build import write_layout, write_netlist
from penvane.cells.sizes import DRIVER_SIZES
from penvane.kit import Kit
from penvane.measure.driver_tr import weight_edges
from penvane.measure.latch_tr import crossing_time, supply_v, value_at
from penvane.measure.raw import MeasureError, read_traces
from penvane.sizing.runs import ROOT, WORKERS, Report, corners, run_all

REFERENCE = 32
FOLDER = ROOT / "build" / "sizing" / "drivers"
RAW = "drivers.raw"
LIMIT_PS = 20

# Reference current of each cell (A), full-scale gain and output drop of the output model
IREF = 10e-6
FULL_SCALE_LSB = 255
OUTPUT_DROP = 0.16

# Pull-up length search and its grid (um)
LENGTH_GRID = 0.01
SHORTEST = 0.15
LONGEST = 1.0

# Shapes tried at every weight: pull-up width, accelerator width and length (um)
SHAPES = ((3.0, 1.0, 0.25), (3.0, 0.42, 0.25), (1.5, 1.0, 0.25), (1.5, 0.42, 0.25), (0.84, 0.42, 0.25),
          (0.42, 0.42, 0.25))

# Steps of the pull-up length tried on the extracted cells, from the length chosen on the schematic (grid steps)
STEPS = (-4, -2, 0, 2, 4, 6)

# Private library configuration for signoff extract, with the project's locked limits
EXTRACT_CONFIG = """\
include = "signoff/cells.limits.toml"

[library]
cells = [{cells}]
layout = "{folder}/gds/{{cell}}.gds"
schematic = "{folder}/spice/{{cell}}.spice"
parasitics = "rc"
"""

# Candidates in one deck besides the reference
CHUNK = 16

# Stimulus of the short search run: data edges and the two switching clock edges (s)
SHORT_DATA = "pwl(0 0 7.5n 0 7.52n {vdd} 17.5n {vdd} 17.52n 0)"
SHORT_EDGES = ((9.9e-9, 10e-9, 13e-9, False), (19.9e-9, 20e-9, 23e-9, True))
SHORT_STOP = "23.5n"

# Stimulus of the full run, as in the driver_tr testbench (s)
FULL_DATA = "pwl(0 0 7.5n 0 7.52n {vdd} 27.5n {vdd} 27.52n 0)"
FULL_STOP = "40n"

# Reach either side of an edge start in which the clock's rising edge is looked for (s)
CLOCK_REACH = 1e-9


@dataclass(frozen=True)
class Candidate:
    """One weight's driver: pull-up width and length, accelerator width and length (um)."""

    weight: int
    sizes: tuple

    @property
    def tag(self):
        text = "_".join(f"{size:g}".replace(".", "p") for size in self.sizes)
        return f"w{self.weight}_{text}"

    def label(self):
        pull_up, pull_up_length, accelerator, accelerator_length = self.sizes
        return f"{pull_up:g}/{pull_up_length:g}, {accelerator:g}/{accelerator_length:g}"


def reference():
    return Candidate(REFERENCE, DRIVER_SIZES[REFERENCE])


def candidate_driver(candidate, latch=LATCH):
    """The switch driver of one candidate, named after it."""
    driver = switch_driver_for(candidate.weight, srd_for(candidate.weight, candidate.sizes), latch)
    return replace(driver, name=f"sd_{candidate.tag}")


def deck(corner, candidates, full=False, latch=LATCH, netlists=None):
    """One transient of every candidate, each with its own switch driver, current cell and output model.

    netlists maps a cell name to the netlist that replaces its schematic, such as its extraction.
    """
    netlists = netlists or {}
    cells = {}
    for candidate in candidates:
        driver = candidate_driver(candidate, latch)
        cells[driver.name] = netlists.get(driver.name) or driver.spice()
        cell = CURRENT_CELLS[candidate.weight]
        cells.setdefault(cell.name, netlists.get(cell.name) or cell.spice())

    lines = [f"drivers: switch driver sizing at {corner.name}", Kit().header(corner.process, corner.temp),
             f".param vdd={corner.vdd}", "", "* Solve with KLU, which runs the many cells faster", ".option klu", ""]
    lines += list(cells.values())
    lines += ["vsup vdd 0 {vdd}", "vclk clk 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)",
              f"vd d 0 {FULL_DATA if full else SHORT_DATA}", ""]

    # Drive every cell from its own switch driver into the full-scale output model
    saved = ["v(clk)"]
    for index, candidate in enumerate(candidates):
        gain = FULL_SCALE_LSB / candidate.weight
        lines += [f"* {candidate.weight} LSB, {candidate.label()}",
                  f"xd{index} d clk gp{index} gn{index} vdd 0 {candidate_driver(candidate, latch).name}",
                  f"xc{index} outp{index} outn{index} gp{index} gn{index} ref{index} vdd 0 "
                  f"{CURRENT_CELLS[candidate.weight].name}",
                  f"iref{index} vdd ref{index} {IREF:g}",
                  f"vp{index} outp{index} 0 {{vdd-{OUTPUT_DROP}}}", f"vn{index} outn{index} 0 {{vdd-{OUTPUT_DROP}}}",
                  f"bm{index} m{index} 0 i={gain:.6g}*(-i(vp{index}))",
                  f"rm{index} vdd m{index} 500", f"cm{index} m{index} 0 1.2p", ""]
        saved.append(f"v(m{index})")
    lines += [".control", "set num_threads=1", f"tran 20p {FULL_STOP if full else SHORT_STOP} 0 20p",
              f"write {RAW} " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def halfway_times(time, clock, model, name, edges=SHORT_EDGES):
    """50 % time of the output model at each edge, from the clock's rising edge (s)."""
    level = supply_v(clock) / 2
    times = []
    for before, start, end, rising in edges:
        old = value_at(time, model, before, name)
        new = value_at(time, model, end, name)
        if abs(new - old) < 0.5 * FULL_SCALE_LSB * 2.5e-6 * 500:
            raise MeasureError(f"{name} moves from {old:.4g} V to {new:.4g} V, less than half of full scale")
        halfway = crossing_time(time, model, (old + new) / 2, (start, end), rising, name)
        edge = crossing_time(time, clock, level, (start - CLOCK_REACH, start + CLOCK_REACH), True, "v(clk)")
        times.append(halfway - edge)
    return times


def measure(folder, candidates, full=False):
    """Every candidate's edges by tag: 50 % times (s), and with the full run the settling times (s)."""
    names = ["time", "v(clk)"] + [f"v(m{index})" for index in range(len(candidates))]
    traces = read_traces(Path(folder) / RAW, names)
    found = {}
    for index, candidate in enumerate(candidates):
        name = f"v(m{index}) of {candidate.tag}"
        if full:
            edges = weight_edges(traces["time"], traces["v(clk)"], traces[f"v(m{index})"], name)
            found[candidate.tag] = {"halfway": [edge["latency"] for edge in edges],
                                    "settle": [edge["settle"] for edge in edges]}
        else:
            found[candidate.tag] = {"halfway": halfway_times(traces["time"], traces["v(clk)"],
                                                             traces[f"v(m{index})"], name)}
    return found


def simulate(corner_list, candidates, folder=FOLDER, full=False, workers=WORKERS, netlists=None):
    """Edges of every candidate at every corner with the reference in every deck, as skews from it (ps)."""
    base = reference()
    rest = [candidate for candidate in dict.fromkeys(candidates) if candidate != base]
    groups = [[base] + rest[start:start + CHUNK] for start in range(0, max(len(rest), 1), CHUNK)]
    jobs = [(f"{corner.name}_{index}", deck(corner, group, full, netlists=netlists)) for corner in corner_list
            for index, group in enumerate(groups)]
    run_all(jobs, folder, workers)

    # Take every candidate's 50 % times against the reference in its own deck
    results = {}
    for corner in corner_list:
        for index, group in enumerate(groups):
            edges = measure(Path(folder) / f"{corner.name}_{index}", group, full)
            anchor = edges[base.tag]["halfway"]
            for candidate in group:
                entry = edges[candidate.tag]
                skews = [(own - other) * 1e12 for own, other in zip(entry["halfway"], anchor)]
                record = results.setdefault(candidate, {}).setdefault(corner.name, {})
                record["skew"] = skews
                record["latency"] = [value * 1e9 for value in entry["halfway"]]
                if full:
                    record["settle"] = [value * 1e9 for value in entry["settle"]]
    return results


def on_grid(length):
    return round(round(length / LENGTH_GRID) * LENGTH_GRID, 2)


def centre_lengths(corner, weights, folder, workers=WORKERS):
    """Pull-up length of every weight and shape that puts the mean skew of both edges nearest zero at one corner.

    The skew grows with the pull-up length, so each pair is bisected on the length grid, all pairs in
    the same decks.
    """
    pairs = [(weight, shape) for weight in weights for shape in SHAPES]
    low = {pair: SHORTEST for pair in pairs}
    high = {pair: LONGEST for pair in pairs}
    seen = {}

    def candidate(pair, length):
        weight, (pull_up, accelerator, accelerator_length) = pair
        return Candidate(weight, (pull_up, on_grid(length), accelerator, accelerator_length))

    def mean_skew(found, pair, length):
        return sum(found[candidate(pair, length)][corner.name]["skew"]) / 2

    # Try both ends, then halve every interval until it spans one grid step
    step = 0
    found = simulate([corner], [candidate(pair, length) for pair in pairs for length in (SHORTEST, LONGEST)],
                     Path(folder) / f"ends", workers=workers)
    seen.update(found)
    while True:
        open_pairs = [pair for pair in pairs if high[pair] - low[pair] > LENGTH_GRID + 1e-9
                      and mean_skew(seen, pair, low[pair]) < 0 < mean_skew(seen, pair, high[pair])]
        if not open_pairs:
            break
        middles = {pair: on_grid((low[pair] + high[pair]) / 2) for pair in open_pairs}
        step += 1
        seen.update(simulate([corner], [candidate(pair, middles[pair]) for pair in open_pairs],
                             Path(folder) / f"step{step}", workers=workers))
        for pair in open_pairs:
            if mean_skew(seen, pair, middles[pair]) < 0:
                low[pair] = middles[pair]
            else:
                high[pair] = middles[pair]

    # Keep the nearer end of each pair's last interval
    chosen = {}
    for pair in pairs:
        ends = (low[pair], high[pair])
        chosen[pair] = min(ends, key=lambda length: abs(mean_skew(seen, pair, length)))
    return {pair: candidate(pair, length) for pair, length in chosen.items()}, seen


def worst_skew(record):
    """Largest skew magnitude over every corner and edge of one candidate (ps)."""
    return max(abs(skew) for entry in record.values() for skew in entry["skew"])


def spread_centre(record):
    """Middle of the lowest and highest skew over every corner and edge (ps)."""
    values = [skew for entry in record.values() for skew in entry["skew"]]
    return (min(values) + max(values)) / 2


def best(candidates, results):
    """The candidate with the smallest worst skew, the smaller pull-up on a tie within 1 ps."""
    if not candidates:
        raise MeasureError("no candidate to choose from")
    ranked = sorted(candidates, key=lambda candidate: (round(worst_skew(results[candidate])), candidate.sizes[0],
                                                       worst_skew(results[candidate])))
    return ranked[0]


def extract(cells, folder, workers=WORKERS):
    """Extracted netlists of drawn cells by name, from signoff extract on a private library of them."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        list(pool.map(lambda cell: (write_netlist(cell, folder), write_layout(cell, folder)), cells))

    # Extract them all in one run of signoff, from the project's root
    config = folder / "cells.toml"
    config.write_text(EXTRACT_CONFIG.format(cells=", ".join(f'"{cell.name}"' for cell in cells),
                                            folder=folder.relative_to(ROOT).as_posix()))
    signoff = shutil.which("signoff")
    if signoff is None:
        raise MeasureError("signoff is not on PATH, so the candidates cannot be extracted")
    command = [signoff, "extract", str(config.relative_to(ROOT)), *(cell.name for cell in cells),
               "--to", str(folder / "extracted")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"signoff extract failed with {result.returncode}; see {folder / 'extract.log'}")

    # Check each extraction's ports against the schematic's
    netlists = {}
    for cell in cells:
        path = folder / "extracted" / f"{cell.name}.spice"
        if not path.is_file():
            raise MeasureError(f"signoff extract wrote no {path.name}; see {folder / 'extract.log'}")
        text = path.read_text()
        header = re.search(rf"^\.subckt {cell.name} (.*)$", text, re.M | re.I)
        if not header or header.group(1).split() != list(cell.ports):
            raise MeasureError(f"{path.name} does not define {cell.name} with the ports {' '.join(cell.ports)}")
        netlists[cell.name] = text
    return netlists


def size(weights=tuple(weight for weight in WEIGHTS if weight != REFERENCE), folder=FOLDER, workers=WORKERS):
    """Sizes of every weight's driver and the figures behind the choice."""
    folder = Path(folder)
    corner_list = corners()
    nominal = next(corner for corner in corner_list if corner.name == "tt")

    # Centre each shape at tt on the short run
    centred, search = centre_lengths(nominal, weights, folder / "centre", workers)
    print(f"drivers: centred {len(centred)} shapes at tt", flush=True)

    # Run the centred shapes at every corner and keep each weight's best shape
    results = simulate(corner_list, list(centred.values()), folder / "corners", full=True, workers=workers)
    shapes = {weight: best([centred[(weight, shape)] for shape in SHAPES], results) for weight in weights}
    print("drivers: shapes kept on the schematic, " + ", ".join(
        f"{weight} LSB {candidate.label()}" for weight, candidate in shapes.items()), flush=True)

    # Step each kept shape's length on the extracted cells at every corner
    steps = []
    for candidate in shapes.values():
        pull_up, length, accelerator, accelerator_length = candidate.sizes
        for step in STEPS:
            shifted = on_grid(length + step * LENGTH_GRID)
            if SHORTEST <= shifted <= LONGEST:
                steps.append(Candidate(candidate.weight, (pull_up, shifted, accelerator, accelerator_length)))
    base = reference()
    drawn = [candidate_driver(candidate) for candidate in [base] + steps]
    drawn += [CURRENT_CELLS[weight] for weight in (*weights, REFERENCE)]
    netlists = extract(drawn, folder / "extraction", workers)
    print(f"drivers: extracted {len(drawn)} cells", flush=True)
    extracted = simulate(corner_list, steps, folder / "extracted", full=True, workers=workers, netlists=netlists)
    chosen = {weight: best([candidate for candidate in steps if candidate.weight == weight], extracted)
              for weight in weights}
    return chosen, centred, results, extracted


def table_rows(candidates, results, chosen=()):
    rows = []
    for candidate in candidates:
        record = results[candidate]
        cells = [f"{record[name]['skew'][0]:+.1f} / {record[name]['skew'][1]:+.1f}" for name in record]
        mark = "chosen" if candidate in chosen else ""
        rows.append([candidate.weight, candidate.label(), *cells, f"{worst_skew(record):.1f}", mark])
    return rows


def write_report(report, chosen, centred, results, extracted, corner_names, workers, folder=None):
    base = reference()
    report.add(
        "Each weight of the DAC has its own swing-reduced driver, and every weight must hand its switch pair "
        "over within 20 ps of the 32 LSB weight. This procedure sizes the pull-up M2 and the accelerator M5 of "
        "the 1, 2, 4, 8 and 16 LSB drivers so that their output current turns over at the same moment as the "
        f"32 LSB driver's ({base.label()}), which keeps the sizes of the plan.", "",
        "Every candidate is simulated as it works in the DAC. The latch of the library drives the two drivers, "
        "each driver drives its gate of the switch pair, and the pair steers the real current cell of that "
        "weight (`current_cell_W`, its mirror and cascodes included), with no ideal tail. The cell's `outp` "
        "current, scaled by 255/W, feeds 500 Ω from the supply in parallel with 1.2 pF, as in the `driver_tr` "
        "testbench. The skew is the 50 % time of that output minus the 50 % time of the 32 LSB output in the "
        "same deck, for the falling (first) and the rising (second) output edge.", "",
        "## Procedure", "",
        "1. For every weight and every shape (M2 width, M5 width and length), the M2 length is bisected on a "
        f"{LENGTH_GRID:g} µm grid between {SHORTEST:g} µm and {LONGEST:g} µm at tt on the schematic, with a "
        "short stimulus of two edges, to bring the mean of the two edges' skews nearest zero.",
        "2. The centred shapes run on the schematic at the six corners with the stimulus of `driver_tr`, and "
        "each weight keeps the shape with the smallest worst skew over the corners and edges. On a tie within "
        "1 ps the smaller pull-up is kept, because it couples less of the latch's edges into the small gate.",
        f"3. The kept shape's M2 length is stepped by {', '.join(f'{step:+d}' for step in STEPS)} grid steps. "
        "Each step is drawn as a switch driver, and `signoff extract` extracts it with its wiring resistance "
        "and capacitance, together with the 32 LSB switch driver and the current cells. The extracted cells "
        "run at the six corners, and the step with the smallest worst skew is chosen.", "",
        "The extractions are typical. The sign-off's own runs at the corners with high or low wiring may "
        "differ by a few picoseconds.", "")

    header = ["Weight (LSB)", "M2, M5 (W/L, µm)"] + [f"{name} (ps)" for name in corner_names] + ["Worst (ps)", ""]
    report.add("## Centred shapes on the schematic", "",
               "Skew of the falling / rising edge at each corner. A negative skew means the weight is early.", "")
    report.table(header, table_rows(sorted(centred.values(), key=lambda item: (item.weight, item.sizes)),
                                    results))
    steps = [candidate for candidate in extracted if candidate != base]
    report.add("## Length steps on the extracted cells", "")
    report.table(header, table_rows(sorted(steps, key=lambda item: (item.weight, item.sizes)), extracted,
                                    chosen.values()))

    # Chosen sizes with their extracted settling and latency
    report.add("## Chosen sizes", "")
    rows = []
    for weight, candidate in sorted(chosen.items()):
        record = extracted[candidate]
        settle = max(max(entry["settle"]) for entry in record.values())
        latency = max(max(entry["latency"]) for entry in record.values())
        rows.append([weight, *candidate.sizes, f"{worst_skew(record):.1f}", f"{settle:.2f}", f"{latency:.3f}"])
    record = extracted[base]
    rows.append([REFERENCE, *base.sizes, "0 (reference)",
                 f"{max(max(entry['settle']) for entry in record.values()):.2f}",
                 f"{max(max(entry['latency']) for entry in record.values()):.3f}"])
    report.table(["Weight (LSB)", "M2 W (µm)", "M2 L (µm)", "M5 W (µm)", "M5 L (µm)", "Worst skew (ps)",
                  "Worst settling (ns)", "Worst latency (ns)"], rows)
    report.add("The figures of this table are from the extracted cells. Settling is taken as in `driver_tr`, to "
               "0.5 LSB of full scale from the band exit, and latency from the clock's rising edge to the "
               "output's 50 % point, the worst of the two edges and six corners. `penvane/cells/sizes.py` holds "
               "the chosen sizes in `DRIVER_SIZES`.", "")
    return report.write(folder) if folder else report.write(workers=workers)


def main(workers=WORKERS):
    report = Report("drivers", "Switch driver sizing")
    chosen, centred, results, extracted = size(workers=workers)
    for weight, candidate in sorted(chosen.items()):
        print(f"drivers: {weight} LSB {candidate.label()}, worst extracted skew "
              f"{worst_skew(extracted[candidate]):.1f} ps", flush=True)
    write_report(report, chosen, centred, results, extracted, [corner.name for corner in corners()], workers)
    return 0


if __name__ == "__main__":
    sys.exit(main())
