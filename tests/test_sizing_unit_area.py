# Unit source area procedure
import math
import time

import numpy as np
import pytest

from penvane.kit import Kit
from penvane.sim.ngspice import SimulationError
from penvane.sizing import runs
from penvane.sizing.unit_area import (
    AVT, DEVICE, MARGIN, PLAN, SAMPLES, SIGMA_LIMIT, Candidate, bias_all, choose, expected_pair,
    fit_coefficient, fitted_area, grid, pair_all, pair_sigma, read_bias, read_pair, seed_offset,
    sigma_error)

# With 200 samples σ is known to about 5 %, so 25 % is five standard errors.
# A missing √2 puts the ratio near 1.41, and a factor of 2 near 2 or 0.5.
TOLERANCE = 0.25

LEAST_AREA = 18.0


def test_grid_lies_inside_the_kit_bins():
    kit = Kit()
    for width, length in grid():
        kit.check_size(DEVICE, width, length)
    assert len(grid()) == 25


def test_seed_ranges_do_not_overlap():
    starts = sorted(seed_offset(width, length) for width, length in grid())
    assert all(later - earlier >= SAMPLES for earlier, later in zip(starts, starts[1:]))
    assert starts[-1] + SAMPLES < 2 ** 31


def test_fit_recovers_the_coefficient():
    sizes = grid()
    areas = [width * length for width, length in sizes]
    for coefficient in (0.0452, 0.0645):
        sigmas = [coefficient / math.sqrt(area) for area in areas]
        assert fit_coefficient(areas, sigmas) == pytest.approx(coefficient, rel=1e-12)


def test_fit_weights_every_size_alike():
    # σ·√(WL) of 4 and 2 %·µm average to 3 %·µm whatever the areas
    assert fit_coefficient([1.0, 16.0], [0.04, 0.005]) == pytest.approx(0.03)


def test_fit_refuses_unequal_inputs():
    with pytest.raises(ValueError):
        fit_coefficient([1.0, 4.0], [0.01])
    with pytest.raises(ValueError):
        fit_coefficient([], [])


def test_fitted_area_by_hand():
    # A unit σ of 1.1 % needs a pair σ of 1.556 %, so A = 6.4 %·µm needs (6.4 / 1.556)²
    assert fitted_area(0.064) == pytest.approx((0.064 / (math.sqrt(2) * 0.011)) ** 2)
    assert fitted_area(0.064) == pytest.approx(16.926, abs=1e-3)


def test_pair_sigma_by_hand():
    # ΔI/I is +4 %, −4 % and 0, so σ with n − 1 is exactly 4 %
    first = [1.02, 0.98, 1.0]
    second = [0.98, 1.02, 1.0]
    assert pair_sigma(first, second) == pytest.approx(0.04)

    # Scaling both currents changes nothing
    assert pair_sigma(np.array(first) * 2.5e-6, np.array(second) * 2.5e-6) == pytest.approx(0.04)


def test_pair_sigma_refuses_short_or_unequal_runs():
    with pytest.raises(ValueError):
        pair_sigma([1.0], [1.0])
    with pytest.raises(ValueError):
        pair_sigma([1.0, 1.1], [1.0])


def test_expected_pair_by_hand():
    # 1.5/6 at gm/Id = 6.38/V
    assert expected_pair(6.38, 9.0) == pytest.approx(math.sqrt(2) * 5.456e-3 * 6.38 / 3)
    assert AVT == pytest.approx(5.456e-3)


def test_sigma_error_of_200_samples():
    assert sigma_error(0.01, 200) == pytest.approx(0.01 / math.sqrt(398))
    assert 0.049 < sigma_error(1.0, SAMPLES) < 0.051


def chosen(candidates):
    forward = choose(candidates, LEAST_AREA)
    backward = choose(list(reversed(candidates)), LEAST_AREA)
    assert forward == backward
    return forward


def test_sigma_just_past_the_limit_loses():
    small = Candidate(1.5, 6.0, 0.0120, 0.100)
    large = Candidate(3.0, 8.0, 0.0095, 0.100)
    assert chosen([small, large]) == (3.0, 8.0)


def test_sigma_just_inside_the_limit_wins():
    small = Candidate(1.5, 6.0, 0.0100, 0.100)
    large = Candidate(3.0, 8.0, 0.0095, 0.100)
    assert chosen([small, large]) == (1.5, 6.0)


def test_margin_just_short_loses():
    small = Candidate(2.0, 8.0, 0.0085, MARGIN - 1e-4)
    large = Candidate(3.0, 8.0, 0.0095, 0.104)
    assert chosen([small, large]) == (3.0, 8.0)


def test_margin_exactly_at_the_limit_wins():
    small = Candidate(2.0, 8.0, 0.0085, MARGIN)
    large = Candidate(3.0, 8.0, 0.0095, 0.104)
    assert chosen([small, large]) == (2.0, 8.0)


def test_fit_decides_within_the_sampling_error():
    # Both σ lie within one standard error of 1.1 %, so only the fitted area counts
    below = Candidate(2.0, 8.0, SIGMA_LIMIT * 0.99, 0.100)
    above = Candidate(3.0, 6.0, SIGMA_LIMIT * 1.01, 0.100)
    assert below.area < LEAST_AREA <= above.area
    assert chosen([below, above]) == (3.0, 6.0)


def test_equal_areas_go_to_the_wider_margin():
    narrow = Candidate(1.5, 8.0, 0.0090, 0.060)
    wide = Candidate(3.0, 4.0, 0.0090, 0.170)
    assert chosen([narrow, wide]) == (3.0, 4.0)


def test_no_passing_size_raises():
    with pytest.raises(ValueError):
        choose([Candidate(1.5, 6.0, 0.0118, 0.047)], LEAST_AREA)


def pair_log(samples, first=-2.5e-6, second=-2.45e-6):
    lines = ["Circuit: unit pair mismatch"]
    for sample in range(1, samples + 1):
        lines.append(f"a_{sample} = {first * (1 + sample * 1e-4):.6e}")
        lines.append(f"b_{sample} = {second * (1 - sample * 1e-4):.6e}")
    return "\n".join(lines) + "\n"


def test_pair_log_is_read():
    first, second = read_pair(pair_log(10), 10)
    assert first[0] == pytest.approx(2.50025e-6)
    assert second[-1] == pytest.approx(2.45e-6 * 0.999)


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("a_7 = ", "a_7x = "),
    lambda log: log.replace("b_10 = -2.447550e-06\n", ""),
    lambda log: log.replace("a_3 = -2.500750e-06", "a_3 = -2.5OO750e-06"),
    lambda log: log + "b_2 = -2.5e-06\n",
    lambda log: log.replace("a_5 = -2.501250e-06", "a_5 = 2.501250e-06"),
    lambda log: "",
])
def test_missing_or_garbled_pair_output_fails(edit):
    log = edit(pair_log(10))
    with pytest.raises(SimulationError):
        read_pair(log, 10)


def test_repeated_draw_fails():
    log = "\n".join(f"{side}_{sample} = -2.5e-06" for sample in range(1, 11) for side in "ab")
    with pytest.raises(SimulationError, match="repeats"):
        read_pair(log, 10)


def bias_log(current=2.5e-6, drain=0.350001):
    return (f"vgs_1 = 0.735\nvds_1 = {drain}\nid_1 = {current}\n"
            "gm_1 = 1.6e-05\nvdsat_1 = 0.255\n")


def test_bias_log_is_read():
    bias = read_bias(bias_log(), 1)[0]
    assert bias.vgs == pytest.approx(0.735)
    assert bias.gm_id == pytest.approx(6.4)
    assert bias.vdsat == pytest.approx(0.255)


@pytest.mark.parametrize("log", [
    bias_log(current=2.0e-6),
    bias_log(drain=0.5),
    bias_log().replace("gm_1 = 1.6e-05\n", ""),
    bias_log().replace("0.255", "0.2.55"),
])
def test_missing_or_off_bias_fails(log):
    with pytest.raises(SimulationError):
        read_bias(log, 1)


def test_plan_size_matches_the_kit_mismatch(tmp_path):
    tt = next(corner for corner in runs.corners() if corner.name == "tt")
    width, length = PLAN
    area = width * length
    start = time.monotonic()

    # Bias the plan's size and run its pair batch
    print(f"\nW {width:g} L {length:g}: bias at tt")
    bias = bias_all([PLAN], [tt], tmp_path, workers=1)["tt"][0]
    print(f"  VGS {bias.vgs:.4f} V, gm/Id {bias.gm_id:.3f}/V, vdsat {bias.vdsat:.3f} V")
    print(f"  pair batch of {SAMPLES} samples")
    sigma = pair_all([PLAN], [bias], tmp_path, workers=1)[0]

    # Compare with the kit's Vth mismatch of two devices
    expected = expected_pair(bias.gm_id, area)
    ratio = sigma / expected
    print(f"  sigma pair {sigma:.3%}, expected {expected:.3%}, ratio {ratio:.3f}")
    print(f"  ratio without the root 2 would be {ratio * math.sqrt(2):.3f}")
    print(f"  ran in {time.monotonic() - start:.1f} s")

    assert abs(ratio - 1) < TOLERANCE
