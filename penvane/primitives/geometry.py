# Layout geometry
from dataclasses import dataclass, replace

from penvane.primitives.base import ParameterError, Transistor

# Offsets of Magic's MOS generator with one finger and the gate contact on top (um)
CONTACT_REGION = 0.29
STRIPE_INSET = 0.03
STRIPE_WIDTH = 0.23
GATE_BAR_HEIGHT = 0.23
GATE_PAD = 0.29
NMOS_DIFF_BOTTOM = 0.13
PMOS_DIFF_INSET = 0.18
PMOS_DIFF_BOTTOM = 0.31
NMOS_GATE_GAP = 0.16
PMOS_GATE_GAP = 0.205
PMOS_WELL_MARGIN = 0.18
PMOS_WELL_TOP = 0.065

# Wiring rules used by the generators (um)
DEVICE_SPACE = 0.3
VIA = 0.32
METAL_SPACE = 0.14
CONTACT = 0.17
TAP_SURROUND = 0.12
LI_SURROUND = 0.08

# Layers that carry nets, and the pairs that a via joins
METALS = ("li", "m1", "m2", "m3")
VIAS = {"mcon": ("li", "m1"), "via1": ("m1", "m2"), "via2": ("m2", "m3"), "psc": ("li",), "nsc": ("li",)}


@dataclass(frozen=True)
class Shape:
    layer: str
    left: float
    bottom: float
    right: float
    top: float
    net: str = ""

    def moved(self, dx, dy):
        return replace(self, left=round(self.left + dx, 3), bottom=round(self.bottom + dy, 3),
                       right=round(self.right + dx, 3), top=round(self.top + dy, 3))

    def renamed(self, nets):
        return replace(self, net=nets.get(self.net, self.net))

    @property
    def centre(self):
        return (self.left + self.right) / 2, (self.bottom + self.top) / 2

    def joins(self, other):
        """True where two boxes share an edge segment or overlap, not a lone corner."""
        horizontal = min(self.right, other.right) - max(self.left, other.left)
        vertical = min(self.top, other.top) - max(self.bottom, other.bottom)
        return horizontal >= 0 and vertical >= 0 and (horizontal > 0 or vertical > 0)

    def gap(self, other):
        """Distance between two boxes, zero or less where they touch or overlap."""
        horizontal = max(other.left - self.right, self.left - other.right)
        vertical = max(other.bottom - self.top, self.bottom - other.top)
        if horizontal > 0 and vertical > 0:
            return (horizontal ** 2 + vertical ** 2) ** 0.5
        return max(horizontal, vertical)


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    shape: Shape
    index: int
    use: str


@dataclass(frozen=True)
class Ring:
    """Guard ring of kind "p" or "n" with its enclosed and outer boxes (left, bottom, right, top in um)."""

    kind: str
    inner: tuple
    outer: tuple

    def __post_init__(self):
        if self.kind not in ("p", "n"):
            raise ValueError(f'ring kind must be "p" or "n", not {self.kind!r}')
        for field in ("inner", "outer"):
            box = tuple(float(value) for value in getattr(self, field))
            if len(box) != 4 or box[0] >= box[2] or box[1] >= box[3]:
                raise ValueError(f"ring {field} must be (left, bottom, right, top), not {box!r}")
            object.__setattr__(self, field, box)
        inside = [self.outer[0] < self.inner[0], self.outer[1] < self.inner[1],
                  self.inner[2] < self.outer[2], self.inner[3] < self.outer[3]]
        if not all(inside):
            raise ValueError(f"ring outer {self.outer} does not strictly contain {self.inner}")

    @property
    def name(self):
        corners = ", ".join(f"{value:g}" for value in self.inner)
        return f"{self.kind} ring around ({corners})"


def box(layer, left, bottom, right, top, net=""):
    if right <= left or top <= bottom:
        raise ParameterError(f"empty {layer} box {left}, {bottom}, {right}, {top}")
    return Shape(layer, round(left, 3), round(bottom, 3), round(right, 3), round(top, 3), net)


@dataclass(frozen=True)
class Device:
    """One instance of Magic's MOS generator, placed with its lower left corner at x, y."""

    name: str
    model: str
    width: float
    length: float
    x: float
    y: float
    drain: str
    gate: str
    source: str
    body: str
    flip: bool = False

    @property
    def kit_model(self):
        return f"sky130_fd_pr__{self.model}"

    @property
    def pmos(self):
        return self.model.startswith("pfet")

    @property
    def origin(self):
        """Lower left corner of the diffusion."""
        if self.pmos:
            return round(self.x + PMOS_DIFF_INSET, 3), round(self.y + PMOS_DIFF_BOTTOM, 3)
        return self.x, round(self.y + NMOS_DIFF_BOTTOM, 3)

    @property
    def extent(self):
        """Width and height of the generated cell, without implants."""
        diff = 2 * CONTACT_REGION + self.length
        gate_top = self.gate_bar.top - self.y
        if self.pmos:
            return round(diff + 2 * PMOS_WELL_MARGIN, 3), round(gate_top + PMOS_WELL_TOP, 3)
        return round(diff, 3), round(gate_top + 0.05, 3)

    def stripe(self, side):
        left, bottom = self.origin
        if side == "right":
            left += CONTACT_REGION + self.length
        net = self.drain if (side == "left") == self.flip else self.source
        return box("m1", left + STRIPE_INSET, bottom, left + STRIPE_INSET + STRIPE_WIDTH,
                   bottom + self.width, net)

    def terminal(self, which):
        """The m1 stripe of the drain or source."""
        if which not in ("drain", "source"):
            raise ParameterError(f"no terminal {which!r}")
        side = "left" if (which == "drain") == self.flip else "right"
        return self.stripe(side)

    @property
    def gate_bar(self):
        left, bottom = self.origin
        gap = PMOS_GATE_GAP if self.pmos else NMOS_GATE_GAP
        lower = bottom + self.width + gap
        if self.length - 2 * 0.02 >= GATE_PAD:
            start, end = left + CONTACT_REGION + 0.02, left + CONTACT_REGION + self.length - 0.02
        else:
            middle = left + CONTACT_REGION + self.length / 2
            start, end = middle - GATE_PAD / 2, middle + GATE_PAD / 2
        return box("m1", start, lower, end, lower + GATE_BAR_HEIGHT, self.gate)

    def shapes(self):
        """The generator's own terminal metal, for the net check only."""
        return [self.stripe("left"), self.stripe("right"), self.gate_bar]

    def transistor(self):
        return Transistor(self.name, self.model, self.drain, self.gate, self.source, self.body,
                          self.width, self.length)

    def moved(self, dx, dy):
        return replace(self, x=round(self.x + dx, 3), y=round(self.y + dy, 3))

    def renamed(self, nets, prefix=""):
        return replace(self, name=prefix + self.name,
                       drain=nets.get(self.drain, self.drain), gate=nets.get(self.gate, self.gate),
                       source=nets.get(self.source, self.source), body=nets.get(self.body, self.body))


class Drawing:
    """Devices, wiring in titled groups, and port labels of one layout."""

    def __init__(self):
        self.devices = []
        self.groups = []
        self.labels = []
        self.wells = []

    def place(self, device):
        self.devices.append(device)
        return device

    def group(self, title, shapes):
        self.groups.append((title, list(shapes)))

    def label(self, text, layer, shape, index, use="signal"):
        self.labels.append(Label(text, layer, shape, index, use))

    def merge(self, other, dx=0.0, dy=0.0, nets=None, prefix=""):
        """Add another drawing, moved and with its nets renamed, and return its port shapes."""
        nets = nets or {}
        for device in other.devices:
            self.devices.append(device.moved(dx, dy).renamed(nets, prefix))
        for title, shapes in other.groups:
            self.groups.append((title, [shape.moved(dx, dy).renamed(nets) for shape in shapes]))
        self.wells += [well.moved(dx, dy) for well in other.wells]
        return {label.text: label.shape.moved(dx, dy).renamed(nets) for label in other.labels}

    def shapes(self):
        drawn = [shape for _, shapes in self.groups for shape in shapes]
        return drawn + [shape for device in self.devices for shape in device.shapes()]

    def bounds(self):
        boxes = [shape for shape in self.shapes()]
        for device in self.devices:
            width, height = device.extent
            boxes.append(Shape("outline", device.x, device.y, device.x + width, device.y + height))
        return (min(b.left for b in boxes), min(b.bottom for b in boxes),
                max(b.right for b in boxes), max(b.top for b in boxes))

    def fits(self, shape):
        """True where a new shape clears the metal of every other net."""
        layers = VIAS.get(shape.layer, (shape.layer,))
        for other in self.shapes():
            if not other.net or other.net == shape.net:
                continue
            if set(layers) & set(VIAS.get(other.layer, (other.layer,))):
                if shape.gap(other) < METAL_SPACE:
                    return False
        return True

    def check_devices(self):
        """Refuse two generated devices whose outlines come closer than the device spacing."""
        outlines = sorted(((device.x, device.y, device.x + device.extent[0], device.y + device.extent[1],
                            device.name) for device in self.devices))
        for index, first in enumerate(outlines):
            for second in outlines[index + 1:]:
                if second[0] - first[2] >= DEVICE_SPACE:
                    break
                apart = Shape("outline", *first[:4]).gap(Shape("outline", *second[:4]))
                if apart < DEVICE_SPACE - 1e-6:
                    raise ParameterError(f"devices {first[4]} and {second[4]} are {apart:.3f} um apart, "
                                         f"less than {DEVICE_SPACE} um")

    def check_nets(self):
        """Refuse metal of two nets that touches or sits closer than the spacing rule."""
        shapes = [shape for shape in self.shapes() if shape.net]
        by_layer = {}
        for shape in shapes:
            by_layer.setdefault(shape.layer, []).append(shape)
            for layer in VIAS.get(shape.layer, ()):
                by_layer.setdefault(layer, []).append(replace(shape, layer=layer))
        clashes = []
        for layer, group in by_layer.items():
            if layer not in METALS:
                continue
            group.sort(key=lambda shape: shape.left)
            for index, first in enumerate(group):
                for second in group[index + 1:]:
                    if second.left - first.right >= METAL_SPACE:
                        break
                    if first.net != second.net and first.gap(second) < METAL_SPACE - 1e-6:
                        clashes.append((layer, first, second))
        if clashes:
            layer, first, second = clashes[0]
            raise ParameterError(f"{len(clashes)} metal clashes, first on {layer}: "
                                 f"{first.net} at {first.left}, {first.bottom} and "
                                 f"{second.net} at {second.left}, {second.bottom}")

    def check_islands(self):
        """Refuse a net whose drawn metal falls apart into pieces."""
        shapes = [shape for shape in self.shapes()
                  if shape.net and (shape.layer in METALS or shape.layer in VIAS)]
        parent = list(range(len(shapes)))

        def find(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        # Join touching shapes on each metal, with vias on both of theirs
        by_layer = {}
        for index, shape in enumerate(shapes):
            for layer in VIAS.get(shape.layer, (shape.layer,)):
                by_layer.setdefault(layer, []).append(index)
        for layer, members in by_layer.items():
            members.sort(key=lambda index: shapes[index].left)
            for position, first in enumerate(members):
                for second in members[position + 1:]:
                    if shapes[second].left > shapes[first].right:
                        break
                    if shapes[first].joins(shapes[second]):
                        parent[find(first)] = find(second)

        pieces = {}
        for index, shape in enumerate(shapes):
            pieces.setdefault(shape.net, set()).add(find(index))
        broken = sorted(net for net, roots in pieces.items() if len(roots) > 1)
        if broken:
            raise ParameterError(f"drawn metal of {', '.join(broken)} is in more than one piece")


def via1(x, y, net):
    """A via from metal1 to metal2 centred on x, y."""
    return box("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2, net)


def substrate_tap(left, right, middle, net):
    """A p+ tap strip with local interconnect and metal1 contacts along it."""
    tap = box("psc", left, middle - CONTACT / 2, right, middle + CONTACT / 2, net)
    return [
        tap,
        box("mcon", tap.left, tap.bottom, tap.right, tap.top, net),
        box("psd", tap.left - TAP_SURROUND, tap.bottom - TAP_SURROUND,
            tap.right + TAP_SURROUND, tap.top + TAP_SURROUND),
        box("li", tap.left, tap.bottom - LI_SURROUND, tap.right, tap.top + LI_SURROUND, net),
    ]


def well_tap(left, right, middle, net):
    """An n+ tap strip for an n-well, with local interconnect and metal1 contacts along it."""
    tap = box("nsc", left, middle - CONTACT / 2, right, middle + CONTACT / 2, net)
    return [
        tap,
        box("mcon", tap.left, tap.bottom, tap.right, tap.top, net),
        box("nsd", tap.left - TAP_SURROUND, tap.bottom - TAP_SURROUND,
            tap.right + TAP_SURROUND, tap.top + TAP_SURROUND),
        box("li", tap.left, tap.bottom - LI_SURROUND, tap.right, tap.top + LI_SURROUND, net),
    ]
