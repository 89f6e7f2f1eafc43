# Swing-reduced driver
from dataclasses import dataclass

from penvane.kit import DEFAULT_KIT
from penvane.primitives.base import ParameterError, check_grid
from penvane.primitives.drawn import DrawnPrimitive
from penvane.primitives.geometry import (METAL_SPACE, VIA, Device, Drawing, box, substrate_tap, via1,
                                         well_tap)

# Sizes of the pull-down switch and the minimum width of the kit's devices (um)
SWITCH_WIDTH = 0.42
SWITCH_LENGTH = 0.15
MIN_WIDTH = 0.42

# Rows and tracks (um)
DEVICE_GAP = 0.6
NATIVE_GAP = 1.0
RAIL_GAP = 0.5
RAIL_HEIGHT = 0.5
TRACK_HEIGHT = 0.3
IN_TRACK = 1.25
OUT_TRACK = 1.95
SUPPLY_RAIL = 3.0
PMOS_ROW = 4.0
PMOS_LEFT = 2.0
PMOS_GAP = 0.6
TAP_INSET = 0.2
WELL_MARGIN = 0.4
TIE_DROP = 0.15


@dataclass(frozen=True)
class SwingReducedDriver(DrawnPrimitive):
    """Inverting driver whose high level is the supply and whose low level a native stack holds.

    M2 pulls the output to the supply, Ms and the long Mb pull it down with the static current,
    M5 pulls hard from the complementary input until the output nears its threshold, and a stack
    of native devices with their gates at the supply holds the low level. Each weight has a driver
    of its own: M2 and M5 are drawn at the sizes given here, which the driver sizing procedure
    chooses so that every weight's switch current turns over at the same moment as the 32 LSB one.
    """

    name: str
    weight: int = 32
    pull_up_width: float = 3.0
    pull_up_length: float = 0.15
    limiter_length: float = 16.0
    accelerator_width: float = 1.0
    accelerator_length: float = 0.25
    holders: int = 3
    holder_length: float = 0.9
    kit: str = DEFAULT_KIT

    def validate(self, kit):
        if not 1 <= self.weight <= 64:
            raise ParameterError(f"weight={self.weight}: the driver serves a switch of 1 to 64 LSB")
        if not 1 <= self.holders <= 4:
            raise ParameterError(f"holders={self.holders}: the native stack holds 1 to 4 devices")
        check_grid(pull_up_width=self.pull_up_width, pull_up_length=self.pull_up_length,
                   limiter_length=self.limiter_length, accelerator_width=self.accelerator_width,
                   accelerator_length=self.accelerator_length, holder_length=self.holder_length)
        kit.check_size("pfet_01v8", self.pull_up_width, self.pull_up_length)
        kit.check_size("pfet_01v8_hvt", self.accelerator_width, self.accelerator_length)
        kit.check_size("nfet_01v8_lvt", SWITCH_WIDTH, self.limiter_length)
        kit.check_size("nfet_03v3_nvt", MIN_WIDTH, self.holder_length)

    @property
    def ports(self):
        return ("in", "inb", "out", "vdd", "vss")

    def title(self):
        return (f"{self.name}: swing-reduced driver for a {self.weight} LSB switch, pull-up "
                f"{self.pull_up_width:g}/{self.pull_up_length:g}, accelerator "
                f"{self.accelerator_width:g}/{self.accelerator_length:g}, {self.holders} native holders")

    def draw(self):
        drawing = Drawing()

        # Place the n-channel row: Ms, Mb, the native holders and the gate load
        pitch = lambda device: device.extent[0] + DEVICE_GAP
        switch = drawing.place(Device("ms", "nfet_01v8_lvt", SWITCH_WIDTH, SWITCH_LENGTH, 0.0, 0.0, "out",
                                      "in", "x", "vss", flip=True))
        limiter = drawing.place(Device("mb", "nfet_01v8_lvt", SWITCH_WIDTH, self.limiter_length,
                                       round(pitch(switch), 3), 0.0, "x", "vdd", "vss", "vss", flip=True))
        holders = []
        left = round(limiter.x + limiter.extent[0] + NATIVE_GAP, 3)
        for index in range(1, self.holders + 1):
            drain = "vdd" if index == 1 else f"h{index - 1}"
            source = "out" if index == self.holders else f"h{index}"
            holder = drawing.place(Device(f"m3_{index}", "nfet_03v3_nvt", MIN_WIDTH, self.holder_length, left,
                                          0.0, drain, "vdd", source, "vss", flip=True))
            holders.append(holder)
            left = round(left + pitch(holder), 3)
        # Place the pull-up and the accelerator in their well
        pull_up = drawing.place(Device("m2", "pfet_01v8", self.pull_up_width, self.pull_up_length, PMOS_LEFT,
                                       PMOS_ROW, "out", "in", "vdd", "vdd", flip=True))
        accelerator = drawing.place(Device("m5", "pfet_01v8_hvt", self.accelerator_width,
                                           self.accelerator_length,
                                           round(pull_up.x + pull_up.extent[0] + PMOS_GAP, 3), PMOS_ROW,
                                           "vss", "inb", "out", "vdd"))
        devices = [switch, limiter] + holders
        first = devices[0].x
        last = max(device.x + device.extent[0] for device in devices + [pull_up, accelerator])

        # Draw the substrate tap under the vss rail
        rail_top = -RAIL_GAP
        rail_bottom = rail_top - RAIL_HEIGHT
        middle = (rail_top + rail_bottom) / 2
        drawing.group("Draw the substrate tap", substrate_tap(first + TAP_INSET, last - TAP_INSET, middle, "vss"))
        ground = box("m1", first, rail_bottom, last, rail_top, "vss")
        drawing.group("Draw the vss rail", [ground])

        # Draw the n-well tap and the vdd rail under the p-channel row
        supply_bottom, supply_top = SUPPLY_RAIL, SUPPLY_RAIL + RAIL_HEIGHT
        well_left = pull_up.x
        well_right = accelerator.x + accelerator.extent[0]
        drawing.group("Draw the n-well tap", well_tap(well_left + TAP_INSET, well_right - TAP_INSET,
                                                      (supply_bottom + supply_top) / 2, "vdd"))
        supply = box("m1", well_left, supply_bottom, well_right, supply_top, "vdd")
        drawing.group("Draw the vdd rail", [supply])
        drawing.wells.append(box("nwell", well_left - WELL_MARGIN, supply_bottom - WELL_MARGIN,
                                 well_right + WELL_MARGIN, PMOS_ROW + max(pull_up.extent[1],
                                                                          accelerator.extent[1])))

        # Ground Mb
        shapes = [box("m1", limiter.terminal("source").left, rail_bottom, limiter.terminal("source").right,
                      limiter.terminal("source").top, "vss")]
        drawing.group("Ground the limiter", shapes)

        # Join Ms to Mb
        node = switch.terminal("source")
        drain = limiter.terminal("drain")
        drawing.group("Join the switch to the limiter", [
            box("m1", node.left, node.bottom, drain.right, node.bottom + VIA, "x")])

        # Chain the native holders from vdd to the output, gates on one vdd bar
        shapes = [box("m1", limiter.gate_bar.left, limiter.gate_bar.bottom, holders[-1].gate_bar.right,
                      limiter.gate_bar.top, "vdd")]
        top = holders[0]
        shapes.append(box("m1", top.stripe("left").left, top.stripe("left").top - TIE_DROP,
                          min(top.gate_bar.left + VIA, top.stripe("right").left - METAL_SPACE),
                          top.gate_bar.top, "vdd"))
        for upper, lower in zip(holders, holders[1:]):
            shapes.append(box("m1", upper.stripe("right").left, upper.stripe("right").bottom,
                              lower.stripe("left").right, upper.stripe("right").bottom + VIA, upper.source))
        drawing.group("Chain the native holders", shapes)

        # Run the input and output tracks between the rows
        out_terminals = [switch.terminal("drain"), holders[-1].terminal("source"),
                         pull_up.terminal("drain"), accelerator.terminal("source")]
        centres = [(stripe.left + stripe.right) / 2 for stripe in out_terminals]
        gate_in = switch.gate_bar
        up_gate = pull_up.gate_bar
        in_centre = round(pull_up.x + pull_up.extent[0] + PMOS_GAP / 2, 3)
        out_left = min(centres) - VIA / 2
        out_right = max(centres) + VIA / 2
        out_track = box("m1", out_left, OUT_TRACK, out_right, OUT_TRACK + TRACK_HEIGHT, "out")
        in_track = box("m1", gate_in.left, IN_TRACK, max(gate_in.right, in_centre + VIA / 2),
                       IN_TRACK + TRACK_HEIGHT, "in")
        drawing.group("Run the tracks", [out_track, in_track])

        # Take the output terminals to the output track from the bottom of their stripes
        shapes = []
        landing = OUT_TRACK + TRACK_HEIGHT / 2
        for stripe, centre in zip(out_terminals, centres):
            lower = stripe.bottom + VIA / 2
            shapes += [via1(centre, lower, "out"), via1(centre, landing, "out"),
                       box("m2", centre - VIA / 2, min(lower, landing) - VIA / 2, centre + VIA / 2,
                           max(lower, landing) + VIA / 2, "out")]
        drawing.group("Gather the output", shapes)

        # Take both gates of the input to the input track, the pull-up's past its source
        in_landing = IN_TRACK + TRACK_HEIGHT / 2
        pad_middle = up_gate.bottom + VIA / 2
        drawing.group("Gather the input", [
            box("m1", gate_in.left, gate_in.bottom, gate_in.right, IN_TRACK + TRACK_HEIGHT, "in"),
            box("m1", up_gate.left, up_gate.bottom, in_centre + VIA / 2, up_gate.bottom + VIA, "in"),
            via1(in_centre, pad_middle, "in"),
            box("m2", in_centre - VIA / 2, in_landing - VIA / 2, in_centre + VIA / 2, pad_middle + VIA / 2, "in"),
            via1(in_centre, in_landing, "in"),
        ])

        # Strap the holder gates to the vdd rail and feed the pull-up source
        strap_x = (holders[0].gate_bar.left + holders[0].gate_bar.right) / 2
        bar = limiter.gate_bar
        source = pull_up.terminal("source")
        drawing.group("Strap vdd", [
            via1(strap_x, bar.bottom + VIA / 2, "vdd"),
            box("m2", strap_x - VIA / 2, bar.bottom, strap_x + VIA / 2, supply_top, "vdd"),
            via1(strap_x, supply_top - VIA / 2, "vdd"),
            box("m1", source.left, supply_bottom, source.right, source.top, "vdd"),
            box("m1", min(supply.left, strap_x - VIA / 2), supply_bottom, max(supply.right, strap_x + VIA / 2),
                supply_top, "vdd"),
        ])

        # Ground the accelerator's drain on the vss rail
        drain = accelerator.terminal("drain")
        centre = (drain.left + drain.right) / 2
        drawing.group("Ground the accelerator", [
            via1(centre, drain.bottom + VIA / 2, "vss"),
            box("m2", centre - VIA / 2, middle - VIA / 2, centre + VIA / 2, drain.bottom + VIA, "vss"),
            via1(centre, middle, "vss"),
        ])

        # Widen the accelerator's gate for its label
        inverse = accelerator.gate_bar
        inverse_pad = box("m1", inverse.left, inverse.bottom, inverse.right, inverse.bottom + VIA, "inb")
        drawing.group("Widen the complementary input", [inverse_pad])

        index = {port: position + 1 for position, port in enumerate(self.ports)}
        drawing.label("in", "metal1", in_track, index["in"])
        drawing.label("inb", "metal1", inverse_pad, index["inb"])
        drawing.label("out", "metal1", out_track, index["out"])
        drawing.label("vdd", "metal1", supply, index["vdd"], "power")
        drawing.label("vss", "metal1", ground, index["vss"], "ground")
        return drawing
