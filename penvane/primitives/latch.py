# Dynamic D latch
from dataclasses import dataclass

from penvane.kit import DEFAULT_KIT
from penvane.primitives.base import ParameterError, check_grid
from penvane.primitives.drawn import DrawnPrimitive
from penvane.primitives.geometry import (METAL_SPACE, VIA, Device, Drawing, box, substrate_tap, via1,
                                         well_tap)

NMOS = "nfet_01v8"
PMOS = "pfet_01v8"
LENGTH = 0.15

# Placement of the row and the channel above it (um)
DEVICE_GAP = 1.0
WELL_GAP = 2.0
GATE_JOG = 0.35
RAIL_GAP = 0.5
RAIL_HEIGHT = 0.5
TAP_INSET = 0.2
WELL_MARGIN = 0.4
CHANNEL_GAP = 0.6
TRACK_PITCH = 0.6
TRACK_HEIGHT = 0.3

# Nets of the channel from the bottom up
TRACKS = ("d", "db", "clk", "clkb", "s1", "s2", "qb", "q")


@dataclass(frozen=True)
class Latch(DrawnPrimitive):
    """Dynamic D latch, transparent while clk is high, with matched outputs.

    Each output comes from one transmission gate and one inverter: d reaches qb through s1, and
    the input inverter's db reaches q through s2, so q and qb switch together at the rising edge.
    """

    name: str
    inverter_n: float = 0.42
    inverter_p: float = 1.16
    gate_n: float = 0.42
    gate_p: float = 0.42
    gate_length: float = 0.3
    output_n: float = 0.84
    output_p: float = 2.32
    kit: str = DEFAULT_KIT

    def validate(self, kit):
        check_grid(inverter_n=self.inverter_n, inverter_p=self.inverter_p, gate_n=self.gate_n, gate_p=self.gate_p,
                   gate_length=self.gate_length, output_n=self.output_n, output_p=self.output_p)
        for model, width, length in self.sizes():
            kit.check_size(model, width, length)
        if self.gate_length < 0.3:
            raise ParameterError(f"gate_length={self.gate_length}: the transmission gates need 0.3 um or more, "
                                 "so that both of their stripes can leave on metal2")

    def sizes(self):
        return [(NMOS, self.inverter_n, LENGTH), (PMOS, self.inverter_p, LENGTH), (NMOS, self.gate_n, self.gate_length),
                (PMOS, self.gate_p, self.gate_length), (NMOS, self.output_n, LENGTH), (PMOS, self.output_p, LENGTH)]

    @property
    def ports(self):
        return ("d", "clk", "q", "qb", "vdd", "vss")

    def title(self):
        return (f"{self.name}: dynamic D latch, inverters {self.inverter_n:g}/{self.inverter_p:g}, transmission "
                f"gates {self.gate_n:g}/{self.gate_p:g} L={self.gate_length:g}, outputs "
                f"{self.output_n:g}/{self.output_p:g}")

    def devices(self):
        """Name, model, width, length, drain, gate, source and flip, n-channel devices first."""
        rail = {NMOS: "vss", PMOS: "vdd"}
        rows = []
        for model, inverter, gate, output in ((NMOS, self.inverter_n, self.gate_n, self.output_n),
                                              (PMOS, self.inverter_p, self.gate_p, self.output_p)):
            kind = "n" if model == NMOS else "p"
            clock, clock_bar = ("clk", "clkb") if kind == "n" else ("clkb", "clk")
            rows += [
                (f"id{kind}", model, inverter, LENGTH, "db", "d", rail[model], True),
                (f"ic{kind}", model, inverter, LENGTH, "clkb", "clk", rail[model], True),
                (f"t1{kind}", model, gate, self.gate_length, "s1", clock, "d", False),
                (f"t2{kind}", model, gate, self.gate_length, "s2", clock, "db", False),
                (f"o1{kind}", model, output, LENGTH, "qb", "s1", rail[model], True),
                (f"o2{kind}", model, output, LENGTH, "q", "s2", rail[model], True),
            ]
        return rows

    def draw(self):
        drawing = Drawing()

        # Place the n-channel devices, then the p-channel devices in their well
        placed = []
        left = 0.0
        for index, (name, model, width, length, drain, gate, source, flip) in enumerate(self.devices()):
            if index == 6:
                left += WELL_GAP - DEVICE_GAP
            body = "vss" if model == NMOS else "vdd"
            device = drawing.place(Device(name, model, width, length, round(left, 3), 0.0, drain, gate, source,
                                          body, flip))
            placed.append(device)
            left += device.extent[0] + DEVICE_GAP
        nmos, pmos = placed[:6], placed[6:]

        # Draw the rails under each half, over their taps
        rail_top = -RAIL_GAP
        rail_bottom = rail_top - RAIL_HEIGHT
        middle = (rail_top + rail_bottom) / 2
        n_left, n_right = nmos[0].x, nmos[-1].x + nmos[-1].extent[0]
        p_left, p_right = pmos[0].x, pmos[-1].x + pmos[-1].extent[0]
        ground = box("m1", n_left, rail_bottom, n_right, rail_top, "vss")
        supply = box("m1", p_left, rail_bottom, p_right, rail_top, "vdd")
        drawing.group("Draw the substrate tap", substrate_tap(n_left + TAP_INSET, n_right - TAP_INSET, middle, "vss"))
        drawing.group("Draw the n-well tap", well_tap(p_left + TAP_INSET, p_right - TAP_INSET, middle, "vdd"))
        drawing.group("Draw the rails", [ground, supply])
        top = max(device.y + device.extent[1] for device in placed)
        drawing.wells.append(box("nwell", p_left - WELL_MARGIN, rail_bottom - WELL_MARGIN, p_right + WELL_MARGIN,
                                 top + WELL_MARGIN))

        # Take the rail terminals down
        shapes = []
        for device in placed:
            rail = "vss" if device.model == NMOS else "vdd"
            for terminal in ("drain", "source"):
                stripe = device.terminal(terminal)
                if stripe.net == rail:
                    shapes.append(box("m1", stripe.left, rail_bottom, stripe.right, stripe.top, rail))
        drawing.group("Tie the devices to their rails", shapes)

        # Bring every other terminal up to its track on metal2
        base = round(top + CHANNEL_GAP, 3)
        level = {net: round(base + index * TRACK_PITCH, 3) for index, net in enumerate(TRACKS)}
        columns = {net: [] for net in TRACKS}
        shapes = []
        for device in placed:
            for terminal in ("drain", "source"):
                stripe = device.terminal(terminal)
                if stripe.net not in level:
                    continue
                centre = (stripe.left + stripe.right) / 2
                landing = level[stripe.net] + TRACK_HEIGHT / 2
                shapes += [via1(centre, stripe.bottom + VIA / 2, stripe.net),
                           box("m2", centre - VIA / 2, stripe.bottom, centre + VIA / 2, landing + VIA / 2,
                               stripe.net),
                           via1(centre, landing, stripe.net)]
                columns[stripe.net].append(centre)

            # Jog the gate out to the right of the device before it rises
            bar = device.gate_bar
            column = round(device.origin[0] + 2 * 0.29 + device.length + GATE_JOG, 3)
            landing = level[device.gate] + TRACK_HEIGHT / 2
            shapes += [box("m1", bar.left, bar.bottom, column + VIA / 2, bar.bottom + VIA, device.gate),
                       via1(column, bar.bottom + VIA / 2, device.gate),
                       box("m2", column - VIA / 2, bar.bottom, column + VIA / 2, landing + VIA / 2, device.gate),
                       via1(column, landing, device.gate)]
            columns[device.gate].append(column)
        drawing.group("Bring the terminals up", shapes)

        # Run the tracks
        tracks = {}
        for net in TRACKS:
            if not columns[net]:
                raise ParameterError(f"net {net} has no terminal")
            tracks[net] = box("m1", min(columns[net]) - VIA / 2, level[net], max(columns[net]) + VIA / 2,
                              level[net] + TRACK_HEIGHT, net)
        drawing.group("Run the tracks", tracks.values())

        index = {port: position + 1 for position, port in enumerate(self.ports)}
        for port in ("d", "clk", "q", "qb"):
            drawing.label(port, "metal1", tracks[port], index[port])
        drawing.label("vdd", "metal1", supply, index["vdd"], "power")
        drawing.label("vss", "metal1", ground, index["vss"], "ground")
        return drawing
