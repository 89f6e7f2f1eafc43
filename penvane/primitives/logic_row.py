# Logic devices in two rows around a track channel
from penvane.primitives.base import ParameterError
from penvane.primitives.drawn import DrawnPrimitive
from penvane.primitives.geometry import (CONTACT_REGION, METAL_SPACE, PMOS_DIFF_INSET, VIA, Device, Drawing, box,
                                         substrate_tap, via1, well_tap)

NMOS = "nfet_01v8"
PMOS = "pfet_01v8"
LENGTH = 0.15

# Placement of the rows and the channel between them (um)
DEVICE_GAP = 0.6
GATE_JOG = 0.35
RAIL_GAP = 0.5
RAIL_HEIGHT = 0.5
TAP_INSET = 0.2
WELL_MARGIN = 0.4
CHANNEL_GAP = 0.6
TRACK_PITCH = 0.6
TRACK_HEIGHT = 0.3

RAILS = {NMOS: "vss", PMOS: "vdd"}


def gate_column(device):
    """Centre of the metal2 column that takes a device's gate to the channel, right of the device."""
    return round(device.origin[0] + 2 * CONTACT_REGION + device.length + GATE_JOG, 3)


def assign_levels(spans, below):
    """Channel level of each net, packing nets whose spans do not meet onto one level.

    spans maps a net to the left and right edge of its track, and below maps a net to the nets
    whose tracks must lie under its own, because their columns come up where its column comes down.
    """
    levels = {}
    level = 0
    while len(levels) < len(spans):
        right = None
        placed = False
        for net in sorted((net for net in spans if net not in levels), key=lambda net: (spans[net][0], net)):
            if any(other not in levels or levels[other] == level for other in below.get(net, ())):
                continue
            if right is not None and spans[net][0] < right + METAL_SPACE:
                continue
            levels[net] = level
            right = spans[net][1]
            placed = True
        if not placed:
            stuck = sorted(net for net in spans if net not in levels)
            raise ParameterError(f"the channel cannot order the tracks of {', '.join(stuck)}")
        level += 1
    return levels


class LogicRow(DrawnPrimitive):
    """Thin-oxide logic with the n-channel devices in a row under a track channel and the
    p-channel devices in a row over it, each p-channel device above the n-channel device of
    the same position in the list.

    Every drain, source and gate that is not on a rail reaches the channel on metal2, and a net
    whose terminals line up in both rows joins them with one straight column.
    """

    def devices(self):
        """Name, model, width, length, drain, gate, source and flip, n-channel devices first."""
        raise NotImplementedError

    def links(self):
        """Nets joined in metal1 between the facing terminals of neighbouring devices."""
        return ()

    def edges(self):
        """Nets whose tracks run out to the left or right edge of the rows, for routes that leave there."""
        return {}

    def gaps(self):
        """Positions left empty in each row, by model, so that a device can stand alone in the other row."""
        return {}

    def check_row(self):
        """Refuse a device list that the rows cannot draw."""
        rows = self.devices()
        models = [row[1] for row in rows]
        unknown = sorted(set(models) - set(RAILS))
        if unknown:
            raise ParameterError(f"the row draws {NMOS} and {PMOS} only, not {', '.join(unknown)}")
        if PMOS in models and NMOS in models[models.index(PMOS):]:
            raise ParameterError("the n-channel devices must come before the p-channel devices")
        if NMOS not in models or PMOS not in models:
            raise ParameterError("the row needs n-channel and p-channel devices")
        if "vss" in [row[5] for row in rows]:
            raise ParameterError("a gate tied to vss is not drawn")
        if set(self.links()) & {"vdd", "vss"}:
            raise ParameterError("a rail cannot be a link")
        for model, positions in self.gaps().items():
            if model not in RAILS:
                raise ParameterError(f"gaps are for {NMOS} and {PMOS} rows only, not {model}")
            if len(set(positions)) != len(positions) or any(position < 0 for position in positions):
                raise ParameterError(f"the gaps of the {model} row must be distinct positions from 0")

    def slots(self):
        """The devices of each row by position, with None in every gap, and the number of positions."""
        rows = self.devices()
        slots = {}
        for model in (NMOS, PMOS):
            row = [device for device in rows if device[1] == model]
            for position in sorted(self.gaps().get(model, ())):
                if position > len(row):
                    raise ParameterError(f"the gap at position {position} of the {model} row lies past its end")
                row.insert(position, None)
            slots[model] = row
        count = max(len(row) for row in slots.values())
        for index in range(count):
            if all(index >= len(row) or row[index] is None for row in slots.values()):
                raise ParameterError(f"position {index} holds no device")
        return slots, count

    def draw(self):
        self.check_row()
        drawing = Drawing()
        slots, count = self.slots()

        # Place each position's pair with their diffusions lined up
        nmos, pmos = [], []
        left = 0.0
        for index in range(count):
            pair = []
            for kind, kept in ((slots[NMOS], nmos), (slots[PMOS], pmos)):
                if index < len(kind) and kind[index] is not None:
                    name, model, width, length, drain, gate, source, flip = kind[index]
                    inset = PMOS_DIFF_INSET if model == PMOS else 0.0
                    device = Device(name, model, width, length, round(left - inset, 3), 0.0, drain, gate, source,
                                    RAILS[model], flip)
                    kept.append(device)
                    pair.append(device)
            reach = max(max(device.x + device.extent[0], gate_column(device) + VIA / 2) for device in pair)
            left = round(reach + DEVICE_GAP, 3)

        # Stack the rows: ground rail, n-channel row, channel, supply rail, p-channel row
        n_rail_top = -RAIL_GAP
        n_rail_bottom = n_rail_top - RAIL_HEIGHT
        n_top = max(device.y + device.extent[1] for device in nmos)
        rows_left = min(device.x for device in nmos + pmos)
        rows_right = max(max(device.x + device.extent[0], gate_column(device) + VIA / 2) for device in nmos + pmos)

        # Collect the columns that reach the channel, per x and side
        links = set(self.links())
        columns = []
        for device in nmos + pmos:
            side = "up" if device.model == NMOS else "down"
            for terminal in ("drain", "source"):
                stripe = device.terminal(terminal)
                if stripe.net == RAILS[device.model] or stripe.net in links:
                    continue
                centre = round((stripe.left + stripe.right) / 2, 3)
                columns.append((centre, side, stripe.net, device, terminal))
            columns.append((gate_column(device), side, device.gate, device, "gate"))

        # Join the columns that line up on one net, and find each net's groups
        by_x = {}
        for column in columns:
            by_x.setdefault(column[0], []).append(column)
        groups = {}
        below = {}
        for x, stack in sorted(by_x.items()):
            sides = {column[1] for column in stack}
            if len(stack) != len(sides):
                raise ParameterError(f"two columns of one row meet at x = {x}")
            nets = {column[2] for column in stack}
            if len(nets) == 1:
                groups.setdefault(stack[0][2], []).append(x)
            else:
                down = next(column[2] for column in stack if column[1] == "down")
                up = next(column[2] for column in stack if column[1] == "up")
                for net in (down, up):
                    groups.setdefault(net, []).append(x)
                below.setdefault(down, set()).add(up)

        # Give a track to every net of more than one group, every port and every net split across a column
        signal_ports = [port for port in self.ports if port not in ("vdd", "vss")]
        tracked = {net for net, places in groups.items() if net not in ("vdd", "vss") and
                   (len(places) > 1 or net in signal_ports or net in below)}
        tracked |= {net for nets in below.values() for net in nets}
        missing = sorted(set(signal_ports) - set(groups))
        if missing:
            raise ParameterError(f"ports {', '.join(missing)} reach no device")
        if {"vdd", "vss"} & tracked:
            raise ParameterError("a rail would need a track")
        spans = {net: (min(groups[net]) - VIA / 2, max(groups[net]) + VIA / 2) for net in tracked}
        for net, side in self.edges().items():
            if net not in spans:
                raise ParameterError(f"edge net {net} has no track")
            left, right = spans[net]
            spans[net] = (rows_left, right) if side == "left" else (left, rows_right)
        levels = assign_levels(spans, {net: below.get(net, set()) & tracked for net in tracked})
        count = max(levels.values()) + 1 if levels else 0

        base = round(n_top + CHANNEL_GAP, 3)
        height = {net: round(base + level * TRACK_PITCH, 3) for net, level in levels.items()}
        channel_top = base + max(count - 1, 0) * TRACK_PITCH + TRACK_HEIGHT
        p_rail_bottom = round(channel_top + CHANNEL_GAP, 3)
        p_rail_top = round(p_rail_bottom + RAIL_HEIGHT, 3)
        p_base = round(p_rail_top + RAIL_GAP, 3)
        pmos = [device.moved(0.0, p_base) for device in pmos]
        for device in nmos + pmos:
            drawing.place(device)

        # Draw the rails over their taps and the well
        n_middle = (n_rail_top + n_rail_bottom) / 2
        p_middle = (p_rail_top + p_rail_bottom) / 2
        ground = box("m1", rows_left, n_rail_bottom, rows_right, n_rail_top, "vss")
        supply = box("m1", rows_left, p_rail_bottom, rows_right, p_rail_top, "vdd")
        drawing.group("Draw the substrate tap", substrate_tap(rows_left + TAP_INSET, rows_right - TAP_INSET,
                                                              n_middle, "vss"))
        drawing.group("Draw the n-well tap", well_tap(rows_left + TAP_INSET, rows_right - TAP_INSET, p_middle, "vdd"))
        drawing.group("Draw the rails", [ground, supply])
        p_top = max(device.y + device.extent[1] for device in pmos)
        drawing.wells.append(box("nwell", rows_left - WELL_MARGIN, p_rail_bottom - WELL_MARGIN,
                                 rows_right + WELL_MARGIN, p_top + WELL_MARGIN))

        # Take the rail terminals down to their rails
        shapes = []
        for device in nmos + pmos:
            rail = RAILS[device.model]
            rail_bottom = n_rail_bottom if device.model == NMOS else p_rail_bottom
            for terminal in ("drain", "source"):
                stripe = device.terminal(terminal)
                if stripe.net == rail:
                    shapes.append(box("m1", stripe.left, rail_bottom, stripe.right, stripe.top, rail))
        drawing.group("Tie the devices to their rails", shapes)

        # Link the facing terminals of series devices
        shapes = []
        for row in (nmos, pmos):
            for first, second in zip(row, row[1:]):
                right, left_stripe = first.stripe("right"), second.stripe("left")
                if right.net == left_stripe.net and right.net in links:
                    shapes.append(box("m1", right.left, max(right.bottom, left_stripe.bottom), left_stripe.right,
                                      min(right.top, left_stripe.top), right.net))
        if shapes:
            drawing.group("Link the series devices", shapes)

        # Run each column from its terminal to its track, or straight across where both rows share it
        shapes = []
        ends = {}
        placed = {device.name: device for device in nmos + pmos}
        for x, stack in sorted(by_x.items()):
            for _, side, net, device, kind in stack:
                device = placed[device.name]
                if kind == "gate":
                    bar = device.gate_bar
                    shapes += [box("m1", bar.left, bar.bottom, x + VIA / 2, bar.bottom + VIA, net),
                               via1(x, bar.bottom + VIA / 2, net)]
                    start = bar.bottom + VIA / 2
                else:
                    start = device.terminal(kind).bottom + VIA / 2
                    shapes.append(via1(x, start, net))
                ends.setdefault((x, net), []).append(start)
        for (x, net), starts in ends.items():
            landing = height[net] + TRACK_HEIGHT / 2 if net in height else None
            points = list(starts) + ([landing] if landing is not None else [])
            if net == "vdd":
                points.append(p_middle)
                shapes.append(via1(x, p_middle, net))
            if len(points) < 2:
                raise ParameterError(f"the column of {net} at x = {x} reaches nothing")
            shapes.append(box("m2", x - VIA / 2, min(points) - VIA / 2, x + VIA / 2, max(points) + VIA / 2, net))
            if landing is not None:
                shapes.append(via1(x, landing, net))
        drawing.group("Bring the terminals to the channel", shapes)

        # Run the tracks
        runs = {}
        for net in sorted(height, key=lambda net: (height[net], net)):
            runs[net] = box("m1", spans[net][0], height[net], spans[net][1], height[net] + TRACK_HEIGHT, net)
        drawing.group("Run the tracks", runs.values())

        index = {port: position + 1 for position, port in enumerate(self.ports)}
        for port in signal_ports:
            drawing.label(port, "metal1", runs[port], index[port])
        drawing.label("vdd", "metal1", supply, index["vdd"], "power")
        drawing.label("vss", "metal1", ground, index["vss"], "ground")
        return drawing
