# Unit device with dummies
from dataclasses import dataclass

from penvane.kit import DEFAULT_KIT
from penvane.primitives.base import ParameterError, Primitive, Transistor, check_grid
from penvane.primitives.geometry import Device, Drawing, Label, Shape

# Offsets of Magic's MOS generator with the gate contact on top (um)
CONTACT_REGION = 0.29
STRIPE_INSET = 0.03
STRIPE_WIDTH = 0.23
STRIPE_BOTTOM = 0.13
GATE_BAR_BOTTOM = 0.29
GATE_BAR_HEIGHT = 0.23

DEVICES = ("nfet_01v8_lvt", "nfet_01v8")

# Wiring of the row (um)
DEVICE_GAP = 0.6
RAIL_HEIGHT = 0.5
RAIL_GAP = 0.5
TAP_INSET = 0.2
CONTACT = 0.17
TAP_SURROUND = 0.12
LI_SURROUND = 0.08
VIA = 0.32
DRAIN_CLEARANCE = 0.6
STRAP_REACH = 0.4
BAR_CLEARANCE = 0.05
TIE_DROP = 0.3
TIE_WIDTH = 0.2


@dataclass(frozen=True)
class UnitDevice(Primitive):
    """A row of unit transistors with a common gate, each with its own drain, and dummies at the ends."""

    name: str
    device: str = "nfet_01v8_lvt"
    width: float = 1.5
    length: float = 6.0
    fingers: int = 1
    count: int = 4
    dummies: int = 1
    kit: str = DEFAULT_KIT

    template = "unit_device"

    def validate(self, kit):
        if self.device not in DEVICES:
            raise ParameterError(f"{self.device}: a unit row is drawn with {' or '.join(DEVICES)} only")
        kit.check_size(self.device, self.width, self.length)
        check_grid(width=self.width, length=self.length)
        if not 1 <= self.fingers <= 16:
            raise ParameterError(f"fingers={self.fingers}: a unit has 1 to 16 fingers")
        if not 1 <= self.count <= 64:
            raise ParameterError(f"count={self.count}: a row holds 1 to 64 units")
        if not 0 <= self.dummies <= 4:
            raise ParameterError(f"dummies={self.dummies}: 0 to 4 dummies per side")

    @property
    def ports(self):
        return tuple(f"d{index}" for index in range(1, self.count + 1)) + ("g", "vss")

    def transistors(self):
        """Every finger of every unit and dummy, from left to right."""
        row = []
        for name, drain, _ in self.devices():
            gate = "vss" if drain == "vss" else "g"
            names = [name] if self.fingers == 1 else [f"{name}_f{finger}" for finger in range(1, self.fingers + 1)]
            row += [Transistor(finger, self.device, drain, gate, "vss", "vss", self.width, self.length)
                    for finger in names]
        return row

    def devices(self):
        """Generator instances from left to right as (name, drain, x of the left edge)."""
        names = [(f"dummy_l{index}", "vss") for index in range(1, self.dummies + 1)]
        names += [(f"u{index}", f"d{index}") for index in range(1, self.count + 1)]
        names += [(f"dummy_r{index}", "vss") for index in range(1, self.dummies + 1)]
        pitch = self.device_width + DEVICE_GAP
        return [(name, drain, round(index * pitch, 3)) for index, (name, drain) in enumerate(names)]

    @property
    def device_width(self):
        return round(self.fingers * self.length + (self.fingers + 1) * CONTACT_REGION, 3)

    def stripes(self, left):
        """Left edges of the diffusion contact stripes of one device, sources first."""
        step = self.length + CONTACT_REGION
        edges = [round(left + finger * step + STRIPE_INSET, 3) for finger in range(self.fingers + 1)]
        return edges[0::2], edges[1::2]

    def gate_end(self, left):
        return left + self.device_width - STRIPE_INSET - STRIPE_WIDTH - BAR_CLEARANCE

    def layout(self):
        """Wiring shapes in groups, and the port labels."""
        stripe_top = round(STRIPE_BOTTOM + self.width, 3)
        gate_bottom = round(GATE_BAR_BOTTOM + self.width, 3)
        gate_top = round(gate_bottom + GATE_BAR_HEIGHT, 3)
        top = round(gate_top + DRAIN_CLEARANCE, 3)
        rail_top = -RAIL_GAP
        rail_bottom = -RAIL_GAP - RAIL_HEIGHT
        middle = (rail_top + rail_bottom) / 2
        devices = self.devices()
        first = devices[0][2]
        last = devices[-1][2] + self.device_width

        def box(layer, left, bottom, right, top, net="vss"):
            return Shape(layer, round(left, 3), round(bottom, 3), round(right, 3), round(top, 3), net)

        groups = []
        tap = box("psc", first + TAP_INSET, middle - CONTACT / 2, last - TAP_INSET, middle + CONTACT / 2)
        groups.append(("Draw the substrate tap", [
            tap,
            box("mcon", tap.left, tap.bottom, tap.right, tap.top),
            box("psd", tap.left - TAP_SURROUND, tap.bottom - TAP_SURROUND,
                tap.right + TAP_SURROUND, tap.top + TAP_SURROUND),
            box("li", tap.left, tap.bottom - LI_SURROUND, tap.right, tap.top + LI_SURROUND),
        ]))
        rail = box("m1", first, rail_bottom, last, rail_top)
        groups.append(("Draw the vss rail", [rail]))

        labels = []
        for name, drain, left in devices:
            sources, drains = self.stripes(left)
            shapes = [box("m1", x, middle, x + STRIPE_WIDTH, STRIPE_BOTTOM + STRAP_REACH) for x in sources]
            if drain == "vss":
                shapes += [box("m1", x, middle, x + STRIPE_WIDTH, STRIPE_BOTTOM + STRAP_REACH)
                           for x in drains]
                shapes.append(box("m1", sources[0], stripe_top - TIE_DROP,
                                  sources[0] + STRIPE_WIDTH + TIE_WIDTH, gate_top))
                shapes.append(box("m1", sources[0] + STRIPE_WIDTH + BAR_CLEARANCE, gate_bottom,
                                  self.gate_end(left), gate_top))
                groups.append((f"Tie {name} off", shapes))
                continue

            centres = [x + STRIPE_WIDTH / 2 for x in drains]
            for centre in centres:
                shapes.append(box("via1", centre - VIA / 2, stripe_top - VIA, centre + VIA / 2, stripe_top,
                                  drain))
                shapes.append(box("m2", centre - VIA / 2, stripe_top - VIA, centre + VIA / 2, top, drain))
            bar = box("m2", centres[0] - VIA / 2, top - VIA, centres[-1] + VIA / 2, top, drain)
            shapes.append(bar)
            groups.append((f"Wire {name}", shapes))
            labels.append(Label(drain, "metal2", bar, self.ports.index(drain) + 1, "signal"))

        units = [left for name, drain, left in devices if drain != "vss"]
        gate = box("m1", units[0] + STRIPE_INSET + STRIPE_WIDTH + BAR_CLEARANCE, gate_bottom,
                   self.gate_end(units[-1]), gate_top, "g")
        groups.append(("Join the unit gates", [gate]))
        labels.append(Label("g", "metal1", gate, self.ports.index("g") + 1, "signal"))
        labels.append(Label("vss", "metal1", rail, self.ports.index("vss") + 1, "ground"))
        return groups, labels

    def drawing(self):
        """The row as placed devices and wiring, for cells that build on it."""
        if self.fingers != 1:
            raise ParameterError(f"fingers={self.fingers}: only a row of one-finger units can be built on")
        drawing = Drawing()
        for name, drain, left in self.devices():
            gate = "vss" if drain == "vss" else "g"
            drawing.place(Device(name, self.device, self.width, self.length, left, 0.0, drain, gate,
                                 "vss", "vss"))
        groups, _ = self.layout()
        for title, shapes in groups:
            drawing.group(title, shapes)
        return drawing

    def context(self):
        values = super().context()
        groups, labels = self.layout()
        values.update(devices=self.devices(), groups=groups, labels=labels)
        return values
