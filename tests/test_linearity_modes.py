# Simulator modes of the linearity testbench
from pathlib import Path

import pytest

from penvane.kit import Kit
from penvane.measure import linearity
from penvane.sim import ngspice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "views" / "spice" / "dac8.spice"

# The sign-off's start-up file and the testbench's own one
MODES = {"hsa": "set ngbehavior=hsa\nset num_threads=1\n", "own": linearity.OWN_MODE}

# A code with unary and binary sources on, and the largest relative difference allowed between the modes
CODE = 181
TOLERANCE = 1e-5


def operating_point(folder, mode):
    """Current into outp at CODE, at tt, with ngspice started in one mode."""
    startup = folder / f"{mode}_init"
    startup.mkdir()
    (startup / ".spiceinit").write_text(MODES[mode])
    (folder / "header.spice").write_text(Kit().header("tt", 27) + ".param vdd=1.5\n")
    deck = linearity.deck(folder / "header.spice", NETLIST, 1.5)

    # Keep the sources and loads of the testbench, and replace its sweep by one operating point
    body, _ = deck.split(".control", 1)
    levels = linearity.bit_levels(CODE, 1.5)
    control = [f"alter vbit{bit} dc={level:g}" for bit, level in zip(reversed(range(linearity.BITS)), levels)]
    deck = body + ".control\n" + "\n".join(control + ["op", f"print {linearity.OUTP} {linearity.OUTN}"]) + "\n.endc\n.end\n"
    log = ngspice.run(deck, folder / mode, mode, environment={"SPICE_USERINIT_DIR": str(startup)})
    values = {}
    for line in log.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in (linearity.OUTP, linearity.OUTN):
            values[name.strip()] = float(value)
    assert set(values) == {linearity.OUTP, linearity.OUTN}, f"{mode}: no currents in the log"
    return values


def test_modes_give_the_same_currents(tmp_path):
    currents = {mode: operating_point(tmp_path, mode) for mode in MODES}
    for mode, values in currents.items():
        print(f"{mode}: outp {values[linearity.OUTP] * 1e6:.6f} uA, outn {values[linearity.OUTN] * 1e6:.6f} uA")

    # Check the code's current is the expected one, then the agreement of the modes
    assert currents["own"][linearity.OUTP] == pytest.approx(CODE * 2.5e-6, rel=0.01)
    for trace in (linearity.OUTP, linearity.OUTN):
        assert currents["own"][trace] == pytest.approx(currents["hsa"][trace], rel=TOLERANCE)
