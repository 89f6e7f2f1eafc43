# Static CMOS gates drawn as one row
from dataclasses import dataclass

from penvane.kit import DEFAULT_KIT
from penvane.primitives.base import ParameterError, check_grid
from penvane.primitives.logic_row import LENGTH, NMOS, PMOS, LogicRow
from penvane.sizing.gates import KINDS, Reference, widths


@dataclass(frozen=True)
class GateRow(LogicRow):
    """NAND gates and inverters sized to one reference inverter.

    A NAND gate stacks its n-channel devices with the first input nearest the output, and an
    input named vdd is tied high, so a gate can stand in for another's delay and load.
    """

    name: str
    gates: tuple
    inputs: tuple
    outputs: tuple
    reference_n: float = 0.42
    reference_p: float = 1.16
    kit: str = DEFAULT_KIT

    def validate(self, kit):
        check_grid(reference_n=self.reference_n, reference_p=self.reference_p)
        if not self.gates:
            raise ParameterError("the row needs at least one gate")
        names = [gate.name for gate in self.gates]
        if len(set(names)) != len(names):
            raise ParameterError("two gates share a name")
        driven = [gate.output for gate in self.gates]
        if len(set(driven)) != len(driven):
            raise ParameterError("two gates drive one net")
        for gate in self.gates:
            if gate.kind not in KINDS or len(gate.inputs) != KINDS[gate.kind]:
                raise ParameterError(f"gate {gate.name} is a {gate.kind} with {len(gate.inputs)} inputs")
            if gate.output in ("vdd", "vss") or gate.output in self.inputs:
                raise ParameterError(f"gate {gate.name} drives {gate.output}")
            undriven = [net for net in gate.inputs if net not in driven and net not in self.inputs and net != "vdd"]
            if undriven:
                raise ParameterError(f"gate {gate.name} has undriven inputs {', '.join(undriven)}")
        missing = [net for net in self.outputs if net not in driven]
        if missing:
            raise ParameterError(f"outputs {', '.join(missing)} have no gate")
        for model, width, length in self.sizes():
            kit.check_size(model, width, length)

    @property
    def reference(self):
        return Reference(self.reference_n, self.reference_p)

    def sizes(self):
        sizes = []
        for gate in self.gates:
            wn, wp = widths(gate.kind, self.reference)
            sizes += [(NMOS, wn, LENGTH), (PMOS, wp, LENGTH)]
        return sizes

    @property
    def ports(self):
        return tuple(self.inputs) + tuple(self.outputs) + ("vdd", "vss")

    def title(self):
        return (f"{self.name}: {len(self.gates)} gates sized to the reference inverter "
                f"{self.reference_n:g}/{self.reference_p:g}")

    def devices(self):
        nmos, pmos = [], []
        for gate in self.gates:
            wn, wp = widths(gate.kind, self.reference)

            # Stack the pull-down with the first input at the output, each device's source facing the next
            nodes = [gate.output] + [f"{gate.name}_s{index}" for index in range(1, len(gate.inputs))] + ["vss"]
            for index, net in enumerate(gate.inputs):
                nmos.append((f"{gate.name}_n{index}", NMOS, wn, LENGTH, nodes[index], net, nodes[index + 1], True))

            # Put the pull-up devices in parallel
            for index, net in enumerate(gate.inputs):
                pmos.append((f"{gate.name}_p{index}", PMOS, wp, LENGTH, gate.output, net, "vdd", True))
        return nmos + pmos

    def links(self):
        return tuple(f"{gate.name}_s{index}" for gate in self.gates for index in range(1, len(gate.inputs)))
