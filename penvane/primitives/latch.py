# Dynamic D latch
from dataclasses import dataclass

from penvane.kit import DEFAULT_KIT
from penvane.primitives.base import ParameterError, check_grid
from penvane.primitives.logic_row import LENGTH, NMOS, PMOS, LogicRow


@dataclass(frozen=True)
class Latch(LogicRow):
    """Dynamic D latch, transparent while clk is high, with matched outputs.

    The data is buffered twice, so that d reaches qb through dd, s1 and o1 while its complement db
    reaches q through s2 and o2, each path from an inverter of the same size. Cross-coupled p-channel
    keepers pull the rising storage node up as soon as the other one falls, and a cross-coupled
    inverter pair between q and qb pulls the two outputs through their midpoints together.
    """

    name: str
    inverter_n: float = 0.64
    inverter_p: float = 1.74
    clock_n: float = 0.42
    clock_p: float = 1.16
    gate_n: float = 0.42
    gate_p: float = 0.96
    gate_length: float = 0.3
    keeper_p: float = 1.0
    keeper_length: float = 0.15
    output_n: float = 0.84
    output_p: float = 2.32
    pair_n: float = 0.42
    pair_p: float = 1.3
    pair_length: float = 0.47
    kit: str = DEFAULT_KIT

    def validate(self, kit):
        check_grid(inverter_n=self.inverter_n, inverter_p=self.inverter_p, clock_n=self.clock_n, clock_p=self.clock_p,
                   gate_n=self.gate_n, gate_p=self.gate_p, gate_length=self.gate_length, keeper_p=self.keeper_p,
                   keeper_length=self.keeper_length, output_n=self.output_n, output_p=self.output_p,
                   pair_n=self.pair_n, pair_p=self.pair_p, pair_length=self.pair_length)
        if (self.pair_n == 0) != (self.pair_p == 0):
            raise ParameterError("the output pair needs both of its devices, or neither")
        for model, width, length in self.sizes():
            kit.check_size(model, width, length)
        if self.gate_length < 0.3:
            raise ParameterError(f"gate_length={self.gate_length}: the transmission gates need 0.3 um or more, "
                                 "so that both of their stripes can leave on metal2")

    def sizes(self):
        sizes = [(NMOS, self.inverter_n, LENGTH), (PMOS, self.inverter_p, LENGTH), (NMOS, self.clock_n, LENGTH),
                 (PMOS, self.clock_p, LENGTH), (NMOS, self.gate_n, self.gate_length),
                 (PMOS, self.gate_p, self.gate_length), (NMOS, self.output_n, LENGTH), (PMOS, self.output_p, LENGTH)]
        if self.keeper_p:
            sizes.append((PMOS, self.keeper_p, self.keeper_length))
        if self.pair_n:
            sizes += [(NMOS, self.pair_n, self.pair_length), (PMOS, self.pair_p, self.pair_length)]
        return sizes

    @property
    def ports(self):
        return ("d", "clk", "q", "qb", "vdd", "vss")

    def title(self):
        keepers = f"keepers {self.keeper_p:g}/{self.keeper_length:g}" if self.keeper_p else "no keepers"
        pair = (f"output pair {self.pair_n:g}/{self.pair_p:g} L={self.pair_length:g}" if self.pair_n
                else "no output pair")
        return (f"{self.name}: dynamic D latch, inverters {self.inverter_n:g}/{self.inverter_p:g}, clock inverter "
                f"{self.clock_n:g}/{self.clock_p:g}, transmission "
                f"gates {self.gate_n:g}/{self.gate_p:g} L={self.gate_length:g}, {keepers}, outputs "
                f"{self.output_n:g}/{self.output_p:g}, {pair}")

    def positions(self):
        """Device names from left to right, the qb side on the left and the q side on the right."""
        names = ["ib", "t1", "o1", "c2", "k2", "k1", "c1", "o2", "t2", "id", "ic"]
        if not self.pair_n:
            names = [name for name in names if name not in ("c1", "c2")]
        if not self.keeper_p:
            names = [name for name in names if name not in ("k1", "k2")]
        return names

    def devices(self):
        """Name, model, width, length, drain, gate, source and flip, n-channel devices first."""
        rows = []
        for model in (NMOS, PMOS):
            kind = "n" if model == NMOS else "p"
            rail = "vss" if model == NMOS else "vdd"
            width = {name: getattr(self, f"{name}_{kind}") for name in ("inverter", "clock", "gate", "output", "pair")}
            clock = "clk" if model == NMOS else "clkb"
            parts = {
                "id": (width["inverter"], LENGTH, "db", "d", rail, True),
                "ib": (width["inverter"], LENGTH, "dd", "db", rail, True),
                "ic": (width["clock"], LENGTH, "clkb", "clk", rail, True),
                "t1": (width["gate"], self.gate_length, "s1", clock, "dd", False),
                "t2": (width["gate"], self.gate_length, "s2", clock, "db", False),
                "o1": (width["output"], LENGTH, "qb", "s1", rail, True),
                "o2": (width["output"], LENGTH, "q", "s2", rail, True),
                "c1": (width["pair"], self.pair_length, "q", "qb", rail, True),
                "c2": (width["pair"], self.pair_length, "qb", "q", rail, True),
            }
            if model == PMOS:
                parts["k1"] = (self.keeper_p, self.keeper_length, "s1", "s2", "vdd", True)
                parts["k2"] = (self.keeper_p, self.keeper_length, "s2", "s1", "vdd", True)
            rows += [(f"{name}{kind}", model, *parts[name]) for name in self.positions() if name in parts]
        return rows

    def gaps(self):
        # Leave the n-channel row empty under the keepers, which have no n-channel partner
        return {NMOS: tuple(index for index, name in enumerate(self.positions()) if name in ("k1", "k2"))}

    def edges(self):
        return {"qb": "left", "q": "right"}
