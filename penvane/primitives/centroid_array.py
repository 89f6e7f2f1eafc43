# Common-centroid unit array
from dataclasses import dataclass
from functools import lru_cache

from penvane.kit import DEFAULT_KIT
from penvane.primitives.base import ParameterError, check_grid
from penvane.primitives.drawn import DrawnPrimitive
from penvane.primitives.geometry import VIA, Device, Drawing, box, via1
from penvane.primitives.guard_ring import GuardRing
from penvane.primitives import sequences

UNIT_DEVICES = ("nfet_01v8_lvt", "nfet_01v8")

# Tile of one unit (um)
COLUMN_GAP = 0.6
ROW_SPACE = 1.8
DEVICE_TOP = 0.6
RAIL_BELOW = 0.75
RAIL_WIDTH = 0.5

# Drain collection over the units (um)
TRACK_START = 0.6
TRACK_PITCH = 0.45
TRACK_WIDTH = 0.2
JUMPER_BOTTOM = 0.45
STRAP_OFFSET = 0.3
GATE_STRAP = 1.0
BUS_CLEARANCE = 1.2
BUS_PITCH = 0.7
BUS_WIDTH = 0.3
VIA2 = 0.37
BUS_LENGTH = 1.0

# Guard ring around the tiles (um)
RING_MARGIN = 0.6
RING_WIDTH = 0.41


@lru_cache(maxsize=None)
def _placement(rows, columns, sources, references, sequence):
    return sequences.array_map(sequences.core_map(rows, columns, sources, references, sequence))


@dataclass(frozen=True)
class CentroidArray(DrawnPrimitive):
    """Unit transistors in a core with a dummy ring, each position mapped to a source by a sequence."""

    name: str
    rows: int = 17
    columns: int = 17
    sources: tuple = sequences.DAC_SOURCES
    references: int = 4
    sequence: str = "hierarchical"
    device: str = "nfet_01v8_lvt"
    width: float = 1.5
    length: float = 6.0
    kit: str = DEFAULT_KIT

    def validate(self, kit):
        if self.device not in UNIT_DEVICES:
            raise ParameterError(f"{self.device}: units are drawn with {' or '.join(UNIT_DEVICES)} only")
        kit.check_size(self.device, self.width, self.length)
        check_grid(width=self.width, length=self.length)
        self.placement()

    def placement(self):
        """Name of the source at every position of the array, dummy ring included."""
        return _placement(self.rows, self.columns, tuple(self.sources), self.references, self.sequence)

    @property
    def nets(self):
        names = [source.name for source in self.sources]
        return names + [f"ref{index}" for index in range(1, self.references + 1)]

    @property
    def ports(self):
        return tuple(self.nets) + ("g", "vss")

    def title(self):
        units = sum(source.weight for source in self.sources)
        return (f"{self.name}: {units} units and {self.references} references of {self.device} "
                f"W={self.width:g} L={self.length:g} in a {self.rows} x {self.columns} core, "
                f"{self.sequence} sequence")

    @property
    def pitch(self):
        return round(2 * 0.29 + self.length + COLUMN_GAP, 3)

    @property
    def row_pitch(self):
        return round(self.width + ROW_SPACE, 3)

    def tile(self, row, column):
        return round(column * self.pitch, 3), round(row * self.row_pitch, 3)

    def ring(self):
        """The guard ring, whose strips are the row rails of the array."""
        placement = self.placement()
        rows = 1 + max(row for row, _ in placement)
        columns = 1 + max(column for _, column in placement)
        left = -GATE_STRAP - RING_MARGIN
        right = columns * self.pitch - COLUMN_GAP + RING_MARGIN
        bottom = -RAIL_BELOW - RING_MARGIN
        top = (rows - 1) * self.row_pitch + self.width + DEVICE_TOP + RING_MARGIN
        return GuardRing(name=f"{self.name}_ring", kind="p", left=round(left, 2), bottom=round(bottom, 2),
                         right=round(right, 2), top=round(top, 2), width=RING_WIDTH,
                         strip_pitch=self.row_pitch, strip_offset=round(-RAIL_BELOW - bottom, 2), kit=self.kit)

    def rings(self):
        return self.ring().rings()

    def draw(self):
        drawing = Drawing()
        placement = self.placement()
        rows = 1 + max(row for row, _ in placement)
        columns = 1 + max(column for _, column in placement)

        # Place every unit, naming each by its source and its count within the source
        counts = {}
        units = {}
        for row in range(rows):
            for column in range(columns):
                name = placement[(row, column)]
                dummy = name.startswith("dummy")
                net = "vss" if dummy else name
                counts[net] = counts.get(net, 0) + 1
                label = f"dummy{counts[net]}" if dummy else f"{name}_{counts[net]}"
                x, y = self.tile(row, column)
                units[(row, column)] = drawing.place(Device(label, self.device, self.width, self.length,
                                                            x, y, net, "g", "vss", "vss"))

        # Draw the guard ring and the row rails over tap strips
        ring = self.ring()
        drawing.merge(ring.drawing)

        # Take every source stripe and dummy drain down to its rail
        for row in range(rows):
            rail = row * self.row_pitch - RAIL_BELOW
            shapes = []
            for column in range(columns):
                device = units[(row, column)]
                stripes = [device.terminal("source")]
                if device.drain == "vss":
                    stripes.append(device.terminal("drain"))
                shapes += [box("m1", stripe.left, rail, stripe.right, stripe.bottom + 0.4, "vss")
                           for stripe in stripes]
            drawing.group(f"Ground row {row}", shapes)

        # Join the gates of every row and strap them on the left
        strap_x = -GATE_STRAP / 2
        shapes = []
        for row in range(rows):
            first = units[(row, 0)].gate_bar
            last = units[(row, columns - 1)].gate_bar
            bar = box("m1", strap_x - VIA / 2, first.bottom, last.right, first.top, "g")
            shapes += [bar, via1(strap_x, first.bottom + VIA / 2, "g")]
        lowest = units[(0, 0)].gate_bar.bottom
        highest = units[(rows - 1, 0)].gate_bar.bottom + VIA
        gate_strap = box("m2", strap_x - VIA / 2, lowest, strap_x + VIA / 2, highest, "g")
        drawing.group("Join the gates", shapes + [gate_strap])

        # Strap the rails in every column gap on metal2
        shapes = []
        bottom_rail = -RAIL_BELOW
        top_rail = (rows - 1) * self.row_pitch - RAIL_BELOW
        for column in range(columns - 1):
            x = round((column + 1) * self.pitch - COLUMN_GAP / 2, 3)
            shapes.append(box("m2", x - VIA / 2, bottom_rail - VIA / 2, x + VIA / 2, top_rail + VIA / 2, "vss"))
            shapes += [via1(x, row * self.row_pitch - RAIL_BELOW, "vss") for row in range(rows)]
        drawing.group("Strap the ground mesh", shapes)

        # Collect every drain on a metal2 track of its source in each column
        array_top = (rows - 1) * self.row_pitch + self.width + DEVICE_TOP + RING_MARGIN + RING_WIDTH
        bus_base = array_top + BUS_CLEARANCE
        order = {net: index for index, net in enumerate(self.nets)}
        tracks = {}
        for column in range(columns):
            present = sorted({units[(row, column)].drain for row in range(rows)} - {"vss"}, key=order.get)
            left = column * self.pitch
            limit = left + 2 * 0.29 + self.length - TRACK_START
            for slot, net in enumerate(present):
                x = round(left + TRACK_START + slot * TRACK_PITCH, 3)
                if x > limit:
                    raise ParameterError(f"column {column} needs {len(present)} drain tracks, more than "
                                         f"fit over a unit")
                tracks.setdefault(net, []).append(x)
                shapes = []
                lowest = None
                for row in range(rows):
                    device = units[(row, column)]
                    if device.drain != net:
                        continue
                    stripe = device.terminal("drain")
                    y = stripe.bottom + JUMPER_BOTTOM
                    lowest = y if lowest is None else lowest
                    shapes += [box("m1", x - VIA / 2, y - VIA / 2, stripe.right, y + VIA / 2, net),
                               via1(x, y, net)]
                bus = bus_base + order[net] * BUS_PITCH
                shapes.append(box("m2", x - TRACK_WIDTH / 2, lowest - VIA / 2, x + TRACK_WIDTH / 2,
                                  bus + BUS_WIDTH / 2, net))
                shapes.append(box("via2", x - VIA2 / 2, bus - VIA2 / 2, x + VIA2 / 2, bus + VIA2 / 2, net))
                drawing.group(f"Collect {net} in column {column}", shapes)

        # Join the tracks of each source on a metal3 bus above the array
        buses = {}
        for net in self.nets:
            y = bus_base + order[net] * BUS_PITCH
            xs = tracks[net]
            right = max(max(xs) + VIA2 / 2, min(xs) - VIA2 / 2 + BUS_LENGTH)
            buses[net] = box("m3", min(xs) - VIA2 / 2, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2, net)
        drawing.group("Draw the source buses", buses.values())

        index = {port: position + 1 for position, port in enumerate(self.ports)}
        for net, bus in buses.items():
            drawing.label(net, "metal3", bus, index[net])
        drawing.label("g", "metal2", gate_strap, index["g"])
        rail = next(shape for title, shapes in ring.drawing.groups if title.startswith("Draw the tap strip")
                    for shape in shapes if shape.layer == "m1")
        drawing.label("vss", "metal1", rail, index["vss"], "ground")
        return drawing
