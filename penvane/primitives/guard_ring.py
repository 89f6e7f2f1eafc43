# Guard ring and tap strips
from dataclasses import dataclass

from penvane.kit import DEFAULT_KIT
from penvane.primitives.base import ParameterError, check_grid
from penvane.primitives.drawn import DrawnPrimitive
from penvane.primitives.geometry import CONTACT, Drawing, Ring, box

# Latch-up rule of the kit: every diffusion within this distance of a tap (um)
TAP_DISTANCE = 15.0

# Tap bar build-up (um)
IMPLANT_SURROUND = 0.12
LI_SURROUND = 0.08
METAL_WIDTH = 0.5
WELL_SURROUND = 0.4
MIN_WIDTH = CONTACT + 2 * IMPLANT_SURROUND

KINDS = {"p": ("psc", "psd", "vss"), "n": ("nsc", "nsd", "vdda")}


def tap_bar(kind, left, bottom, right, top, net):
    """One straight piece of tap with its contacts, local interconnect and metal1."""
    contact, implant, _ = KINDS[kind]
    horizontal = right - left >= top - bottom
    if horizontal:
        middle = (bottom + top) / 2
        core = box(contact, left + IMPLANT_SURROUND, middle - CONTACT / 2, right - IMPLANT_SURROUND,
                   middle + CONTACT / 2, net)
        metal = box("m1", left, middle - METAL_WIDTH / 2, right, middle + METAL_WIDTH / 2, net)
        li = box("li", core.left, core.bottom - LI_SURROUND, core.right, core.top + LI_SURROUND, net)
    else:
        middle = (left + right) / 2
        core = box(contact, middle - CONTACT / 2, bottom + IMPLANT_SURROUND, middle + CONTACT / 2,
                   top - IMPLANT_SURROUND, net)
        metal = box("m1", middle - METAL_WIDTH / 2, bottom, middle + METAL_WIDTH / 2, top, net)
        li = box("li", core.left - LI_SURROUND, core.bottom, core.right + LI_SURROUND, core.top, net)
    return [box(implant, left, bottom, right, top), core, box("mcon", core.left, core.bottom, core.right,
                                                              core.top, net), li, metal]


@dataclass(frozen=True)
class GuardRing(DrawnPrimitive):
    """A p+ ring in the substrate or an n+ ring in an n-well around a box, with tap strips across it."""

    name: str
    kind: str = "p"
    left: float = 0.0
    bottom: float = 0.0
    right: float = 10.0
    top: float = 10.0
    width: float = 0.41
    spacing: float = 0.3
    strip_pitch: float = 0.0
    strip_offset: float = 0.0
    kit: str = DEFAULT_KIT

    def validate(self, kit):
        if self.kind not in KINDS:
            raise ParameterError(f"kind={self.kind!r}: a guard ring is 'p' or 'n'")
        if self.right - self.left <= 0 or self.top - self.bottom <= 0:
            raise ParameterError("the enclosed box is empty")
        if self.width < MIN_WIDTH - 1e-9:
            raise ParameterError(f"width={self.width}: a tap ring is at least {MIN_WIDTH:g} um wide")
        if self.spacing < 0:
            raise ParameterError(f"spacing={self.spacing}: the ring cannot overlap its box")
        check_grid(left=self.left, bottom=self.bottom, right=self.right, top=self.top, width=self.width,
                   spacing=self.spacing, strip_pitch=self.strip_pitch, strip_offset=self.strip_offset)

        if self.strip_pitch < 0 or (self.strip_pitch > 0 and not
                                    0 <= self.strip_offset < self.top - self.bottom):
            raise ParameterError("the strips must start inside the box at a positive pitch")

        # Keep every point of the box within the latch-up distance of a tap
        reach = self.tap_reach()
        if reach > TAP_DISTANCE:
            raise ParameterError(f"the farthest point of the box is {reach:.2f} um from a tap, "
                                 f"more than {TAP_DISTANCE:g} um")

    def tap_reach(self):
        """Distance from the farthest point of the box to the nearest ring side or strip."""
        across = (self.right - self.left) / 2 + self.spacing
        lines = [self.bottom - self.spacing] + self.strip_centres() + [self.top + self.spacing]
        along = max(upper - lower for lower, upper in zip(lines, lines[1:])) / 2
        return min(across, along)

    @property
    def ports(self):
        return (KINDS[self.kind][2],)

    def title(self):
        return f"{self.name}: {self.kind}+ guard ring, {self.width:g} um wide"

    @property
    def outer(self):
        reach = self.spacing + self.width
        return (round(self.left - reach, 3), round(self.bottom - reach, 3), round(self.right + reach, 3),
                round(self.top + reach, 3))

    def rings(self):
        return [Ring(self.kind, (self.left, self.bottom, self.right, self.top), self.outer)]

    def strip_centres(self):
        if self.strip_pitch <= 0:
            return []
        centres = []
        centre = self.bottom + self.strip_offset
        while centre + self.width / 2 <= self.top + 1e-9:
            if centre - self.width / 2 >= self.bottom - 1e-9:
                centres.append(round(centre, 3))
            centre += self.strip_pitch
        return centres

    def draw(self):
        drawing = Drawing()
        net = self.ports[0]
        left, bottom, right, top = self.outer

        # Draw the four sides
        sides = [
            tap_bar(self.kind, left, bottom, right, bottom + self.width, net),
            tap_bar(self.kind, left, top - self.width, right, top, net),
            tap_bar(self.kind, left, bottom, left + self.width, top, net),
            tap_bar(self.kind, right - self.width, bottom, right, top, net),
        ]
        drawing.group("Draw the ring", [shape for side in sides for shape in side])

        # Draw the tap strips across the box and join them to the ring
        for centre in self.strip_centres():
            half = self.width / 2
            strip = tap_bar(self.kind, self.left, centre - half, self.right, centre + half, net)
            joins = [box("m1", left + self.width / 2, centre - METAL_WIDTH / 2, self.left + METAL_WIDTH,
                         centre + METAL_WIDTH / 2, net),
                     box("m1", self.right - METAL_WIDTH, centre - METAL_WIDTH / 2, right - self.width / 2,
                         centre + METAL_WIDTH / 2, net)]
            drawing.group(f"Draw the tap strip at {centre:g} um", strip + joins)

        if self.kind == "n":
            drawing.wells.append(box("nwell", left - WELL_SURROUND, bottom - WELL_SURROUND,
                                     right + WELL_SURROUND, top + WELL_SURROUND))

        ring = sides[0][-1]
        drawing.label(net, "metal1", ring, 1, "ground" if net == "vss" else "power")
        return drawing
