# unit_mc testbench run outside the sign-off
import re
from pathlib import Path

import pytest

from penvane.kit import Kit
from penvane.measure.unit_mc import unit_current_ua
from penvane.sim import ngspice

ROOT = Path(__file__).resolve().parent.parent


def test_bench_sets_the_planned_unit_current(tmp_path):
    # Run the deck as written on the committed netlist at tt without mismatch
    bench = (ROOT / "benches" / "unit_mc.sp").read_text()
    title, body = bench.split("\n", 1)
    netlist = (ROOT / "views" / "spice" / "unit_row.spice").read_text()
    deck = f"{title}\n{Kit().header('tt', 27)}{netlist}\n{body}"
    log = ngspice.run(deck, tmp_path, "unit_mc")

    current = unit_current_ua(log)
    vgs = float(re.search(r"vgs=([0-9.]+)", bench).group(1))
    print(f"unit current {current:.4f} uA at Vgs = {vgs} V")
    assert current == pytest.approx(2.5, rel=0.01)

    # Check that every unit of the row sees the same bias
    currents = [unit_current_ua(log, unit=unit) for unit in range(1, 5)]
    assert max(currents) - min(currents) < 1e-6
