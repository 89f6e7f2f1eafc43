# Spectrum and spurs of a coherent record
import cmath
import math

import numpy as np
import pytest

from penvane.measure import sine
from penvane.measure.raw import MeasureError
from penvane.measure.spectrum import amplitudes, largest_spur, largest_spur_dbc, sfdr_db

POINTS = 2048
BINS = range(1, 33)
FUNDAMENTAL = 7


def tones(levels, points=POINTS):
    """Sum of sines with their amplitudes by bin and a phase that differs for each."""
    n = np.arange(points)
    return sum(amplitude * np.sin(2 * np.pi * index * n / points + 0.1 * index) for index, amplitude in levels.items())


@pytest.mark.parametrize("points", [64, POINTS])
def test_two_tones_give_their_amplitude_ratio(points):
    record = tones({FUNDAMENTAL: 1.0, 11: 10 ** (-53.2 / 20)}, points) + 0.3
    value, worst = sfdr_db(record, points, FUNDAMENTAL, BINS)
    print(f"{points} points: SFDR {value:.6f} dB at bin {worst}")
    assert value == pytest.approx(53.2, abs=1e-9)
    assert worst == 11


def test_amplitudes_are_the_tone_amplitudes():
    record = tones({FUNDAMENTAL: 0.25, 32: 0.0}) + 0.5 + 0.125 * np.cos(np.pi * np.arange(POINTS))
    spectrum = amplitudes(record, POINTS)
    print(f"DC {spectrum[0]:.6f}, bin 7 {spectrum[FUNDAMENTAL]:.6f}, Nyquist {spectrum[-1]:.6f}")
    assert spectrum[0] == pytest.approx(0.5)
    assert spectrum[FUNDAMENTAL] == pytest.approx(0.25)
    assert spectrum[-1] == pytest.approx(0.125)


@pytest.mark.parametrize("margin_db, passes", [(-0.01, False), (0.01, True)])
def test_either_side_of_the_sfdr_limit(margin_db, passes):
    limit = 48.0
    record = tones({FUNDAMENTAL: 1.0, 21: 10 ** (-(limit + margin_db) / 20), 13: 10 ** (-(limit + 6) / 20)})
    value, worst = sfdr_db(record, POINTS, FUNDAMENTAL, BINS)
    print(f"spur {limit + margin_db:g} dB below: SFDR {value:.4f} dB at bin {worst}, passes {value >= limit}")
    assert worst == 21
    assert (value >= limit) == passes


@pytest.mark.parametrize("first, second", [(11, 25), (25, 11)])
def test_largest_spur_is_picked_in_either_order(first, second):
    record = tones({FUNDAMENTAL: 1.0, first: 1e-3, second: 3e-3})
    value, worst = sfdr_db(record, POINTS, FUNDAMENTAL, BINS)
    dbc, error_worst = largest_spur_dbc(record - tones({FUNDAMENTAL: 1.0}), POINTS, 1.0, FUNDAMENTAL, BINS)
    print(f"spurs 1e-3 at {first} and 3e-3 at {second}: SFDR {value:.3f} dB at {worst}, "
          f"error spur {dbc:.3f} dBc at {error_worst}")
    assert worst == second and error_worst == second
    assert value == pytest.approx(-20 * math.log10(3e-3))
    assert dbc == pytest.approx(20 * math.log10(3e-3))


def test_spurs_outside_the_bins_are_ignored():
    record = tones({FUNDAMENTAL: 1.0, 20: 1e-4, 40: 1e-2})
    value, worst = sfdr_db(record, POINTS, FUNDAMENTAL, BINS)
    print(f"spur at bin 40 outside the zone: SFDR {value:.3f} dB at bin {worst}")
    assert worst == 20
    assert value == pytest.approx(80)


def test_applied_codes_against_a_direct_dft():
    codes = sine.applied_codes()
    count = len(codes)

    # Sum the DFT of every bin of the first Nyquist zone directly
    direct = {}
    for index in range(1, count // 2 + 1):
        total = sum(code * cmath.exp(-2j * math.pi * index * n / count) for n, code in enumerate(codes))
        direct[index] = abs(total) * (1 if index == count // 2 else 2) / count
    spur_bin = max((index for index in direct if index != FUNDAMENTAL), key=direct.get)
    expected = 20 * math.log10(direct[FUNDAMENTAL] / direct[spur_bin])

    value, worst = sfdr_db(codes, count, FUNDAMENTAL, BINS)
    print(f"codes {codes[:4]}...: direct {expected:.6f} dB at bin {spur_bin}, spectrum code {value:.6f} dB at {worst}")
    assert value == pytest.approx(expected, abs=1e-9)
    assert worst == spur_bin
    assert value == pytest.approx(60.35, abs=0.01)


@pytest.mark.parametrize("change", ["short", "long", "missing", "text", "infinite", "two rows"])
def test_bad_records_fail(change):
    record = list(tones({FUNDAMENTAL: 1.0, 11: 1e-3}))
    if change == "short":
        record = record[:-1]
    elif change == "long":
        record.append(0.0)
    elif change == "missing":
        record[100] = None
    elif change == "text":
        record[100] = "0.5 V"
    elif change == "infinite":
        record[100] = math.inf
    else:
        record = [record[:POINTS // 2], record[POINTS // 2:]]
    with pytest.raises(MeasureError) as error:
        sfdr_db(record, POINTS, FUNDAMENTAL, BINS)
    print(f"{change}: {error.value}")


def test_no_fundamental_or_no_spur_fails():
    for record, label in ((tones({11: 1.0}), "no fundamental"), (np.zeros(POINTS) + 1.0, "nothing at all")):
        with pytest.raises(MeasureError) as error:
            sfdr_db(record, POINTS, FUNDAMENTAL, BINS)
        print(f"{label}: {error.value}")
    with pytest.raises(MeasureError) as error:
        largest_spur(np.zeros(33), FUNDAMENTAL, BINS)
    print(f"no spur: {error.value}")


def test_bins_beyond_the_spectrum_fail():
    with pytest.raises(MeasureError) as error:
        sfdr_db(tones({FUNDAMENTAL: 1.0, 11: 1e-3}, 32), 32, FUNDAMENTAL, BINS)
    print(f"32 points for bins up to 32: {error.value}")


def test_carrier_must_be_positive():
    for reference in (0.0, -1.0, math.nan):
        with pytest.raises(MeasureError) as error:
            largest_spur_dbc(tones({11: 1e-3}), POINTS, reference, FUNDAMENTAL, BINS)
        print(f"reference {reference}: {error.value}")
