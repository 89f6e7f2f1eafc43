# Guard-ring continuity
import argparse
import sys
from pathlib import Path

import klayout.db as db

from penvane import cells
from penvane.primitives.geometry import Ring

TAP = (65, 44)
LI = (67, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)


class RingCheckError(RuntimeError):
    pass


def as_ring(item):
    """Accept any object with kind, inner and outer, such as the ring a primitive reports."""
    if isinstance(item, Ring):
        return item
    try:
        return Ring(item.kind, item.inner, item.outer)
    except (AttributeError, TypeError, ValueError) as error:
        raise RingCheckError(f"not a valid ring: {item!r} ({error})") from None


def load(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise RingCheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"KLayout cannot read {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RingCheckError(f"{path} has no cell {cell_name}")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def loop_fault(region, inner):
    """Return (is_open, detail) when region is not one closed loop around inner, else None."""
    # Keep corner-touching pieces apart, because a point contact does not conduct
    region = region.dup()
    region.min_coherence = True
    pieces = list(region.merged().each())
    if not pieces:
        return True, "is missing from the band"

    loops = [piece for piece in pieces if encloses(piece, inner)]
    if not loops:
        noun = "piece" if len(pieces) == 1 else "pieces"
        return True, f"is open, {len(pieces)} {noun} and no hole around the enclosed box"
    if len(pieces) > 1:
        return False, f"is {len(pieces)} pieces, not one closed loop"
    if pieces[0].holes() != 1:
        return False, f"has {pieces[0].holes()} holes, not one"
    return None


def encloses(polygon, inner):
    for index in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
        if (db.Region(inner) - hole).is_empty():
            return True
    return False


def ring_problems(layout, cell, ring):
    inner = db.DBox(*ring.inner).to_itype(layout.dbu)
    outer = db.DBox(*ring.outer).to_itype(layout.dbu)
    band = db.Region(outer) - db.Region(inner)
    problems = []

    # Tap loop on its own
    tap = flat_region(layout, cell, TAP) & band
    fault = loop_fault(tap, inner)
    if fault:
        is_open, detail = fault
        message = f"tap of {ring.name} {detail}"
        problems.append(f"ring gap: {message}" if is_open else message)

    # Implant over the tap
    if ring.kind == "p":
        implant, implant_name = flat_region(layout, cell, PSDM), "psdm"
    else:
        implant = flat_region(layout, cell, NSDM) & flat_region(layout, cell, NWELL)
        implant_name = "nsdm and nwell"
    bare = tap - implant
    if not tap.is_empty() and not bare.is_empty():
        area = bare.area() * layout.dbu ** 2
        problems.append(f"tap of {ring.name} is not fully covered by {implant_name}, {area:.4g} um2 bare")

    # Local interconnect strap on its own
    fault = loop_fault(flat_region(layout, cell, LI) & band, inner)
    if fault:
        problems.append(f"strap li of {ring.name} {fault[1]}")
    return problems


def check_rings(gds_path, cell_name, rings):
    """Return one message per problem found on the rings of cell_name, so an empty list is a pass."""
    rings = [as_ring(item) for item in rings]
    if not rings:
        raise RingCheckError(f"no rings given for {cell_name}")
    layout, cell = load(gds_path, cell_name)
    return [problem for ring in rings for problem in ring_problems(layout, cell, ring)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every guard ring closes in tap and in li")
    parser.add_argument("folder", nargs="?", default="build/gds")
    options = parser.parse_args(argv)
    folder = Path(options.folder)

    checked = 0
    problems = 0
    for name, cell in sorted(cells.CELLS.items()):
        rings_of = getattr(cell, "rings", None)
        if rings_of is None or not rings_of():
            continue

        # Count a cell that cannot be read as a problem and go on with the others
        try:
            rings = [as_ring(item) for item in rings_of()]
            layout, top = load(folder / f"{name}.gds", name)
        except RingCheckError as error:
            print(f"ring: {name} not checked, {error}", flush=True)
            problems += 1
            continue

        for number, ring in enumerate(rings, start=1):
            found = ring_problems(layout, top, ring)
            checked += 1
            problems += len(found)
            noun = "problem" if len(found) == 1 else "problems"
            state = "closed" if not found else f"failed, {len(found)} {noun}"
            print(f"ring: {name} {ring.kind} ring {number} {state}", flush=True)
            for problem in found:
                print(f"  {problem}", flush=True)

    if checked == 0:
        print("ring: no ring was checked, which is not a pass")
    print(f"rings: {checked} checked, {problems} problems")
    return 1 if problems or checked == 0 else 0


if __name__ == "__main__":
    sys.exit(main())
