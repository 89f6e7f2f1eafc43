# Cells drawn with the sizes the procedures chose
import re
from pathlib import Path

from penvane.cells import CASCODE_MIRROR, UNIT_ARRAY, UNIT_ROW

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
