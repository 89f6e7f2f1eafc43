# Cascoded current mirror
from dataclasses import dataclass, replace

from penvane.kit import DEFAULT_KIT
from penvane.primitives.base import ParameterError, check_grid
from penvane.primitives.drawn import DrawnPrimitive
from penvane.primitives.geometry import (CONTACT_REGION, METAL_SPACE, PMOS_DIFF_INSET, STRIPE_INSET,
                                         STRIPE_WIDTH, VIA, Device, Drawing, Shape, box, via1, well_tap)
from penvane.primitives.unit_device import UnitDevice

UNIT_DEVICES = ("nfet_01v8_lvt", "nfet_01v8")
CASCODE_DEVICES = ("nfet_03v3_nvt",)
BIAS_DEVICES = ("pfet_01v8",)

# Rows above the units (um)
CASCODE_RISE = 0.58
CASCODE_GAP = 0.6
BIAS_ROW_GAP = 2.6
BIAS_GAP = 0.3
OUTPUT_CLEARANCE = 0.6
RAIL_GAP = 0.5
RAIL_HEIGHT = 0.5
TAP_INSET = 0.3
WELL_MARGIN = 0.4
TIE_DROP = 0.15


@dataclass(frozen=True)
class CascodeMirror(DrawnPrimitive):
    """Low-voltage cascode mirror with native cascodes and a native replica for the cascode gate.

    The reference units take their gate from their cascode drain (iref). A unit-size bias unit
    feeds a PMOS mirror that drives a stack of native devices, whose top node is the cascode gate.
    """

    name: str
    unit_device: str = "nfet_01v8_lvt"
    unit_width: float = 1.5
    unit_length: float = 6.0
    cascode_device: str = "nfet_03v3_nvt"
    cascode_width: float = 0.5
    cascode_length: float = 0.5
    references: int = 4
    ratio: int = 1
    replicas: int = 4
    replica_length: float = 0.9
    bias_device: str = "pfet_01v8"
    bias_width: float = 1.0
    bias_length: float = 2.0
    dummies: int = 1
    kit: str = DEFAULT_KIT

    def validate(self, kit):
        if self.unit_device not in UNIT_DEVICES:
            raise ParameterError(f"{self.unit_device}: units are drawn with {' or '.join(UNIT_DEVICES)} only")
        if self.cascode_device not in CASCODE_DEVICES:
            raise ParameterError(f"{self.cascode_device}: the cascode must be the native "
                                 f"{CASCODE_DEVICES[0]}, whose gate can sit near 0.45 V")
        if self.bias_device not in BIAS_DEVICES:
            raise ParameterError(f"{self.bias_device}: the bias mirror is drawn with {BIAS_DEVICES[0]} only")
        kit.check_size(self.unit_device, self.unit_width, self.unit_length)
        kit.check_size(self.cascode_device, self.cascode_width, self.cascode_length)
        kit.check_size(self.cascode_device, self.cascode_width, self.replica_length)
        kit.check_size(self.bias_device, self.bias_width, self.bias_length)
        check_grid(unit_width=self.unit_width, unit_length=self.unit_length,
                   cascode_width=self.cascode_width, cascode_length=self.cascode_length,
                   replica_length=self.replica_length, bias_width=self.bias_width,
                   bias_length=self.bias_length)
        if self.references not in (2, 4, 6, 8):
            raise ParameterError(f"references={self.references}: 2, 4, 6 or 8 reference units, "
                                 "half on each side of the output")
        if not 1 <= self.ratio <= 32:
            raise ParameterError(f"ratio={self.ratio}: the output holds 1 to 32 units")
        if not 1 <= self.replicas <= 6:
            raise ParameterError(f"replicas={self.replicas}: the replica stack holds 1 to 6 devices")
        if not 0 <= self.dummies <= 4:
            raise ParameterError(f"dummies={self.dummies}: 0 to 4 dummies per side")

    @property
    def ports(self):
        return ("iref", "out", "vcas", "vdda", "vss")

    def title(self):
        return (f"{self.name}: {self.references} reference units and {self.ratio} output units "
                f"{self.unit_device} W={self.unit_width:g} L={self.unit_length:g}, "
                f"cascodes {self.cascode_device} W={self.cascode_width:g} L={self.cascode_length:g}")

    def unit_nets(self):
        """Drain nets of the unit row from left to right, without the dummies."""
        half = self.references // 2
        nets = [f"dr{index}" for index in range(1, half + 1)]
        nets += ["du"] if self.ratio == 1 else [f"du{index}" for index in range(1, self.ratio + 1)]
        nets += [f"dr{index}" for index in range(half + 1, self.references + 1)]
        return nets + ["pbias"]

    @staticmethod
    def drain_net(slot):
        """Net of a unit drain: every output unit shares du, so its cascodes work in parallel."""
        return "du" if slot.startswith("du") else slot

    def draw(self):
        drawing = Drawing()
        nets = self.unit_nets()

        # Place the unit row
        row = UnitDevice(name=f"{self.name}_units", device=self.unit_device, width=self.unit_width,
                         length=self.unit_length, count=len(nets), dummies=self.dummies, kit=self.kit)
        renamed = {f"d{index}": self.drain_net(net) for index, net in enumerate(nets, start=1)}
        renamed["g"] = "iref"
        units = row.drawing()
        names = {f"u{index}": self.unit_name(net) for index, net in enumerate(nets, start=1)}
        units.groups = [(f"Wire {names[title[5:]]}" if title[5:] in names else title, shapes)
                        for title, shapes in units.groups]
        drawing.merge(units, nets=renamed)
        drawing.devices = [replace(device, name=names.get(device.name, device.name))
                           for device in drawing.devices]
        by_name = {device.name: device for device in drawing.devices}
        placed = {net: by_name[self.unit_name(net)] for net in nets}
        row_bottom = min(shape.bottom for _, shapes in units.groups for shape in shapes)
        rail = next(shape for title, shapes in units.groups if title == "Draw the vss rail"
                    for shape in shapes)
        gate_join = next(shape for title, shapes in units.groups if title == "Join the unit gates"
                         for shape in shapes).renamed(renamed)
        drain_top = max(shape.top for _, shapes in units.groups for shape in shapes if shape.layer == "m2")
        cascode_row = round(drain_top + CASCODE_RISE, 3)

        # Place a cascode over every unit but the bias unit
        cascodes = []
        for net in nets[:-1]:
            unit = placed[net]
            stripe = unit.terminal("drain")
            left = round(stripe.left - STRIPE_INSET, 3)
            reference = net.startswith("dr")
            drain = "iref" if reference else "out"
            name = f"c{net[1:]}" if reference else f"cu{net[2:]}"
            cascodes.append(drawing.place(Device(name, self.cascode_device, self.cascode_width,
                                                 self.cascode_length, left, cascode_row, drain, "vcas",
                                                 self.drain_net(net), "vss")))

        # Place the replica stack to the right of the cascodes, with its ground drop clear of the bias drop
        pitch = round(2 * CONTACT_REGION + self.replica_length + CASCODE_GAP, 3)
        start = round(cascodes[-1].x + cascodes[-1].extent[0] + CASCODE_GAP, 3)
        bias_drain = placed["pbias"].terminal("drain")
        bias_x = (bias_drain.left + bias_drain.right) / 2
        ground_x = start + (self.replicas - 1) * pitch + CONTACT_REGION + self.replica_length + STRIPE_INSET \
            + STRIPE_WIDTH / 2
        if abs(ground_x - bias_x) < VIA + METAL_SPACE:
            start = round(start + bias_x + VIA + METAL_SPACE - ground_x, 3)
        stack = []
        for index in range(1, self.replicas + 1):
            drain = "vcas" if index == 1 else f"s{index - 1}"
            source = "vss" if index == self.replicas else f"s{index}"
            stack.append(drawing.place(Device(f"n{index}", self.cascode_device, self.cascode_width,
                                              self.replica_length, round(start + (index - 1) * pitch, 3),
                                              cascode_row, drain, "vcas", source, "vss", flip=True)))

        # Join the unit drains to the cascode sources
        for cascode in cascodes:
            stripe = cascode.terminal("source")
            centre = (stripe.left + stripe.right) / 2
            drawing.group(f"Join {cascode.source} to its cascode", [
                box("m2", centre - VIA / 2, drain_top - VIA, centre + VIA / 2, stripe.top, cascode.source),
                via1(centre, stripe.top - VIA / 2, cascode.source),
            ])

        # Join the output unit drains, so that their cascodes share one source
        outputs = [placed[net].terminal("drain") for net in nets if net.startswith("du")]
        if len(outputs) > 1:
            drawing.group("Join the output drains", [
                box("m2", (outputs[0].left + outputs[0].right) / 2 - VIA / 2, drain_top - VIA,
                    (outputs[-1].left + outputs[-1].right) / 2 + VIA / 2, drain_top, "du")])

        # Take the reference gates from the reference cascode drains
        for cascode in cascodes:
            if cascode.drain != "iref":
                continue
            stripe = cascode.terminal("drain")
            centre = (stripe.left + stripe.right) / 2
            landing = gate_join.bottom + VIA / 2
            drawing.group(f"Tie {cascode.name} to the reference gates", [
                via1(centre, stripe.bottom + VIA / 2, "iref"),
                box("m2", centre - VIA / 2, landing - VIA / 2, centre + VIA / 2, stripe.bottom + VIA, "iref"),
                via1(centre, landing, "iref"),
            ])

        # Join the cascode gates and the replica stack
        bar = cascodes[0].gate_bar
        gates = box("m1", cascodes[0].gate_bar.left, bar.bottom, stack[-1].gate_bar.right, bar.top, "vcas")
        top = stack[0]
        diode = box("m1", top.stripe("left").left, top.stripe("left").top - TIE_DROP,
                    min(top.gate_bar.left + VIA, top.stripe("right").left - METAL_SPACE), top.gate_bar.top, "vcas")
        links = [box("m1", upper.stripe("right").left, upper.stripe("right").bottom,
                     lower.stripe("left").right, lower.stripe("left").bottom + VIA, upper.source)
                 for upper, lower in zip(stack, stack[1:])]
        drawing.group("Join the cascode gates", [gates])
        drawing.group("Wire the replica stack", [diode] + links)

        # Ground the replica stack on the vss rail
        bottom = stack[-1].stripe("right")
        centre = (bottom.left + bottom.right) / 2
        ground = (rail.bottom + rail.top) / 2
        extension = [box("m1", rail.right - VIA, rail.bottom, centre + VIA / 2, rail.top, "vss")] \
            if centre + VIA / 2 > rail.right else []
        drawing.group("Ground the replica stack", extension + [
            via1(centre, bottom.bottom + VIA / 2, "vss"),
            box("m2", centre - VIA / 2, ground - VIA / 2, centre + VIA / 2, bottom.bottom + VIA, "vss"),
            via1(centre, ground, "vss"),
        ])

        # Place the bias mirror over the bias unit
        bias_unit = placed["pbias"].terminal("drain")
        bias_centre = (bias_unit.left + bias_unit.right) / 2
        bias_row = round(bar.top + BIAS_ROW_GAP, 3)
        left = round(bias_centre - PMOS_DIFF_INSET - STRIPE_INSET - STRIPE_WIDTH / 2, 3)
        diode_pmos = drawing.place(Device("p1", self.bias_device, self.bias_width, self.bias_length,
                                          left, bias_row, "pbias", "pbias", "vdda", "vdda", flip=True))
        output_pmos = drawing.place(Device("p2", self.bias_device, self.bias_width, self.bias_length,
                                           round(left + diode_pmos.extent[0] + BIAS_GAP, 3), bias_row,
                                           "vcas", "pbias", "vdda", "vdda"))

        # Draw the n-well tap and the vdda rail under the bias mirror
        rail_top = round(bias_row - RAIL_GAP, 3)
        rail_bottom = round(rail_top - RAIL_HEIGHT, 3)
        well_left = diode_pmos.x
        well_right = round(output_pmos.x + output_pmos.extent[0], 3)
        supply = box("m1", well_left, rail_bottom, well_right, rail_top, "vdda")
        drawing.group("Draw the n-well tap", well_tap(well_left + TAP_INSET, well_right - TAP_INSET,
                                                      (rail_top + rail_bottom) / 2, "vdda"))
        drawing.group("Draw the vdda rail", [supply])
        drawing.wells.append(box("nwell", well_left - WELL_MARGIN, rail_bottom - WELL_MARGIN,
                                 well_right + WELL_MARGIN, bias_row + diode_pmos.extent[1]))

        # Wire the bias mirror
        diode_drain = diode_pmos.terminal("drain")
        drawing.group("Wire the bias mirror", [
            box("m1", diode_pmos.terminal("source").left, rail_bottom, diode_pmos.terminal("source").right,
                diode_pmos.terminal("source").top, "vdda"),
            box("m1", output_pmos.terminal("source").left, rail_bottom,
                output_pmos.terminal("source").right, output_pmos.terminal("source").top, "vdda"),
            box("m1", diode_drain.left, diode_drain.top - TIE_DROP,
                min(diode_pmos.gate_bar.left + VIA, diode_pmos.terminal("source").left - METAL_SPACE),
                diode_pmos.gate_bar.top, "pbias"),
            box("m1", diode_pmos.gate_bar.left, diode_pmos.gate_bar.bottom, output_pmos.gate_bar.right,
                diode_pmos.gate_bar.top, "pbias"),
        ])
        drawing.group("Bring the bias current up", [
            box("m2", bias_centre - VIA / 2, drain_top - VIA, bias_centre + VIA / 2,
                diode_drain.bottom + VIA, "pbias"),
            via1(bias_centre, diode_drain.bottom + VIA / 2, "pbias"),
        ])
        output_drain = output_pmos.terminal("drain")
        drop = (output_drain.left + output_drain.right) / 2
        landing = (gates.bottom + gates.top) / 2
        drawing.group("Feed the replica stack", [
            via1(drop, output_drain.bottom + VIA / 2, "vcas"),
            box("m2", drop - VIA / 2, landing - VIA / 2, drop + VIA / 2, output_drain.bottom + VIA, "vcas"),
            via1(drop, landing, "vcas"),
            box("m1", min(gates.right - VIA, drop - VIA / 2), gates.bottom, max(gates.right, drop + VIA / 2),
                gates.top, "vcas"),
        ])

        # Bring the output cascode drains up and join them
        outputs = [cascode for cascode in cascodes if cascode.drain == "out"]
        output_top = round(gates.top + OUTPUT_CLEARANCE + VIA, 3)
        shapes = []
        for cascode in outputs:
            stripe = cascode.terminal("drain")
            centre = (stripe.left + stripe.right) / 2
            shapes += [via1(centre, stripe.top - VIA / 2, "out"),
                       box("m2", centre - VIA / 2, stripe.top - VIA, centre + VIA / 2, output_top, "out")]
        first = outputs[0].terminal("drain")
        last = outputs[-1].terminal("drain")
        pad = box("m2", (first.left + first.right) / 2 - VIA / 2, output_top - VIA,
                  (last.left + last.right) / 2 + VIA / 2, output_top, "out")
        shapes.append(pad)
        drawing.group("Bring the output up", shapes)

        index = {port: position + 1 for position, port in enumerate(self.ports)}
        drawing.label("iref", "metal1", gate_join, index["iref"])
        drawing.label("out", "metal2", pad, index["out"])
        drawing.label("vcas", "metal1", gates, index["vcas"])
        drawing.label("vdda", "metal1", supply, index["vdda"], "power")
        drawing.label("vss", "metal1", rail, index["vss"], "ground")
        return drawing

    def unit_name(self, net):
        if net == "pbias":
            return "ubias"
        if net.startswith("dr"):
            return f"r{net[2:]}"
        return f"u{net[2:]}" if net != "du" else "u"
