# Unit device with dummies
from dataclasses import dataclass

from penvane.kit import DEFAULT_KIT
from penvane.primitives.base import ParameterError, Primitive, Transistor

# Offsets of Magic's MOS generator for one finger with the gate contact on top (um)
GENERATOR_EDGE = 0.29
STRIPE_INSET = 0.03
STRIPE_WIDTH = 0.23
STRIPE_BOTTOM = 0.13
GATE_BAR_BOTTOM = 0.29
GATE_BAR_HEIGHT = 0.23

DEVICES = ("nfet_01v8_lvt", "nfet_01v8")

DEVICE_GAP = 0.6
RAIL_HEIGHT = 0.5
RAIL_GAP = 0.5
PAD = 0.32
DRAIN_TRACK = 0.32
DRAIN_CLEARANCE = 0.6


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
        if self.fingers != 1:
            raise ParameterError(f"fingers={self.fingers}: units are drawn with one finger only")
        if not 1 <= self.count <= 64:
            raise ParameterError(f"count={self.count}: a row holds 1 to 64 units")
        if not 0 <= self.dummies <= 4:
            raise ParameterError(f"dummies={self.dummies}: 0 to 4 dummies per side")

    @property
    def ports(self):
        return tuple(f"d{index}" for index in range(1, self.count + 1)) + ("g", "vss")

    def transistors(self):
        units = [Transistor(f"u{index}", self.device, f"d{index}", "g", "vss", "vss",
                            self.width, self.length)
                 for index in range(1, self.count + 1)]
        left = [Transistor(f"dummy_l{index}", self.device, "vss", "vss", "vss", "vss",
                           self.width, self.length)
                for index in range(1, self.dummies + 1)]
        right = [Transistor(f"dummy_r{index}", self.device, "vss", "vss", "vss", "vss",
                            self.width, self.length)
                 for index in range(1, self.dummies + 1)]
        return left + units + right

    def placement(self):
        """Devices from left to right with the x of each one's left edge (um)."""
        pitch = self.device_width + DEVICE_GAP
        row = self.transistors()
        left = row[:self.dummies]
        right = row[self.dummies + self.count:]
        ordered = left + row[self.dummies:self.dummies + self.count] + right
        return [(device, round(index * pitch, 3)) for index, device in enumerate(ordered)]

    @property
    def device_width(self):
        return round(self.length + 2 * GENERATOR_EDGE, 3)

    def geometry(self):
        width = self.width
        return {
            "stripe_inset": STRIPE_INSET,
            "stripe_width": STRIPE_WIDTH,
            "stripe_bottom": STRIPE_BOTTOM,
            "stripe_top": round(STRIPE_BOTTOM + width, 3),
            "gate_bottom": round(GATE_BAR_BOTTOM + width, 3),
            "gate_top": round(GATE_BAR_BOTTOM + GATE_BAR_HEIGHT + width, 3),
            "rail_top": -RAIL_GAP,
            "rail_bottom": -RAIL_GAP - RAIL_HEIGHT,
            "pad": PAD,
            "drain_track": DRAIN_TRACK,
            "top": round(GATE_BAR_BOTTOM + GATE_BAR_HEIGHT + width + DRAIN_CLEARANCE, 3),
            "device_width": self.device_width,
        }

    def context(self):
        values = super().context()
        values.update(placement=self.placement(), geometry=self.geometry())
        return values
