# Switch driver: one latch and the two swing-reduced drivers of a source
from dataclasses import dataclass

from penvane.kit import DEFAULT_KIT
from penvane.primitives.base import ParameterError
from penvane.primitives.drawn import DrawnPrimitive
from penvane.primitives.geometry import VIA, Drawing, box, via1
from penvane.primitives.latch import Latch
from penvane.primitives.srd import SwingReducedDriver

# Placement of the parts and the metal3 routes between them (um)
DRIVER_GAP = 3.0
LATCH_RISE = 3.4
VIA2 = 0.37
WIRE = 0.3
JOG = 0.6
REACH = 1.0
OVER = 1.2
ABOVE = 2.0
SIDE = 1.6
GROUND_SIDE = 3.2


def stack(x, y, net, dx):
    """A via from metal1 to metal2 at x, y and one from metal2 to metal3 beside it."""
    end = x + dx
    return [via1(x, y, net),
            box("m2", min(x, end) - VIA / 2, y - VIA / 2, max(x, end) + VIA / 2, y + VIA / 2, net),
            box("via2", end - VIA2 / 2, y - VIA2 / 2, end + VIA2 / 2, y + VIA2 / 2, net)]


def wire(points, net):
    """Metal3 through the given corners, one straight box for each leg."""
    shapes = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ParameterError("a metal3 leg must be straight")
        shapes.append(box("m3", min(x1, x2) - WIRE / 2, min(y1, y2) - WIRE / 2, max(x1, x2) + WIRE / 2,
                          max(y1, y2) + WIRE / 2, net))
    return shapes


def internal(drawing, ports):
    """Nets of a drawing that are not its ports."""
    nets = {net for device in drawing.devices for net in (device.drain, device.gate, device.source, device.body)}
    nets |= {shape.net for _, shapes in drawing.groups for shape in shapes if shape.net}
    return sorted(nets - set(ports))


@dataclass(frozen=True)
class SwitchDriver(DrawnPrimitive):
    """The latch of one source driving the two swing-reduced drivers of its switch pair.

    The positive driver takes qb on its input and q on its complementary input, so gp is high
    while the latch holds a one, and the negative driver takes them the other way round.
    """

    name: str
    latch: Latch
    driver: SwingReducedDriver
    kit: str = DEFAULT_KIT

    def validate(self, kit):
        if self.latch.kit != self.kit or self.driver.kit != self.kit:
            raise ParameterError("the latch, the drivers and the cell must use one kit")

    @property
    def ports(self):
        return ("d", "clk", "gp", "gn", "vdd", "vss")

    def title(self):
        return f"{self.name}: {self.latch.name} driving two {self.driver.name} for a {self.driver.weight} LSB switch"

    def draw(self):
        drawing = Drawing()
        part = self.driver.drawing
        left, bottom, right, top = part.bounds()
        well_top = max([top] + [well.top for well in part.wells])
        offset = round(right - left + DRIVER_GAP, 3)

        # Place the two drivers side by side and the latch above them, each with its own inner nets
        inner = internal(part, self.driver.ports)
        positive = drawing.merge(part, 0.0, 0.0, prefix="p_",
                                 nets={"in": "qb", "inb": "q", "out": "gp"} | {net: f"p_{net}" for net in inner})
        negative = drawing.merge(part, offset, 0.0, prefix="n_",
                                 nets={"in": "q", "inb": "qb", "out": "gn"} | {net: f"n_{net}" for net in inner})
        latch_bottom = self.latch.drawing.bounds()[1]
        latch_well = min([latch_bottom] + [well.bottom for well in self.latch.drawing.wells])
        rise = round(well_top - latch_well + LATCH_RISE, 3)
        latch = drawing.merge(self.latch.drawing, 0.0, rise, prefix="l_")
        latch_right = self.latch.drawing.bounds()[2]

        # Route q from the right end of its track to the negative input and the positive inverse
        q_track, q_level = latch["q"], (latch["q"].bottom + latch["q"].top) / 2
        q_column = round(latch_right + REACH + JOG, 3)
        n_in = negative["in"]
        n_level = (n_in.bottom + n_in.top) / 2
        p_inverse = positive["inb"]
        inverse_x = (p_inverse.left + p_inverse.right) / 2
        inverse_top = round(well_top + OVER, 3)
        q_join = round(inverse_top + ABOVE / 2, 3)
        drawing.group("Route q", [
            box("m1", q_track.right - VIA, q_track.bottom, latch_right + REACH + VIA / 2, q_track.top, "q"),
            *stack(latch_right + REACH, q_level, "q", JOG),
            box("m1", q_column + JOG - VIA / 2, n_in.bottom, n_in.left + VIA, n_in.top, "q"),
            *stack(q_column + JOG, n_level, "q", -JOG),
            box("m1", p_inverse.left, p_inverse.bottom, p_inverse.right, inverse_top + VIA / 2, "q"),
            *stack(inverse_x, inverse_top, "q", JOG),
            *wire([(q_column, q_level), (q_column, n_level)], "q"),
            *wire([(inverse_x + JOG, inverse_top), (inverse_x + JOG, q_join), (q_column, q_join)], "q"),
        ])

        # Route qb from the left end of its track to the positive input and the negative inverse
        qb_track, qb_level = latch["qb"], (latch["qb"].bottom + latch["qb"].top) / 2
        qb_column = round(-SIDE, 3)
        p_in = positive["in"]
        p_level = (p_in.bottom + p_in.top) / 2
        n_inverse = negative["inb"]
        n_inverse_x = (n_inverse.left + n_inverse.right) / 2
        qb_top = round(max(latch["q"].top, latch["qb"].top) + ABOVE, 3)
        drawing.group("Route qb", [
            box("m1", qb_column + JOG - VIA / 2, qb_track.bottom, qb_track.left + VIA, qb_track.top, "qb"),
            *stack(qb_column + JOG, qb_level, "qb", -JOG),
            box("m1", qb_column + JOG - VIA / 2, p_in.bottom, p_in.left + VIA, p_in.top, "qb"),
            *stack(qb_column + JOG, p_level, "qb", -JOG),
            box("m1", n_inverse.left, n_inverse.bottom, n_inverse.right, inverse_top + VIA / 2, "qb"),
            *stack(n_inverse_x, inverse_top, "qb", JOG),
            *wire([(qb_column, p_level), (qb_column, qb_top), (n_inverse_x + JOG, qb_top),
                   (n_inverse_x + JOG, inverse_top)], "qb"),
        ])

        # Join the supplies of the drivers and the latch
        p_supply, n_supply = positive["vdd"], negative["vdd"]
        l_supply = latch["vdd"]
        supply_level = (l_supply.bottom + l_supply.top) / 2
        supply_column = round(max(latch_right, offset + right) + REACH * 2 + JOG * 2, 3)
        driver_supply = (p_supply.bottom + p_supply.top) / 2
        drawing.group("Join vdd", [
            box("m1", p_supply.left, p_supply.bottom, max(n_supply.right, supply_column - JOG + VIA / 2),
                p_supply.top, "vdd"),
            box("m1", l_supply.right - VIA, l_supply.bottom, supply_column - JOG + VIA / 2, l_supply.top, "vdd"),
            *stack(supply_column - JOG, supply_level, "vdd", JOG),
            *stack(supply_column - JOG, driver_supply, "vdd", JOG),
            *wire([(supply_column, supply_level), (supply_column, driver_supply)], "vdd"),
        ])
        p_ground, n_ground = positive["vss"], negative["vss"]
        l_ground = latch["vss"]
        ground_level = (l_ground.bottom + l_ground.top) / 2
        driver_ground = (p_ground.bottom + p_ground.top) / 2
        ground_column = round(-GROUND_SIDE, 3)
        drawing.group("Join vss", [
            box("m1", p_ground.left, p_ground.bottom, n_ground.right, p_ground.top, "vss"),
            box("m1", ground_column + JOG - VIA / 2, l_ground.bottom, l_ground.left + VIA, l_ground.top, "vss"),
            box("m1", ground_column + JOG - VIA / 2, p_ground.bottom, p_ground.left + VIA, p_ground.top, "vss"),
            *stack(ground_column + JOG, ground_level, "vss", -JOG),
            *stack(ground_column + JOG, driver_ground, "vss", -JOG),
            *wire([(ground_column, ground_level), (ground_column, driver_ground)], "vss"),
        ])

        index = {port: position + 1 for position, port in enumerate(self.ports)}
        drawing.label("d", "metal1", latch["d"], index["d"])
        drawing.label("clk", "metal1", latch["clk"], index["clk"])
        drawing.label("gp", "metal1", positive["out"], index["gp"])
        drawing.label("gn", "metal1", negative["out"], index["gn"])
        drawing.label("vdd", "metal1", l_supply, index["vdd"], "power")
        drawing.label("vss", "metal1", l_ground, index["vss"], "ground")
        return drawing
