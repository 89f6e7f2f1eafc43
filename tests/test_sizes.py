# Cells drawn with the sizes the procedures chose
import re
from pathlib import Path

from penvane.cells import CASCODE_MIRROR, UNIT_ARRAY, UNIT_ROW
from penvane.cells.sizes import REFERENCE_N, REFERENCE_P

REPORTS = Path(__file__).resolve().parent.parent / "doc" / "sizing"


def test_unit_size_is_the_one_the_unit_area_report_chose():
    text = (REPORTS / "unit_area.md").read_text()
    rows = re.findall(r"^\| ([\d.]+) \| ([\d.]+) \| [^\n]*\| chosen \|$", text, re.M)
    assert len(rows) == 1, "the report must choose exactly one size"
    width, length = (float(value) for value in rows[0])
    print(f"unit_area.md chose W = {width:g} um, L = {length:g} um")
    for cell in (UNIT_ROW, UNIT_ARRAY):
        assert (cell.width, cell.length) == (width, length), cell.name
    assert (CASCODE_MIRROR.unit_width, CASCODE_MIRROR.unit_length) == (width, length)


def test_cascode_is_the_one_the_cascode_report_chose():
    text = (REPORTS / "cascode.md").read_text()
    found = re.findall(r"^The chosen candidate is \d+: unit ([\d.]+)/([\d.]+), cascode ([\d.]+)/([\d.]+), "
                       r"replica (\d+) x ([\d.]+)/([\d.]+)\.$", text, re.M)
    assert len(found) == 1, "the report must choose exactly one candidate"
    unit_width, unit_length, width, length, count, replica_width, replica_length = found[0]
    print(f"cascode.md chose cascode {width}/{length} with {count} replicas of {replica_width}/{replica_length}")
    mirror = CASCODE_MIRROR
    assert (mirror.unit_width, mirror.unit_length) == (float(unit_width), float(unit_length))
    assert (mirror.cascode_width, mirror.cascode_length) == (float(width), float(length))
    assert (mirror.replicas, mirror.cascode_width, mirror.replica_length) == (
        int(count), float(replica_width), float(replica_length))


def test_reference_inverter_is_the_one_the_gate_report_chose():
    text = (REPORTS / "gates.md").read_text(encoding="utf-8")
    section = text.split("\n## Reference inverter\n", 1)[1].split("\n## ", 1)[0]
    wn = re.findall(r"\(W_N = ([\d.]+) µm\)", section)
    wp = re.findall(r"\(W_P = ([\d.]+) µm\)", section)
    assert len(wn) == 1 and len(wp) == 1, "the report must give exactly one reference inverter"
    print(f"gates.md chose the reference inverter W_N = {wn[0]} um, W_P = {wp[0]} um")
    assert (REFERENCE_N, REFERENCE_P) == (float(wn[0]), float(wp[0]))


def test_driver_sizes_are_the_ones_the_driver_report_chose():
    from penvane.cells import SRDS
    from penvane.cells.sizes import DRIVER_SIZES

    text = (REPORTS / "drivers.md").read_text(encoding="utf-8")
    section = text.split("\n## Chosen sizes\n", 1)[1].split("\n## ", 1)[0]
    rows = re.findall(r"^\| (\d+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \|", section, re.M)
    chosen = {int(weight): tuple(float(value) for value in sizes) for weight, *sizes in rows}
    print(f"drivers.md chose {chosen}")
    assert sorted(chosen) == [1, 2, 4, 8, 16, 32], "the report must give one size for every weight"
    assert DRIVER_SIZES == chosen
    for weight, driver in SRDS.items():
        drawn = (driver.pull_up_width, driver.pull_up_length, driver.accelerator_width, driver.accelerator_length)
        assert drawn == chosen[weight], driver.name
