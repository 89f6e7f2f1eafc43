# Switching sequences of the unit array
from dataclasses import dataclass
from itertools import permutations

from penvane.primitives.base import ParameterError

SEQUENCES = ("rowwise", "centroid", "hierarchical")
DUMMY = "dummy"
REFERENCE = "ref"

# Reference units counterclockwise from the right of the centre
CROSS = ((1, 0), (0, 1), (-1, 0), (0, -1))


@dataclass(frozen=True)
class Source:
    name: str
    weight: int

    def __post_init__(self):
        if not isinstance(self.weight, int) or self.weight < 1:
            raise ParameterError(f"source {self.name!r} has weight {self.weight!r}, not a whole number of units")


# The dac8 array
DAC_SOURCES = tuple(Source(f"u{index}", 32) for index in range(1, 8)) + tuple(
    Source(f"b{weight}", weight) for weight in (16, 8, 4, 2, 1))
DAC_ROWS = 17
DAC_COLUMNS = 17
DAC_REFERENCES = 4


@dataclass(frozen=True)
class Gradient:
    name: str
    units: int
    centroid_x: float
    centroid_y: float
    linear_x: float
    linear_y: float
    quadratic: float


@dataclass(frozen=True)
class Step:
    code: int
    linear_x: float
    linear_y: float
    quadratic: float

    @property
    def worst(self):
        return max(abs(self.linear_x), abs(self.linear_y), abs(self.quadratic))


def reference_names(count):
    return [f"{REFERENCE}{index}" for index in range(1, count + 1)]


def unary_sources(sources):
    """The sources of the largest weight, in the given order, which the thermometer code switches."""
    largest = max(source.weight for source in sources)
    return [source for source in sources if source.weight == largest]


def core_map(rows=DAC_ROWS, columns=DAC_COLUMNS, sources=DAC_SOURCES, references=DAC_REFERENCES,
             sequence="hierarchical"):
    """Name at every (row, column) of the core, counted from the bottom left."""
    sources = tuple(sources)
    check(rows, columns, sources, references, sequence)
    if sequence == "rowwise":
        places = rowwise(rows, columns, sources, references)
    else:
        places = centroid(rows, sources, references)
    if sequence == "hierarchical":
        places = reorder(places, sources, switching_order(rows, columns, sources, references))
    return to_map(places, rows, columns)


def array_map(core):
    """The core map inside its ring of dummy units."""
    rows, columns = size(core)
    placement = {(row, column): DUMMY for row in range(rows + 2) for column in range(columns + 2)}
    for (row, column), name in core.items():
        placement[row + 1, column + 1] = name
    return placement


def size(placement):
    return max(row for row, _ in placement) + 1, max(column for _, column in placement) + 1


def check(rows, columns, sources, references, sequence):
    if sequence not in SEQUENCES:
        raise ParameterError(f"unknown sequence {sequence!r}, choose one of {', '.join(SEQUENCES)}")
    if rows < 1 or columns < 1 or rows % 2 == 0 or columns % 2 == 0:
        raise ParameterError(f"a {rows} x {columns} core has no centre unit, both sides must be odd")

    # Reference cross
    if references not in (0, 4):
        raise ParameterError(f"{references} references, the cross around the centre holds 4 or none")
    if references and min(rows, columns) < 3:
        raise ParameterError(f"a {rows} x {columns} core has no room for the reference cross")

    # Names and weights
    if not sources:
        raise ParameterError("no sources")
    names = [source.name for source in sources]
    reserved = [DUMMY] + reference_names(references)
    for name in names:
        if names.count(name) > 1:
            raise ParameterError(f"source name {name!r} is used twice")
        if name in reserved:
            raise ParameterError(f"source name {name!r} is reserved")
    if sum(source.weight == 1 for source in sources) > 1:
        raise ParameterError("more than one source of weight 1, but the core has one centre")

    # Room for every unit
    units = sum(source.weight for source in sources) + references
    if units > rows * columns:
        raise ParameterError(f"{units} units do not fit a {rows} x {columns} core")
    if sequence == "rowwise":
        return

    # Quarters for the rotations
    if rows != columns:
        raise ParameterError(f"the {sequence} sequence turns the array by 90 degrees and needs a square core")
    for source in sources:
        if source.weight > 2 and source.weight % 4:
            raise ParameterError(f"source {source.name!r} of weight {source.weight} does not split into "
                                 "four quarters, use 1, 2 or a multiple of 4")
    slots = sum(quarter(source) for source in sources)
    half = (rows - 1) // 2
    if slots > half * half:
        raise ParameterError(f"the quarters need {slots} units in each quadrant, a {rows} x {columns} core "
                             f"has {half * half}")


def quarter(source):
    """Units of one source in each quadrant, where a weight-2 source fills one unit in two quadrants."""
    if source.weight == 1:
        return 0
    if source.weight == 2:
        return 1
    return source.weight // 4


def to_map(places, rows, columns):
    """Turn offsets (x, y) from the centre into (row, column) keys, with dummies in the gaps."""
    centre_row = (rows - 1) // 2
    centre_column = (columns - 1) // 2
    placement = {(row, column): DUMMY for row in range(rows) for column in range(columns)}
    for name, offsets in places.items():
        for x, y in offsets:
            placement[centre_row + y, centre_column + x] = name
    return placement


def fixed_places(sources, references):
    """The weight-1 source at the centre and the references on the cross."""
    places = {name: [offset] for name, offset in zip(reference_names(references), CROSS)}
    for source in sources:
        if source.weight == 1:
            places[source.name] = [(0, 0)]
    return places


def rowwise(rows, columns, sources, references):
    places = fixed_places(sources, references)
    taken = {offset for offsets in places.values() for offset in offsets}
    centre_row = (rows - 1) // 2
    centre_column = (columns - 1) // 2
    free = [(column - centre_column, row - centre_row) for row in range(rows) for column in range(columns)]
    free = [offset for offset in free if offset not in taken]

    # Fill row by row from the bottom left
    for source in sources:
        if source.weight > 1:
            places[source.name], free = free[:source.weight], free[source.weight:]
    return places


def rotate(offset, turns):
    x, y = offset
    for _ in range(turns):
        x, y = -y, x
    return x, y


def quadrant_path(half):
    """Offsets of the upper right quadrant in strips two columns wide, up the first strip and down the next."""
    path = []
    for strip, left in enumerate(range(1, half + 1, 2)):
        heights = range(1, half + 1) if strip % 2 == 0 else range(half, 0, -1)
        for y in heights:
            path += [(x, y) for x in range(left, min(left + 2, half + 1))]
    return path


def centroid(rows, sources, references):
    """Place one quarter of every source in each quadrant, the four quarters turned by 90 degrees.

    The upper right quadrant is walked in strips two columns wide (up the first strip, down the
    next), and every quarter is a run of that walk, so a quarter of 8 is a 2 x 4 block. The
    binary quarters are laid as one run, starting at the unary block where the run's mean
    x² + y² comes nearest the mean of the walk, so the binary segment as a whole carries little
    quadratic error against the unary one. The unary quarters fill the walk around it. The other
    quadrants are the same quadrant turned by 90, 180 and 270 degrees about the centre. A
    weight-2 source keeps only the 0 and 180 degree images, and the other two are a dummy pair.
    The axes outside the cross hold dummies.
    """
    places = fixed_places(sources, references)
    unary = unary_sources(sources)
    binary = [source for source in sources if source not in unary and source.weight > 1]
    run = sum(quarter(source) for source in binary)
    block = quarter(unary[0]) or 1
    walk = quadrant_path((rows - 1) // 2)[:run + block * len(unary)]

    # Find the binary run nearest the mean
    square = [x * x + y * y for x, y in walk]
    mean = sum(square) / len(walk) if walk else 0
    starts = range(0, len(walk) - run + 1, block)
    start = min(starts, key=lambda start: abs(sum(square[start:start + run]) - run * mean))
    path = iter(walk[start:start + run] + walk[:start] + walk[start + run:])

    # Lay the quarters and turn them
    for source in binary + unary:
        if source.weight == 1:
            continue
        units = [next(path) for _ in range(quarter(source))]
        turns = (0, 2) if source.weight == 2 else (0, 1, 2, 3)
        places[source.name] = [rotate(offset, turn) for turn in turns for offset in units]
    return places


def reorder(places, sources, order):
    """Give the k-th unary source the place that order[k] had."""
    unary = [source.name for source in unary_sources(sources)]
    moved = dict(places)
    for name, taken in zip(unary, order):
        moved[name] = places[taken]
    return moved


def coordinates(placement):
    """Offsets (x, y) of every position from the array centre, in unit pitches."""
    rows, columns = size(placement)
    return {(row, column): (column - (columns - 1) / 2, row - (rows - 1) / 2) for row, column in placement}


def gradient_sums(placement, names):
    """Units and the sums of x, y and x² + y² over them, for each name."""
    offsets = coordinates(placement)
    sums = {name: [0, 0, 0, 0] for name in names}
    for position, name in placement.items():
        if name in sums:
            x, y = offsets[position]
            total = sums[name]
            total[0] += 1
            total[1] += x
            total[2] += y
            total[3] += x * x + y * y
    return sums


def mean_unit(sums):
    units = sum(total[0] for total in sums.values())
    return [sum(total[index] for total in sums.values()) / units for index in (1, 2, 3)]


def gradients(placement, sources):
    """Centroid offset and gradient errors of each source.

    The linear errors are taken from the array centre, so a source centred on it has none. The
    quadratic error is taken from the mean unit of all the sources, as the mean of x² + y² is
    never zero.
    """
    sums = gradient_sums(placement, [source.name for source in sources])
    mean = mean_unit(sums)
    records = []
    for source in sources:
        units, x, y, square = sums[source.name]
        if units == 0:
            raise ParameterError(f"source {source.name!r} has no units in the map")
        records.append(Gradient(source.name, units, x / units, y / units, x, y, square - units * mean[2]))
    return records


def format_gradients(records):
    lines = [f"{'source':<8}{'units':>6}{'x':>8}{'y':>8}{'error x':>10}{'error y':>10}{'error r²':>11}"]
    for record in records:
        lines.append(f"{record.name:<8}{record.units:>6}{record.centroid_x:>8.2f}{record.centroid_y:>8.2f}"
                     f"{record.linear_x:>10.1f}{record.linear_y:>10.1f}{record.quadratic:>11.1f}")
    return "\n".join(lines)


def thermometer(placement, sources):
    """Accumulated error of the unary sources switched on by each thermometer code.

    Code k switches the first k unary sources. Every figure is the sum of the gradient over
    their units less the ideal, which is that many units of the mean of all the sources, so a
    linear figure here can differ from the sum of the per-source ones when the mean unit is off
    the centre.
    """
    sums = gradient_sums(placement, [source.name for source in sources])
    mean = mean_unit(sums)
    steps = []
    total = [0, 0, 0, 0]
    for code, source in enumerate(unary_sources(sources), 1):
        total = [running + value for running, value in zip(total, sums[source.name])]
        steps.append(Step(code, *(total[index + 1] - total[0] * mean[index] for index in range(3))))
    return steps


def worst(steps):
    return max(step.worst for step in steps)


def switching_order(rows=DAC_ROWS, columns=DAC_COLUMNS, sources=DAC_SOURCES, references=DAC_REFERENCES):
    """Names of the centroid unary places in the order that the hierarchical sequence switches them.

    Every order is tried. The errors are scaled by the number of source units, which keeps them
    whole numbers on an odd core, so ties are exact. The order with the smallest worst
    accumulated error wins. A tie goes to the smaller sum of the accumulated errors over every
    code and gradient, and a tie on both goes to the first order in lexicographic order of the
    centroid places.
    """
    sources = tuple(sources)
    check(rows, columns, sources, references, "centroid")
    placement = to_map(centroid(rows, sources, references), rows, columns)
    sums = gradient_sums(placement, [source.name for source in sources])
    units = sum(total[0] for total in sums.values())
    totals = [sum(total[index] for total in sums.values()) for index in (1, 2, 3)]

    # Scale the error of each unary place
    unary = [source.name for source in unary_sources(sources)]
    errors = [[round(units * sums[name][index + 1] - sums[name][0] * totals[index]) for index in range(3)]
              for name in unary]

    # Try every order
    best = None
    for order in permutations(range(len(unary))):
        running = [0, 0, 0]
        largest = 0
        spread = 0
        for place in order:
            running = [value + error for value, error in zip(running, errors[place])]
            largest = max(largest, *map(abs, running))
            spread += sum(map(abs, running))
        if best is None or (largest, spread) < best[0]:
            best = ((largest, spread), order)
    return tuple(unary[place] for place in best[1])


def report():
    """Gradient figures of the DAC's core for every sequence, as a Markdown page."""
    lines = ["# Gradient figures of the unit array", "",
             "This page is written by `make gradients` (`python -m penvane.primitives.sequences`) from "
             "the DAC's 17 x 17 core. Do not edit it by hand.", "",
             "Positions are counted in unit pitches from the centre of the core. The linear errors are "
             "the sums of a unit gradient in x or y over the units of each source. The quadratic error "
             "is the sum of x² + y² over the units less the weight times its mean over all the sources. "
             "The thermometer rows accumulate the unary sources in their switching order.", ""]
    for sequence in SEQUENCES:
        placement = core_map(sequence=sequence)
        lines += [f"## {sequence}", "", "```", format_gradients(gradients(placement, DAC_SOURCES)), "```", ""]
        steps = thermometer(placement, DAC_SOURCES)
        lines += ["| Code | Error x | Error y | Error x² + y² |", "|---|---|---|---|"]
        lines += [f"| {step.code} | {step.linear_x:.1f} | {step.linear_y:.1f} | {step.quadratic:.1f} |"
                  for step in steps]
        lines += ["", f"Worst accumulated error: {worst(steps):.1f}", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    print(report(), end="")
