# Unit current measurement of the unit_mc testbench
import pytest

from penvane.measure.unit_mc import MeasureError, unit_current_ua, unit_currents

LOG = """
Circuit: * run at tt, 1.5 v, 27 c
No. of Data Rows : 1
unit_current_a 1 -2.5e-06
unit_current_a 2 -2.75e-06
unit_current_a 3 -2.4e-06
unit_current_a 4 -2.6e-06
"""


def test_current_of_one_unit_in_microamps():
    # A source that delivers 2.5 uA into the drain reads -2.5e-6 A, which is 2.5 uA sunk
    assert unit_current_ua(LOG) == pytest.approx(2.5)
    assert unit_current_ua(LOG, unit=2) == pytest.approx(2.75)


def test_units_keep_their_order():
    assert unit_currents(LOG, 4) == [-2.5e-06, -2.75e-06, -2.4e-06, -2.6e-06]
    swapped = LOG.replace("unit_current_a 1 -2.5e-06", "unit_current_a 1 -2.75e-06") \
                 .replace("unit_current_a 2 -2.75e-06", "unit_current_a 2 -2.5e-06")
    assert unit_current_ua(swapped) == pytest.approx(2.75)
    assert unit_current_ua(swapped, unit=2) == pytest.approx(2.5)


@pytest.mark.parametrize("log, message", [
    ("", "missing"),
    (LOG.replace("unit_current_a 3 -2.4e-06\n", ""), "missing"),
    (LOG + "unit_current_a 5 -2.5e-06\n", "unexpected"),
    (LOG + "unit_current_a 2 -2.5e-06\n", "twice"),
    (LOG.replace("-2.4e-06", "-2.4e-O6"), "unreadable"),
    (LOG.replace("-2.4e-06", "nan"), "nan"),
    (LOG.replace("unit_current_a 4 -2.6e-06", "unit_current_a 4"), "unreadable"),
    (LOG.replace("-2.5e-06", "2.5e-06"), "does not sink"),
])
def test_missing_or_garbled_output_fails(log, message):
    with pytest.raises(MeasureError, match=message):
        unit_current_ua(log)


def test_post_script_fails_without_log(tmp_path, monkeypatch, capsys):
    from penvane.measure import unit_mc
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert unit_mc.main() != 0
    (tmp_path / "run.log").write_text(LOG)
    assert unit_mc.main() == 0
    assert capsys.readouterr().out.strip() == "iunit_ua = 2.5"
