# Switch driver sizing
import re

import numpy as np
import pytest

from penvane.cells.current_cell import CURRENT_CELL_32
from penvane.cells.driver import SWITCH_DRIVER_32
from penvane.kit import Kit
from penvane.measure.raw import MeasureError
from penvane.sim import ngspice
from penvane.sizing import drivers
from penvane.sizing.drivers import (Candidate, best, deck, halfway_times, measure, on_grid, reference,
                                    spread_centre, worst_skew)
from penvane.sizing.runs import corners
from tests.transient_files import write_raw

TT = next(corner for corner in corners() if corner.name == "tt")

# Full-scale swing of the output model (V)
SWING = 637.5e-6 * 500


def record(*pairs):
    return {f"c{index}": {"skew": list(pair)} for index, pair in enumerate(pairs)}


def test_worst_skew_takes_the_largest_magnitude_in_both_orders():
    assert worst_skew(record((-25.0, 3.0), (10.0, 4.0))) == 25.0
    assert worst_skew(record((10.0, 4.0), (3.0, -25.0))) == 25.0
    assert worst_skew(record((19.9, -20.1))) == pytest.approx(20.1)
    assert spread_centre(record((-10.0, 4.0), (6.0, 2.0))) == pytest.approx(-2.0)
    print("worst skews and spread centre as expected")


def test_best_picks_the_smaller_worst_skew_in_both_orders():
    early = Candidate(1, (0.42, 0.3, 0.42, 0.25))
    late = Candidate(1, (3.0, 0.2, 1.0, 0.25))
    results = {early: record((-21.0, 5.0)), late: record((19.0, 2.0))}
    assert best([early, late], results) == late
    assert best([late, early], results) == late
    results = {early: record((-15.0, 5.0)), late: record((19.0, 2.0))}
    assert best([late, early], results) == early
    print("the smaller worst skew wins in both orders")


def test_best_prefers_the_smaller_pull_up_on_a_tie():
    small = Candidate(2, (0.84, 0.3, 0.42, 0.25))
    large = Candidate(2, (3.0, 0.18, 1.0, 0.25))
    results = {small: record((12.2, 1.0)), large: record((-11.9, 1.0))}
    assert best([large, small], results) == small
    assert best([small, large], results) == small
    with pytest.raises(MeasureError, match="no candidate"):
        best([], results)


def test_lengths_stay_on_the_grid():
    assert on_grid(0.151) == 0.15
    assert on_grid(0.575) in (0.57, 0.58)
    assert Candidate(4, (1.5, 0.25, 0.42, 0.25)).tag == "w4_1p5_0p25_0p42_0p25"


def smooth_clock(times, vdd=1.5, edge=50e-12):
    """Pulse of 10 ns period, high first, with linear edges from 0 V at time 0."""
    phase = times % 10e-9
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - 5e-9) / edge, 0, 1)
    return vdd * (rise - fall)


def model_run(delays, times):
    """Clock and one output model per delay, a 0.1 ns ramp centred that long after the edges at 10 ns and 20 ns."""
    vdd = 1.5
    ramp = lambda moment: np.clip((times - moment) / 0.1e-9, 0, 1)
    traces = {"time": times, "v(clk)": smooth_clock(times, vdd)}
    for index, delay in enumerate(delays):
        traces[f"v(m{index})"] = vdd - SWING * ramp(10e-9 + delay - 0.05e-9) + SWING * ramp(20e-9 + delay - 0.05e-9)
    return traces


def test_halfway_times_on_ramps(tmp_path):
    times = np.arange(0, 23.5e-9, 5e-12)
    traces = model_run([0.6e-9, 0.65e-9], times)
    write_raw(tmp_path / drivers.RAW, traces)
    found = measure(tmp_path, [reference(), Candidate(1, (3.0, 0.2, 1.0, 0.25))])
    first, second = found.values()
    clock_half = 25e-12
    assert first["halfway"] == pytest.approx([0.6e-9 - clock_half] * 2, abs=1e-12)
    assert second["halfway"][0] - first["halfway"][0] == pytest.approx(50e-12, abs=1e-12)
    print(f"50 % times {first['halfway']} and {second['halfway']}")


def test_halfway_times_fail_without_an_edge(tmp_path):
    times = np.arange(0, 23.5e-9, 5e-12)
    traces = model_run([0.6e-9], times)
    traces["v(m0)"] = np.full(times.size, 1.5)
    with pytest.raises(MeasureError, match="less than half"):
        halfway_times(times, traces["v(clk)"], traces["v(m0)"], "v(m0)")


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure(tmp_path, [reference()])
    (tmp_path / drivers.RAW).write_bytes(b"Title: broken\nNo. Variables: 3\ngarbage")
    with pytest.raises(MeasureError):
        measure(tmp_path, [reference()])
    times = np.arange(0, 23.5e-9, 5e-12)
    traces = model_run([0.6e-9], times)
    write_raw(tmp_path / drivers.RAW, traces)
    with pytest.raises(MeasureError, match="no trace v\\(m1\\)"):
        measure(tmp_path, [reference(), Candidate(1, (3.0, 0.2, 1.0, 0.25))])


def test_decks_follow_the_run_rules():
    text = deck(TT, [reference(), Candidate(8, (1.5, 0.3, 0.42, 0.25))])
    assert "set num_threads=1" in text and "bypass" not in text
    assert "sd_w8_1p5_0p3_0p42_0p25" in text and "current_cell_8 " in text
    assert re.search(r"^bm1 m1 0 i=31\.875\*\(-i\(vp1\)\)$", text, re.M)
    assert Kit().models_dir.as_posix() in text
    print("the deck holds one thread, the kit's models and the 255/8 gain of the 8 LSB model")


# The second simulation: the committed 32 LSB switch driver and current cell in a deck of its own,
# measured by ngspice's own meas commands
MEAS_DECK = """\
second simulation of the 32 LSB output model
{header}
.param vdd={vdd}
.option klu
{cells}
vsup vdd 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} 0 50p 50p 4.95n 10n)
vd d 0 pwl(0 0 7.5n 0 7.52n {{vdd}} 17.5n {{vdd}} 17.52n 0)
xd d clk gp gn vdd 0 switch_driver_32
xc outp outn gp gn ref vdd 0 current_cell_32
iref vdd ref 10u
vp outp 0 {{vdd-0.16}}
vn outn 0 {{vdd-0.16}}
bm m 0 i={gain}*(-i(vp))
rm vdd m 500
cm m 0 1.2p
.control
set num_threads=1
tran 5p 23.5n 0 5p
meas tran clock1 when v(clk)=0.75 rise=2
meas tran clock2 when v(clk)=0.75 rise=3
meas tran old1 find v(m) at=9.9n
meas tran new1 find v(m) at=13n
let middle1 = (old1 + new1) / 2
meas tran half1 when v(m)=$&middle1 fall=1 from=10n
meas tran old2 find v(m) at=19.9n
meas tran new2 find v(m) at=23n
let middle2 = (old2 + new2) / 2
meas tran half2 when v(m)=$&middle2 rise=1 from=20n
let first = half1 - clock1
let second = half2 - clock2
echo first = $&first
echo second = $&second
.endc
.end
"""


def test_a_delay_agrees_with_a_second_simulation(tmp_path):
    found = measure_reference(tmp_path)
    text = MEAS_DECK.format(header=Kit().header(TT.process, TT.temp), vdd=TT.vdd,
                            cells=SWITCH_DRIVER_32.spice() + CURRENT_CELL_32.spice(), gain=255 / 32)
    log = ngspice.run(text, tmp_path / "second", "second")
    second = ngspice.figures(log, ["first", "second"])
    print(f"32 LSB at tt: procedure {found[0] * 1e12:.1f} ps and {found[1] * 1e12:.1f} ps, second simulation "
          f"{second['first'] * 1e12:.1f} ps and {second['second'] * 1e12:.1f} ps")

    # The procedure steps at 20 ps and the second run at 5 ps, so 5 ps is allowed, far below a factor of 2
    assert found[0] == pytest.approx(second["first"], abs=5e-12)
    assert found[1] == pytest.approx(second["second"], abs=5e-12)
    assert 0.3e-9 < found[0] < 1.5e-9 and 0.3e-9 < found[1] < 1.5e-9


def measure_reference(folder):
    ngspice.run(deck(TT, [reference()]), folder / "procedure", "procedure")
    return measure(folder / "procedure", [reference()])[reference().tag]["halfway"]
