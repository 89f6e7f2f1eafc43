# Switch timing formula and Monte Carlo
import math

import numpy as np
import pytest

from penvane.kit import KitError
from penvane.measure.raw import MeasureError
from penvane.sim.ngspice import SimulationError
from penvane.sizing import switch_timing
from penvane.sizing.runs import run_all
from penvane.sizing.switch_timing import (EDGE_MIDDLE, LENGTH, SAMPLES, edge, monte_carlo_deck,
                                          nominal_corner, nominal_edges, output_load,
                                          pair_coefficient, read_edge, split_times,
                                          switch_width, switches_on, timing_sigma)

# 1 LSB switch by hand, in SI units
HAND_COEFFICIENT = 7.716e-9
HAND_COX = 8.3e-3
HAND_WIDTH = 0.42e-6
HAND_LENGTH = 0.15e-6
HAND_CURRENT = 10e-6

# √(0.42 µm × 0.15 µm) = 0.250998 µm, and 7.716 mV·µm × 8.3 fF/µm² × 0.250998 µm
# = 16.0746 mV·fF = 16.0746e-18 C, which 10 µA carries in 1.60746 ps
HAND_SIGMA = 1.60746e-12

# With 30 samples the Monte Carlo σ is known to about 13 % (one standard error). The formula
# takes Cox × W × L where the switches present less gate capacitance, and it leaves out the
# drivers' mismatch, so it can miss by a few tens of percent either way. A factor of 1.5 allows
# for both, while a factor of 2 in the formula, such as one driver's current taken for
# I_drive, falls outside it.
TOLERANCE = 1.5


def test_formula_on_hand_numbers():
    sigma = timing_sigma(HAND_COEFFICIENT, HAND_COX, HAND_WIDTH, HAND_LENGTH, HAND_CURRENT)
    print(f"\nformula {sigma * 1e12:.5f} ps, by hand {HAND_SIGMA * 1e12:.5f} ps")
    assert sigma == pytest.approx(HAND_SIGMA, rel=1e-4)

    # Check that σ follows √(WL) and 1/I
    assert timing_sigma(HAND_COEFFICIENT, HAND_COX, 4 * HAND_WIDTH, HAND_LENGTH,
                        HAND_CURRENT) == pytest.approx(2 * HAND_SIGMA, rel=1e-9)
    assert timing_sigma(HAND_COEFFICIENT, HAND_COX, HAND_WIDTH, HAND_LENGTH,
                        2 * HAND_CURRENT) == pytest.approx(HAND_SIGMA / 2, rel=1e-9)


@pytest.mark.parametrize("position", range(5))
def test_formula_refuses_a_missing_figure(position):
    figures = [HAND_COEFFICIENT, HAND_COX, HAND_WIDTH, HAND_LENGTH, HAND_CURRENT]
    figures[position] = 0.0
    with pytest.raises(ValueError, match="positive"):
        timing_sigma(*figures)


def test_kit_figures_in_si_units():
    coefficient = pair_coefficient()
    cox = switch_timing.oxide_capacitance()
    sigma = timing_sigma(coefficient, cox, HAND_WIDTH, HAND_LENGTH, HAND_CURRENT)
    print(f"\nA_VT {coefficient * 1e9:.4f} mV·µm per pair, Cox {cox * 1e3:.4f} fF/µm², "
          f"σ {sigma * 1e12:.4f} ps at 10 µA")

    # Check the pair coefficient against √2 × 5.456 mV·µm
    assert coefficient == pytest.approx(math.sqrt(2) * 5.456e-9, rel=1e-6)
    assert 1.55e-12 < sigma < 1.70e-12


def test_oxide_from_kit():
    toxe, epsrox = switch_timing.oxide()
    cox = switch_timing.oxide_capacitance()
    print(f"\ntoxe {toxe * 1e9:.4f} nm, epsrox {epsrox:g}, Cox {cox * 1e3:.4f} fF/µm²")
    assert 3e-9 < toxe < 5e-9
    assert 3 < epsrox < 4.5
    assert 7e-3 < cox < 10e-3


def test_unknown_device_fails():
    with pytest.raises(KitError, match="not in the kit"):
        switch_timing.oxide("nfet_99v9")
    with pytest.raises(KitError):
        switch_timing.threshold_coefficient("nfet_99v9")


def split_log(values):
    return "\n".join(f"split_{sample} = {value}" for sample, value in enumerate(values, 1))


def test_split_times_from_a_log():
    values = EDGE_MIDDLE + np.linspace(20e-12, 30e-12, SAMPLES)
    times = split_times(split_log(values))
    assert times == pytest.approx(values - EDGE_MIDDLE)


@pytest.mark.parametrize("log, message", [
    (split_log([0.25e-9] * (SAMPLES - 1)), f"no split_{SAMPLES}"),
    (split_log(["0.25e-9"] * (SAMPLES - 1) + ["garbled"]), "not a number"),
    (split_log([0.25e-9] * SAMPLES), "repeats"),
    (split_log(list(EDGE_MIDDLE + np.linspace(20e-12, 30e-12, SAMPLES - 1)) + [0.1e-9]), "outside"),
    ("", "printed no"),
])
def test_split_times_fail_on_a_bad_log(log, message):
    with pytest.raises(SimulationError, match=message):
        split_times(log)


def ramps(split=0.25e-9):
    """Gates that swap over 0.5 V in 20 ps, with channel currents that cross at split."""
    time = np.linspace(0, 0.5e-9, 1001)
    share = np.clip((time - split) / 20e-12 + 0.5, 0, 1)
    gate_a = 1.5 - 0.5 * share
    gate_b = 1.0 + 0.5 * share
    current_a = np.where((share > 0) & (share < 1), -10e-6, 0.0)
    current_b = np.where((share > 0) & (share < 1), 8e-6, 0.0)
    return time, gate_a, gate_b, current_a, current_b, 2.5e-6 * (1 - share), 2.5e-6 * share


def test_edge_on_ramps():
    item = edge(1, *ramps())
    print(f"\ndelay {item.delay * 1e12:.3f} ps, I_drive {item.drive * 1e6:.3f} µA, "
          f"slope {item.slope * 1e-9:.3f} mV/ps, C_in {item.capacitance * 1e15:.4f} fF")
    assert item.delay == pytest.approx(0.25e-9 - EDGE_MIDDLE, abs=1e-15)
    assert item.drive == pytest.approx(18e-6)
    assert item.slope == pytest.approx(2 * 0.5 / 20e-12)
    assert item.capacitance == pytest.approx(18e-6 / 50e9)
    assert item.low == pytest.approx(1.0)


def test_edge_fails_without_a_split():
    time, gate_a, gate_b, current_a, current_b, channel_a, channel_b = ramps()
    idle = np.zeros_like(time)
    with pytest.raises(MeasureError, match="does not end in switch b"):
        edge(1, time, gate_a, gate_b, current_a, current_b, channel_a, idle)
    with pytest.raises(MeasureError, match="does not start in switch a"):
        edge(1, time, gate_a, gate_b, current_a, current_b, idle, channel_b)
    with pytest.raises(MeasureError, match="not driven apart"):
        edge(1, time, gate_a, gate_b, -current_a, current_b, channel_a, channel_b)


def test_garbled_or_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_edge(tmp_path / "absent.raw", 1)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: switch timing\nNo. Variables: 7\n\x00\x17garbage")
    with pytest.raises(MeasureError, match="unreadable|no trace"):
        read_edge(garbled, 1)


def test_output_codes():
    assert not any(switches_on(0))
    assert all(switches_on(255))
    on = [weight for weight, state in zip(switch_timing.DAC_SWITCHES, switches_on(128)) if state]
    assert on == [32] * 4
    assert sum(weight for weight, state in zip(switch_timing.DAC_SWITCHES, switches_on(77))
               if state) == 77

    # Count one fF per on switch and none per off switch
    capacitances = {weight: (1e-15, 0.0) for weight in set(switch_timing.DAC_SWITCHES)}
    assert output_load(capacitances, 255) == pytest.approx(12e-15)
    assert output_load(capacitances, 128) == pytest.approx(4e-15)
    with pytest.raises(ValueError):
        switches_on(256)


def test_decks_follow_the_run_rules():
    corner = nominal_corner()
    decks = [switch_timing.nominal_deck(1, corner), monte_carlo_deck(32, corner, 3),
             monte_carlo_deck(1, corner, 3, driver_mismatch=False),
             switch_timing.output_deck(corner, 1.0)]
    for deck in decks:
        assert "set num_threads=1" in deck
        assert " m=" not in deck
        assert ".option seed" not in deck
    assert "MC_MM_SWITCH=0" in decks[2] and "MC_MM_SWITCH=0" not in decks[1].split(".subckt")[1]


def test_formula_against_monte_carlo(tmp_path):
    corner = nominal_corner()
    coefficient = pair_coefficient()
    cox = switch_timing.oxide_capacitance()

    print(f"\nnominal edge of the 1 LSB pair at {corner.name}")
    item = nominal_edges([1], corner, tmp_path)[1]
    formula = timing_sigma(coefficient, cox, switch_width(1) * 1e-6, LENGTH * 1e-6, item.drive)
    print(f"  split {item.delay * 1e12:.2f} ps, I_drive {item.drive * 1e6:.2f} µA, "
          f"C_in {item.capacitance * 1e15:.3f} fF, formula σ {formula * 1e12:.3f} ps")

    print(f"Monte Carlo of the 1 LSB pair, {SAMPLES} samples")
    logs = run_all([("monte_carlo_1", monte_carlo_deck(1, corner))], tmp_path)
    times = split_times(logs["monte_carlo_1"])
    sigma = times.std(ddof=1)
    print(f"  mean split {times.mean() * 1e12:.2f} ps, σ {sigma * 1e12:.3f} ps, "
          f"formula / Monte Carlo {formula / sigma:.3f}")

    assert 1 / TOLERANCE < formula / sigma < TOLERANCE
