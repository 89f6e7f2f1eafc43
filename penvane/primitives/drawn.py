# Primitives drawn from placed devices
from functools import cached_property

from penvane.primitives.base import ParameterError, Primitive


class DrawnPrimitive(Primitive):
    """A primitive whose netlist and layout both come from one drawing."""

    template = "drawn"

    def __post_init__(self):
        super().__post_init__()

        # Refuse a parameter set that cannot be drawn before anything is written
        self.drawing

    def draw(self):
        raise NotImplementedError

    @cached_property
    def drawing(self):
        drawing = self.draw()
        names = [device.name for device in drawing.devices]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ParameterError(f"device names used twice: {', '.join(repeated)}")
        drawing.check_devices()
        drawing.check_nets()
        drawing.check_islands()
        return drawing

    def transistors(self):
        return [device.transistor() for device in self.drawing.devices]

    def context(self):
        values = super().context()
        values.update(title=self.title(), devices=self.drawing.devices, groups=self.drawing.groups,
                      labels=self.drawing.labels, wells=self.drawing.wells)
        return values

    def title(self):
        return self.name
