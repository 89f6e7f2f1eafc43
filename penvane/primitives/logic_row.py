# Row of logic devices with a track channel
from penvane.primitives.base import ParameterError
from penvane.primitives.drawn import DrawnPrimitive
from penvane.primitives.geometry import VIA, Device, Drawing, box, substrate_tap, via1, well_tap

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

RISER_GAP = 0.8

RAILS = {NMOS: "vss", PMOS: "vdd"}


def gate_column(device):
    """Centre of the metal2 column that takes a device's gate up, right of the device."""
    return round(device.origin[0] + 2 * 0.29 + device.length + GATE_JOG, 3)


class LogicRow(DrawnPrimitive):
    """Thin-oxide logic drawn as one row, n-channel devices first, with a metal1 track for each net.

    Every drain, source and gate that is not on a rail rises on metal2 to the track of its net in
    the channel above the row, so any netlist of these devices can be drawn without routing.
    """

    def devices(self):
        """Name, model, width, length, drain, gate, source and flip, n-channel devices first."""
        raise NotImplementedError

    def tracks(self):
        """Nets of the channel from the bottom up."""
        raise NotImplementedError

    def links(self):
        """Nets joined in metal1 between the facing terminals of neighbouring devices."""
        return ()

    def check_row(self):
        """Refuse a device list that the row cannot draw."""
        rows = self.devices()
        models = [row[1] for row in rows]
        unknown = sorted(set(models) - set(RAILS))
        if unknown:
            raise ParameterError(f"the row draws {NMOS} and {PMOS} only, not {', '.join(unknown)}")
        if PMOS in models and NMOS in models[models.index(PMOS):]:
            raise ParameterError("the n-channel devices must come before the p-channel devices")
        if len(set(self.tracks())) != len(self.tracks()):
            raise ParameterError("a net has two tracks")
        signals = {net for row in rows for net in row[4:7]} - set(RAILS.values())
        if set(self.links()) & set(self.tracks()):
            raise ParameterError("a linked net has a track")
        missing = sorted(signals - set(self.tracks()) - set(self.links()))
        if missing:
            raise ParameterError(f"nets {', '.join(missing)} have no track")

    def draw(self):
        self.check_row()
        drawing = Drawing()

        # Place the n-channel devices, then the p-channel devices in their well
        placed = []
        left = 0.0
        for name, model, width, length, drain, gate, source, flip in self.devices():
            if model == PMOS and (not placed or placed[-1].model == NMOS):
                left += WELL_GAP - DEVICE_GAP
            device = drawing.place(Device(name, model, width, length, round(left, 3), 0.0, drain, gate, source,
                                          RAILS[model], flip))
            placed.append(device)
            left += device.extent[0] + DEVICE_GAP
        nmos = [device for device in placed if device.model == NMOS]
        pmos = [device for device in placed if device.model == PMOS]
        if not nmos or not pmos:
            raise ParameterError("the row needs n-channel and p-channel devices")

        # Draw the rails under each half, over their taps
        rail_top = -RAIL_GAP
        rail_bottom = rail_top - RAIL_HEIGHT
        middle = (rail_top + rail_bottom) / 2
        n_left, n_right = nmos[0].x, nmos[-1].x + nmos[-1].extent[0]
        p_left, p_right = pmos[0].x, pmos[-1].x + pmos[-1].extent[0]

        # Reach past the outer gate columns where a rail has a track of its own
        risers = {"vss": round(n_left - RISER_GAP, 3), "vdd": round(gate_column(pmos[-1]) + RISER_GAP, 3)}
        ground = box("m1", min(n_left, risers["vss"] - VIA / 2) if "vss" in self.tracks() else n_left,
                     rail_bottom, n_right, rail_top, "vss")
        supply = box("m1", p_left, rail_bottom,
                     max(p_right, risers["vdd"] + VIA / 2) if "vdd" in self.tracks() else p_right,
                     rail_top, "vdd")
        drawing.group("Draw the substrate tap", substrate_tap(n_left + TAP_INSET, n_right - TAP_INSET, middle, "vss"))
        drawing.group("Draw the n-well tap", well_tap(p_left + TAP_INSET, p_right - TAP_INSET, middle, "vdd"))
        drawing.group("Draw the rails", [ground, supply])
        top = max(device.y + device.extent[1] for device in placed)
        drawing.wells.append(box("nwell", p_left - WELL_MARGIN, rail_bottom - WELL_MARGIN, p_right + WELL_MARGIN,
                                 top + WELL_MARGIN))

        # Take the rail terminals down
        shapes = []
        for device in placed:
            rail = RAILS[device.model]
            for terminal in ("drain", "source"):
                stripe = device.terminal(terminal)
                if stripe.net == rail:
                    shapes.append(box("m1", stripe.left, rail_bottom, stripe.right, stripe.top, rail))
        drawing.group("Tie the devices to their rails", shapes)

        # Link the facing terminals of series devices
        shapes = []
        for first, second in zip(placed, placed[1:]):
            right, left = first.stripe("right"), second.stripe("left")
            if right.net == left.net and right.net in self.links():
                shapes.append(box("m1", right.left, max(right.bottom, left.bottom), left.right,
                                  min(right.top, left.top), right.net))
        if shapes:
            drawing.group("Link the series devices", shapes)

        # Bring every other terminal up to its track on metal2
        tracks = self.tracks()
        base = round(top + CHANNEL_GAP, 3)
        level = {net: round(base + index * TRACK_PITCH, 3) for index, net in enumerate(tracks)}
        columns = {net: [] for net in tracks}
        shapes = []
        for device in placed:
            for terminal in ("drain", "source"):
                stripe = device.terminal(terminal)
                if stripe.net not in level or stripe.net == RAILS[device.model]:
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
            column = gate_column(device)
            landing = level[device.gate] + TRACK_HEIGHT / 2
            shapes += [box("m1", bar.left, bar.bottom, column + VIA / 2, bar.bottom + VIA, device.gate),
                       via1(column, bar.bottom + VIA / 2, device.gate),
                       box("m2", column - VIA / 2, bar.bottom, column + VIA / 2, landing + VIA / 2, device.gate),
                       via1(column, landing, device.gate)]
            columns[device.gate].append(column)

        # Raise a rail that has a track beyond the end of its half
        for rail, rail_box in (("vss", ground), ("vdd", supply)):
            if rail in level:
                column = risers[rail]
                landing = level[rail] + TRACK_HEIGHT / 2
                shapes += [via1(column, (rail_box.bottom + rail_box.top) / 2, rail),
                           box("m2", column - VIA / 2, rail_box.bottom, column + VIA / 2, landing + VIA / 2, rail),
                           via1(column, landing, rail)]
                columns[rail].append(column)
        drawing.group("Bring the terminals up", shapes)

        # Run the tracks
        runs = {}
        for net in tracks:
            if not columns[net]:
                raise ParameterError(f"net {net} has no terminal")
            runs[net] = box("m1", min(columns[net]) - VIA / 2, level[net], max(columns[net]) + VIA / 2,
                            level[net] + TRACK_HEIGHT, net)
        drawing.group("Run the tracks", runs.values())

        index = {port: position + 1 for position, port in enumerate(self.ports)}
        for port in self.ports:
            if port not in ("vdd", "vss"):
                drawing.label(port, "metal1", runs[port], index[port])
        drawing.label("vdd", "metal1", supply, index["vdd"], "power")
        drawing.label("vss", "metal1", ground, index["vss"], "ground")
        return drawing
