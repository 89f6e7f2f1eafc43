# Switching sequences of the unit array
from collections import Counter

import pytest

from penvane.primitives.base import ParameterError
from penvane.primitives.sequences import (
    DAC_COLUMNS, DAC_REFERENCES, DAC_ROWS, DAC_SOURCES, DUMMY, SEQUENCES, Source, array_map, core_map,
    format_gradients, gradients, rotate, switching_order, thermometer, worst)

CENTRE = (8, 8)
CROSS = {(9, 8), (7, 8), (8, 9), (8, 7)}
SYMMETRIC = ("centroid", "hierarchical")

# The rowwise u1 fills the bottom row and most of the next
ROWWISE_U1_BELOW = -7.0


def offsets(placement, name, rows=DAC_ROWS, columns=DAC_COLUMNS):
    return {(column - (columns - 1) // 2, row - (rows - 1) // 2)
            for (row, column), held in placement.items() if held == name}


def quadrant(offset):
    """Quadrant of an offset off the axes, counterclockwise from the upper right."""
    x, y = offset
    return {(True, True): 0, (False, True): 1, (False, False): 2, (True, False): 3}[x > 0, y > 0]


def dac(sequence):
    return core_map(DAC_ROWS, DAC_COLUMNS, DAC_SOURCES, DAC_REFERENCES, sequence)


@pytest.mark.parametrize("sequence", SEQUENCES)
def test_counts(sequence):
    placement = dac(sequence)
    counts = Counter(placement.values())
    assert len(placement) == 17 * 17
    for source in DAC_SOURCES:
        assert counts[source.name] == source.weight, source.name
    assert {position for position, name in placement.items() if name.startswith("ref")} == CROSS
    assert placement[CENTRE] == "b1"
    assert counts[DUMMY] == 30

    # Check the ring
    array = array_map(placement)
    ring = [name for (row, column), name in array.items() if row in (0, 18) or column in (0, 18)]
    assert len(array) == 19 * 19
    assert len(ring) == 72 and set(ring) == {DUMMY}
    assert all(array[row + 1, column + 1] == name for (row, column), name in placement.items())
    print(f"{sequence}: {len(DAC_SOURCES)} sources, 4 references, {counts[DUMMY]} dummies in the core, "
          f"{len(ring)} in the ring")


@pytest.mark.parametrize("sequence", SYMMETRIC)
def test_point_symmetry(sequence):
    placement = dac(sequence)
    for record in gradients(placement, DAC_SOURCES):
        assert (record.centroid_x, record.centroid_y) == (0, 0), record.name
        assert (record.linear_x, record.linear_y) == (0, 0), record.name

    # Pair the dummies
    dummies = {position for position, name in placement.items() if name == DUMMY}
    assert CENTRE not in dummies
    assert all((16 - row, 16 - column) in dummies for row, column in dummies)

    # Turn the quarters
    for source in DAC_SOURCES:
        units = offsets(placement, source.name)
        if source.weight == 2:
            assert {(-x, -y) for x, y in units} == units
            assert len({quadrant(offset) for offset in units}) == 2
        elif source.weight > 2:
            quarters = [{offset for offset in units if quadrant(offset) == index} for index in range(4)]
            assert len(quarters[0]) == source.weight // 4
            for turns in (1, 2, 3):
                assert {rotate(offset, turns) for offset in quarters[0]} == quarters[turns], source.name
    print(f"{sequence}: every source centred, {len(dummies)} dummies in pairs, quarters turned by 90 degrees")


def test_rowwise_u1_off_centre():
    records = {record.name: record for record in gradients(dac("rowwise"), DAC_SOURCES)}
    print(format_gradients(records.values()))
    assert records["u1"].centroid_y < ROWWISE_U1_BELOW
    assert records["u1"].linear_y == pytest.approx(32 * records["u1"].centroid_y)
    assert records["u1"].linear_y < -200


def test_hierarchical_beats_centroid():
    figures = {sequence: worst(thermometer(dac(sequence), DAC_SOURCES)) for sequence in SEQUENCES}
    for sequence, value in figures.items():
        print(f"{sequence}: worst accumulated error {value:.1f}")
    assert figures["hierarchical"] <= figures["centroid"]

    # Repeat the search
    order = switching_order()
    assert switching_order() == order
    assert dac("hierarchical") == dac("hierarchical")
    assert sorted(order) == [f"u{index}" for index in range(1, 8)]
    print(f"switching order {', '.join(order)}")


def test_gradients_by_hand():
    # Top row dummies, A in the bottom left 2 x 2, B in the rest
    rows = ["....",
            "BBBB",
            "AABB",
            "AABB"]
    names = {".": DUMMY, "A": "a", "B": "b"}
    placement = {(3 - row, column): names[letter]
                 for row, line in enumerate(rows) for column, letter in enumerate(line)}
    a, b = gradients(placement, [Source("a", 4), Source("b", 8)])

    # Offsets are ±0.5 and ±1.5, the twelve sources hold 26 of x² + y², a mean of 13/6
    assert a.units == 4 and b.units == 8
    assert (a.centroid_x, a.centroid_y) == pytest.approx((-1.0, -1.0))
    assert (b.centroid_x, b.centroid_y) == pytest.approx((0.5, -0.25))
    assert (a.linear_x, a.linear_y) == pytest.approx((-4.0, -4.0))
    assert (b.linear_x, b.linear_y) == pytest.approx((4.0, -2.0))
    assert a.quadratic == pytest.approx(10.0 - 4 * 13 / 6)
    assert b.quadratic == pytest.approx(16.0 - 8 * 13 / 6)
    print(format_gradients([a, b]))


@pytest.mark.parametrize("order, expected, largest", [
    # Rows 0, 3, 1, 2: linear y leads at code 1, quadratic at code 2
    ("pqsr", [(-6.0, 4.0), (0.0, 8.0), (-2.0, 4.0), (0.0, 0.0)], 8.0),
    # Rows 2, 3, 1, 0: quadratic leads at code 1, linear y at codes 2 and 3
    ("rqsp", [(2.0, -4.0), (8.0, 0.0), (6.0, -4.0), (0.0, 0.0)], 8.0),
])
def test_thermometer_by_hand(order, expected, largest):
    # One row each, and every row holds 5 + 4y² of x² + y² against a mean of 10
    rows = {"p": 0, "s": 1, "r": 2, "q": 3}
    placement = {(row, column): name for name, row in rows.items() for column in range(4)}
    steps = thermometer(placement, [Source(name, 4) for name in order])
    assert [step.code for step in steps] == [1, 2, 3, 4]
    assert [step.linear_y for step in steps] == pytest.approx([pair[0] for pair in expected])
    assert [step.quadratic for step in steps] == pytest.approx([pair[1] for pair in expected])
    assert all(step.linear_x == 0 for step in steps)
    assert [step.worst for step in steps] == pytest.approx([max(map(abs, pair)) for pair in expected])
    assert worst(steps) == pytest.approx(largest)
    print(f"order {order}: worst {worst(steps):g}")


def test_largest_cores():
    for sequence in SEQUENCES:
        core_map(17, 17, DAC_SOURCES, 4, sequence)
        with pytest.raises(ParameterError, match="no centre"):
            core_map(16, 16, DAC_SOURCES, 4, sequence)
        with pytest.raises(ParameterError, match="259 units do not fit a 15 x 15"):
            core_map(15, 15, DAC_SOURCES, 4, sequence)
        print(f"{sequence}: 17 x 17 accepted, 16 x 16 and 15 x 15 refused")


@pytest.mark.parametrize("sequence", SEQUENCES)
def test_full_core(sequence):
    sources = [Source("a", 4), Source("b", 1)]
    placement = core_map(3, 3, sources, 4, sequence)
    assert DUMMY not in placement.values()
    with pytest.raises(ParameterError, match="10 units do not fit a 3 x 3"):
        core_map(3, 3, [Source("a", 5), Source("b", 1)], 4, sequence)
    print(f"{sequence}: 3 x 3 core full with 9 units, 10 refused")


def test_quadrants_full():
    extra = DAC_SOURCES + (Source("x2", 2),)
    for sequence in SYMMETRIC:
        with pytest.raises(ParameterError, match="65 units in each quadrant"):
            core_map(17, 17, extra, 4, sequence)
    core_map(17, 17, extra, 4, "rowwise")
    print("quadrants full with 64 units, 65 refused, rowwise takes them")


@pytest.mark.parametrize("weight, accepted", [(2, True), (3, False), (4, True), (5, False), (6, False), (8, True)])
def test_quarter_weights(weight, accepted):
    sources = [Source("a", weight), Source("b", 1)]
    for sequence in SYMMETRIC:
        if accepted:
            core_map(5, 5, sources, 4, sequence)
        else:
            with pytest.raises(ParameterError, match="four quarters"):
                core_map(5, 5, sources, 4, sequence)
    core_map(5, 5, sources, 4, "rowwise")
    print(f"weight {weight}: {'accepted' if accepted else 'refused'} by the centroid sequences")


@pytest.mark.parametrize("references, accepted", [(0, True), (1, False), (3, False), (4, True), (5, False)])
def test_reference_counts(references, accepted):
    for sequence in SEQUENCES:
        if accepted:
            placement = core_map(17, 17, DAC_SOURCES, references, sequence)
            assert sum(name.startswith("ref") for name in placement.values()) == references
        else:
            with pytest.raises(ParameterError, match="4 or none"):
                core_map(17, 17, DAC_SOURCES, references, sequence)
    print(f"{references} references: {'accepted' if accepted else 'refused'}")


@pytest.mark.parametrize("rows, columns, sources, sequence, message", [
    (17, 17, DAC_SOURCES, "spiral", "unknown sequence"),
    (17, 16, DAC_SOURCES, "rowwise", "no centre"),
    (17, 19, DAC_SOURCES, "centroid", "square core"),
    (17, 17, DAC_SOURCES + (Source("u1", 4),), "rowwise", "used twice"),
    (17, 17, DAC_SOURCES[:-1] + (Source("dummy", 1),), "rowwise", "reserved"),
    (17, 17, DAC_SOURCES + (Source("ref2", 4),), "centroid", "reserved"),
    (17, 17, DAC_SOURCES + (Source("c1", 1),), "centroid", "one centre"),
    (1, 1, [Source("b1", 1)], "rowwise", "reference cross"),
])
def test_refusals(rows, columns, sources, sequence, message):
    with pytest.raises(ParameterError, match=message):
        core_map(rows, columns, sources, 4, sequence)
    print(f"{rows} x {columns} {sequence}: refused, {message}")


def test_accepted_edges():
    core_map(17, 19, DAC_SOURCES, 4, "rowwise")
    core_map(1, 1, [Source("b1", 1)], 0, "centroid")
    with pytest.raises(ParameterError, match="not a whole number"):
        Source("z", 0)
    print("rectangular rowwise core, 1 x 1 core and a zero weight checked")
