# Dynamic D latch
from dataclasses import dataclass

from penvane.kit import DEFAULT_KIT
from penvane.primitives.base import ParameterError, check_grid
from penvane.primitives.logic_row import LENGTH, NMOS, PMOS, LogicRow


@dataclass(frozen=True)
class Latch(LogicRow):
    """Dynamic D latch, transparent while clk is high, with matched outputs.

    Each output comes from one transmission gate and one inverter: d reaches qb through s1, and
    the input inverter's db reaches q through s2, so q and qb switch together at the rising edge.
    """

    name: str
    inverter_n: float = 0.42
    inverter_p: float = 1.16
    clock_n: float = 0.42
    clock_p: float = 1.16
    gate_n: float = 0.42
    gate_p: float = 0.42
    gate_length: float = 0.3
    output_n: float = 0.84
    output_p: float = 2.32
    kit: str = DEFAULT_KIT

    def validate(self, kit):
        check_grid(inverter_n=self.inverter_n, inverter_p=self.inverter_p, clock_n=self.clock_n, clock_p=self.clock_p,
                   gate_n=self.gate_n, gate_p=self.gate_p,
                   gate_length=self.gate_length, output_n=self.output_n, output_p=self.output_p)
        for model, width, length in self.sizes():
            kit.check_size(model, width, length)
        if self.gate_length < 0.3:
            raise ParameterError(f"gate_length={self.gate_length}: the transmission gates need 0.3 um or more, "
                                 "so that both of their stripes can leave on metal2")

    def sizes(self):
        return [(NMOS, self.inverter_n, LENGTH), (PMOS, self.inverter_p, LENGTH), (NMOS, self.clock_n, LENGTH),
                (PMOS, self.clock_p, LENGTH), (NMOS, self.gate_n, self.gate_length),
                (PMOS, self.gate_p, self.gate_length), (NMOS, self.output_n, LENGTH), (PMOS, self.output_p, LENGTH)]

    @property
    def ports(self):
        return ("d", "clk", "q", "qb", "vdd", "vss")

    def title(self):
        return (f"{self.name}: dynamic D latch, inverters {self.inverter_n:g}/{self.inverter_p:g}, clock inverter "
                f"{self.clock_n:g}/{self.clock_p:g}, transmission "
                f"gates {self.gate_n:g}/{self.gate_p:g} L={self.gate_length:g}, outputs "
                f"{self.output_n:g}/{self.output_p:g}")

    def devices(self):
        """Name, model, width, length, drain, gate, source and flip, n-channel devices first."""
        rail = {NMOS: "vss", PMOS: "vdd"}
        rows = []
        for model, inverter, clock_width, gate, output in ((NMOS, self.inverter_n, self.clock_n, self.gate_n, self.output_n),
                                                     (PMOS, self.inverter_p, self.clock_p, self.gate_p, self.output_p)):
            kind = "n" if model == NMOS else "p"
            clock, clock_bar = ("clk", "clkb") if kind == "n" else ("clkb", "clk")
            rows += [
                (f"id{kind}", model, inverter, LENGTH, "db", "d", rail[model], True),
                (f"ic{kind}", model, clock_width, LENGTH, "clkb", "clk", rail[model], True),
                (f"t1{kind}", model, gate, self.gate_length, "s1", clock, "d", False),
                (f"t2{kind}", model, gate, self.gate_length, "s2", clock, "db", False),
                (f"o1{kind}", model, output, LENGTH, "qb", "s1", rail[model], True),
                (f"o2{kind}", model, output, LENGTH, "q", "s2", rail[model], True),
            ]
        return rows

    def edges(self):
        return {"qb": "left", "q": "right"}
