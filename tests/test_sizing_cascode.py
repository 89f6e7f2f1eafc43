# Cascode and replica bias sizing
from dataclasses import replace
from pathlib import Path

import pytest

from penvane.cells.current_cell import CURRENT_CELL
from penvane.kit import Kit
from penvane.measure import cell_dc
from penvane.measure.raw import read_traces
from penvane.sim import ngspice
from penvane.sizing import cascode
from penvane.sizing.runs import Corner

ROOT = Path(__file__).resolve().parent.parent
TT = Corner("tt", "tt", 1.5, 27.0)


def entry(unit, cascode_margin, switch=0.3):
    return {"unit": (0.4, 0.4 - unit, unit), "cascode": (0.3, 0.3 - cascode_margin, cascode_margin),
            "switch": (0.5, 0.5 - switch, switch), "vcas": 0.4, "drain": 0.4, "source": 0.7}


@pytest.fixture(scope="module")
def group():
    return cascode.candidates()[:3]


def test_worst_margin_takes_the_least_of_every_device_and_corner():
    assert cascode.worst_margin({"tt": entry(0.12, 0.07), "ss": entry(0.09, 0.20)}) == pytest.approx(0.07)
    assert cascode.worst_margin({"tt": entry(0.09, 0.20), "ss": entry(0.12, 0.07)}) == pytest.approx(0.07)
    assert cascode.worst_margin({"tt": entry(0.2, 0.2, 0.04)}) == pytest.approx(0.04)


def test_choice_needs_the_margin_at_every_corner(group):
    first, second, third = group
    table = {first.number: {"tt": entry(0.2, 0.0499)}, second.number: {"tt": entry(0.2, 0.0501)},
             third.number: {"tt": entry(0.2, 0.3)}}
    chosen = cascode.choose(group, table)
    print(f"chose {chosen.describe()}")
    assert chosen is not first
    assert cascode.choose(group, {number: {"tt": entry(0.2, 0.04)} for number in table}) is None


def test_choice_prefers_the_larger_margin_then_the_smaller_area(group):
    first, second, third = group
    assert cascode.cascode_area(first) < cascode.cascode_area(second) < cascode.cascode_area(third)
    for order in (group, list(reversed(group))):
        table = {first.number: {"tt": entry(0.2, 0.08)}, second.number: {"tt": entry(0.2, 0.12)},
                 third.number: {"tt": entry(0.2, 0.10)}}
        assert cascode.choose(order, table) is second
        table = {candidate.number: {"tt": entry(0.2, 0.1)} for candidate in order}
        assert cascode.choose(order, table) is first


def test_missing_operating_point_fails(group):
    deck = cascode.deck(TT, group[:1])
    assert "[vdsat]" in deck and "set num_threads=1" in deck
    with pytest.raises(RuntimeError, match="no unit operating point"):
        cascode.parse("c0_cascode_vdsat = 0.1\n", group[:1])


def test_headroom_agrees_with_the_cell_bench(tmp_path):
    # Run the procedure's deck and the cell_dc bench on the same netlist at tt
    candidate = cascode.Candidate(0, replace(CURRENT_CELL, name="candidate0"))
    sized = cascode.evaluate([candidate], tmp_path / "sizing", workers=1)[0]["tt"]

    title, body = (ROOT / "benches" / "cell_dc.sp").read_text().split("\n", 1)
    netlist = CURRENT_CELL.spice()
    deck = f"{title}\n{Kit().header('tt', 27)}.param vdd=1.5\n{netlist}\n{body}"
    ngspice.run(deck, tmp_path / "bench", "cell_dc")
    traces = read_traces(tmp_path / "bench" / "cell_dc_sweep.raw",
                                 ["v(outp)", "v(xdut.cs)", "v(xdut.du)", "v(xdut.vcas)"])
    bench = cell_dc.headroom(traces["v(outp)"], traces["v(xdut.cs)"], traces["v(xdut.du)"],
                             traces["v(xdut.vcas)"], 1.5 - cascode.OUTPUT_DROP)
    print(f"sizing: drain {sized['drain']:.4f} V, source {sized['source']:.4f} V, vcas {sized['vcas']:.4f} V")
    print(f"bench:  drain {bench['unit_drain_v']:.4f} V, source {bench['cs_v']:.4f} V, "
          f"vcas {bench['vcas_v']:.4f} V")

    assert sized["drain"] == pytest.approx(bench["unit_drain_v"], abs=0.005)
    assert sized["source"] == pytest.approx(bench["cs_v"], abs=0.005)
    assert sized["vcas"] == pytest.approx(bench["vcas_v"], abs=0.005)

    # Check the cascode's drain-source voltage against the node voltages
    assert sized["cascode"][0] == pytest.approx(sized["source"] - sized["drain"], abs=0.002)
