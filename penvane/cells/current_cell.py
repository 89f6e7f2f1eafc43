# Switched current cell and its parts
from dataclasses import dataclass, replace

from penvane.cells.sizes import (CASCODE_LENGTH, CASCODE_WIDTH, REPLICA_LENGTH, REPLICAS, UNIT_LENGTH,
                                 UNIT_WIDTH)
from penvane.cells.driver import SWITCH_PAIR, SWITCH_PAIRS, WEIGHTS
from penvane.kit import DEFAULT_KIT
from penvane.primitives.base import ParameterError
from penvane.primitives.cascode_mirror import CascodeMirror
from penvane.primitives.drawn import DrawnPrimitive
from penvane.primitives.geometry import METAL_SPACE, VIA, VIAS, Drawing, box, via1
from penvane.primitives.switch_pair import SwitchPair

# Rise of the switch row above the mirror's output pad (um)
SWITCH_ROW_RISE = 1.6
WELL_CLEARANCE = 1.0

# Search for a free column for the vss strap (um)
STRAP_STEP = 0.1
STRAP_SEARCH = 6000


def clear(obstacles, shape):
    """True where a new shape keeps the metal spacing from every obstacle on its metals."""
    layers = set(VIAS.get(shape.layer, (shape.layer,)))
    for other in obstacles:
        if other.right < shape.left - METAL_SPACE or other.left > shape.right + METAL_SPACE:
            continue
        if layers & set(VIAS.get(other.layer, (other.layer,))) and shape.gap(other) < METAL_SPACE:
            return False
    return True


@dataclass(frozen=True)
class CurrentCell(DrawnPrimitive):
    """One source of the mirror steered by a switch pair, with the mirror's reference and bias."""

    name: str
    mirror: CascodeMirror
    pair: SwitchPair
    kit: str = DEFAULT_KIT

    def validate(self, kit):
        if self.mirror.kit != self.kit or self.pair.kit != self.kit:
            raise ParameterError("the mirror, the switch pair and the cell must use one kit")

    @property
    def ports(self):
        return ("outp", "outn", "gp", "gn", "iref", "vdda", "vss")

    def title(self):
        return (f"{self.name}: {self.mirror.ratio} unit source of {self.mirror.name} "
                f"steered by {self.pair.name}")

    def draw(self):
        drawing = Drawing()
        mirror = drawing.merge(self.mirror.drawing, nets={"out": "cs"})

        # Centre the switch sources over the output cascode
        pair = self.pair.drawing
        source = next(label.shape for label in pair.labels if label.text == "cs")
        pad = mirror["out"]
        drop = round((pad.left + pad.right) / 2, 3)
        dx = round(drop - (source.left + source.right) / 2, 3)
        rail = next(label.shape for label in pair.labels if label.text == "vss")
        above = max([self.mirror.drawing.bounds()[3]] + [well.top for well in self.mirror.drawing.wells])
        dy = round(max(pad.top + SWITCH_ROW_RISE, above + WELL_CLEARANCE) - rail.bottom, 3)
        switches = drawing.merge(pair, dx, dy, prefix="sw_")
        join = switches["cs"]
        drawing.group("Join the output cascode to the switches", [
            box("m2", drop - VIA / 2, pad.bottom, drop + VIA / 2, join.bottom + VIA, "cs"),
            via1(drop, join.bottom + VIA / 2, "cs"),
        ])

        # Strap the switch row's rail to the mirror's at the nearest free column over the mirror's rail,
        # stretching the switch row's rail out to it where the column lies beyond its ends
        upper = switches["vss"]
        ground = mirror["vss"]
        level = (upper.bottom + upper.top) / 2
        floor = (ground.bottom + ground.top) / 2
        start, end = ground.left + VIA, ground.right - VIA
        middle = (upper.left + upper.right) / 2
        columns = sorted((round(start + step * STRAP_STEP, 3) for step in range(STRAP_SEARCH)
                          if start + step * STRAP_STEP <= end), key=lambda column: abs(column - middle))
        obstacles = [shape for shape in drawing.shapes() if shape.net and shape.net != "vss"
                     and shape.top >= floor - 1 and shape.bottom <= level + 1]
        strap = None
        for column in columns:
            shapes = [via1(column, level, "vss"),
                      box("m2", column - VIA / 2, floor - VIA / 2, column + VIA / 2, level + VIA / 2, "vss"),
                      via1(column, floor, "vss")]
            if not upper.left + VIA <= column <= upper.right - VIA:
                shapes.append(box("m1", min(column - VIA / 2, upper.right - VIA), upper.bottom,
                                  max(column + VIA / 2, upper.left + VIA), upper.top, "vss"))
            if all(clear(obstacles, shape) for shape in shapes):
                strap = shapes
                break
        if strap is None:
            raise ParameterError("no free column for the vss strap of the switch row")
        drawing.group("Strap the switch row to vss", strap)

        index = {port: position + 1 for position, port in enumerate(self.ports)}
        for port in ("outp", "outn", "gp", "gn"):
            drawing.label(port, "metal2" if port.startswith("out") else "metal1", switches[port], index[port])
        drawing.label("iref", "metal1", mirror["iref"], index["iref"])
        drawing.label("vdda", "metal1", mirror["vdda"], index["vdda"], "power")
        drawing.label("vss", "metal1", mirror["vss"], index["vss"], "ground")
        return drawing


CASCODE_MIRROR = CascodeMirror(name="cascode_mirror", unit_width=UNIT_WIDTH, unit_length=UNIT_LENGTH,
                               cascode_width=CASCODE_WIDTH, cascode_length=CASCODE_LENGTH,
                               replicas=REPLICAS, replica_length=REPLICA_LENGTH)



def current_cell_for(weight):
    """The source of one weight for the driver benches, each output unit under its own cascode."""
    if weight == 1:
        return CurrentCell(name="current_cell", mirror=CASCODE_MIRROR, pair=SWITCH_PAIR)
    mirror = replace(CASCODE_MIRROR, name=f"cascode_mirror_{weight}", ratio=weight)
    return CurrentCell(name=f"current_cell_{weight}", mirror=mirror, pair=SWITCH_PAIRS[weight])


CURRENT_CELLS = {weight: current_cell_for(weight) for weight in WEIGHTS}
CURRENT_CELL = CURRENT_CELLS[1]
CURRENT_CELL_32 = CURRENT_CELLS[32]
