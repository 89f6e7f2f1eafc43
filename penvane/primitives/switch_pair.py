# Differential switch pair
from dataclasses import dataclass

from penvane.kit import DEFAULT_KIT
from penvane.primitives.base import ParameterError, check_grid
from penvane.primitives.drawn import DrawnPrimitive
from penvane.primitives.geometry import (CONTACT_REGION, STRIPE_INSET, STRIPE_WIDTH, VIA, Device,
                                         Drawing, box, substrate_tap, via1)

DEVICES = ("nfet_01v8_lvt", "nfet_01v8")

# Placement of the row (um)
DEVICE_GAP = 0.6
PAD_GAP = 0.3
RAIL_GAP = 0.5
RAIL_HEIGHT = 0.5
TAP_INSET = 0.2
PAD_CLEARANCE = 0.5
TIE_DROP = 0.15


@dataclass(frozen=True)
class SwitchPair(DrawnPrimitive):
    """Two switches with a common source, each with its own drain and gate, and optional dummies.

    Pads are dummy switches of the same size whose drain and source sit on the common source, one
    set on each gate, so that a small switch gate presents the load of a larger one to its driver.
    """

    name: str
    device: str = "nfet_01v8_lvt"
    width: float = 0.42
    length: float = 0.15
    dummies: int = 1
    pads: int = 0
    kit: str = DEFAULT_KIT

    def validate(self, kit):
        if self.device not in DEVICES:
            raise ParameterError(f"{self.device}: a switch pair is drawn with {' or '.join(DEVICES)} only")
        kit.check_size(self.device, self.width, self.length)
        check_grid(width=self.width, length=self.length)
        if not 0 <= self.dummies <= 2:
            raise ParameterError(f"dummies={self.dummies}: 0 to 2 dummy switches per side")
        if not 0 <= self.pads <= 63:
            raise ParameterError(f"pads={self.pads}: 0 to 63 pad switches on each gate")

    @property
    def ports(self):
        return ("outp", "outn", "gp", "gn", "cs", "vss")

    def title(self):
        return (f"{self.name}: switch pair {self.device} W={self.width:g} L={self.length:g}, "
                f"{self.dummies} dummies per side, {self.pads} pads on each gate")

    @property
    def pitch(self):
        return round(2 * CONTACT_REGION + self.length + DEVICE_GAP, 3)

    def draw(self):
        drawing = Drawing()

        # Place dummies, the two switches with their pads between them, and dummies in a row
        rows = [("dummy_l%d" % index, "vss", "vss", "vss", False) for index in range(self.dummies, 0, -1)]
        rows += [("sp", "outp", "gp", "cs", True)]
        rows += [(f"pad_p{index}", "cs", "gp", "cs", False) for index in range(1, self.pads + 1)]
        rows += [(f"pad_n{index}", "cs", "gn", "cs", False) for index in range(1, self.pads + 1)]
        rows += [("sn", "outn", "gn", "cs", False)]
        rows += [("dummy_r%d" % index, "vss", "vss", "vss", False) for index in range(1, self.dummies + 1)]
        devices = []
        left = 0.0
        for name, drain, gate, source, flip in rows:
            device = drawing.place(Device(name, self.device, self.width, self.length, round(left, 3), 0.0,
                                          drain, gate, source, "vss", flip))
            following = PAD_GAP if name.startswith("pad") or name == "sp" and self.pads else DEVICE_GAP
            left += device.extent[0] + following
            devices.append(device)
        positive = next(device for device in devices if device.name == "sp")
        negative = next(device for device in devices if device.name == "sn")
        padding = [device for device in devices if device.name.startswith("pad")]

        # Draw the substrate tap under the vss rail
        rail_top = -RAIL_GAP
        rail_bottom = rail_top - RAIL_HEIGHT
        middle = (rail_top + rail_bottom) / 2
        first = devices[0].x
        last = devices[-1].x + devices[-1].extent[0]
        drawing.group("Draw the substrate tap", substrate_tap(first + TAP_INSET, last - TAP_INSET,
                                                              middle, "vss"))
        rail = box("m1", first, rail_bottom, last, rail_top, "vss")
        drawing.group("Draw the vss rail", [rail])

        # Tie the dummies off
        for device in devices:
            if device.drain != "vss":
                continue
            left, right = device.stripe("left"), device.stripe("right")
            gate = device.gate_bar
            drawing.group(f"Tie {device.name} off", [
                box("m1", left.left, rail_bottom, left.right, left.top, "vss"),
                box("m1", right.left, rail_bottom, right.right, right.top, "vss"),
                box("m1", left.left, left.top - TIE_DROP, right.right, gate.top, "vss"),
            ])

        # Join the sources
        source = box("m1", positive.terminal("source").left, positive.terminal("source").bottom,
                     negative.terminal("source").right, negative.terminal("source").top, "cs")
        drawing.group("Join the sources", [source])

        # Bring the drains up on metal2
        pad_top = round(positive.gate_bar.top + PAD_CLEARANCE + VIA, 3)
        pads = {}
        for device in (positive, negative):
            stripe = device.terminal("drain")
            centre = (stripe.left + stripe.right) / 2
            pad = box("m2", centre - VIA / 2, pad_top - VIA, centre + VIA / 2, pad_top, device.drain)
            drawing.group(f"Bring {device.drain} up", [
                via1(centre, stripe.top - VIA / 2, device.drain),
                box("m2", centre - VIA / 2, stripe.top - VIA, centre + VIA / 2, pad_top, device.drain),
            ])
            pads[device.drain] = pad

        # Join each switch gate to its pads
        shapes = []
        for gate, switch in (("gp", positive), ("gn", negative)):
            members = [switch] + [device for device in padding if device.gate == gate]
            if len(members) > 1:
                bars = [device.gate_bar for device in members]
                shapes.append(box("m1", min(bar.left for bar in bars), bars[0].bottom,
                                  max(bar.right for bar in bars), bars[0].top, gate))
        if shapes:
            drawing.group("Join the pads to the gates", shapes)

        # Widen the gate contacts to the metal1 area rule
        gates = {}
        for device in (positive, negative):
            bar = device.gate_bar
            gates[device.gate] = box("m1", bar.left, bar.bottom, bar.right, bar.bottom + VIA, device.gate)
        drawing.group("Widen the gate contacts", gates.values())

        self.label_ports(drawing, pads, gates, source, rail)
        return drawing

    def label_ports(self, drawing, pads, gates, source, rail):
        index = {port: position + 1 for position, port in enumerate(self.ports)}
        drawing.label("outp", "metal2", pads["outp"], index["outp"])
        drawing.label("outn", "metal2", pads["outn"], index["outn"])
        drawing.label("gp", "metal1", gates["gp"], index["gp"])
        drawing.label("gn", "metal1", gates["gn"], index["gn"])
        drawing.label("cs", "metal1", source, index["cs"])
        drawing.label("vss", "metal1", rail, index["vss"], "ground")
