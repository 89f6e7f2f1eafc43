# Thermometer code table
import subprocess
import sys
from pathlib import Path

import pytest

from penvane.code_table import FIXTURE, TableError, expected, read_table

GENERATOR = Path(__file__).resolve().parent / "fixtures" / "extract_code_table.py"
OUTPUTS = [f"t{index}" for index in range(1, 8)]
PAIRS = [(code, output) for code in range(8) for output in OUTPUTS]

# Header cells of the thesis table, T7 down to T1
HEADER = ["A", "B", "C", "$T_7=ABC$", "$T_6=AB$", "$T_5=A(B+C)$", "$T_4=A$", "$T_3=A+BC$",
          "$T_2=A+B$", "$T_1=A+B+C$"]


def rule(code):
    return {f"t{index}": code >= index for index in range(1, 8)}


def rule_rows():
    return ["\t".join([*f"{code:03b}", *("1" if code >= index else "0" for index in range(7, 0, -1))])
            for code in range(8)]


def thesis(rows=None, header=None, caption="**Table 4.3 :** 3-bit binary-to-thermometer conversion codes."):
    """A short text copy laid out like the thesis around its Table 4.3."""
    rows = rule_rows() if rows is None else rows
    header = HEADER if header is None else header
    table = ["Binary\t\t\tThermometer\t\t\t\t\t\t"] + (["\t".join(header)] if header else []) + rows
    return "\n".join([
        "## LIST OF TABLES", "",
        "<b>Table 4.3</b> : 3-bit binary-to-thermometer conversion codes. ....\t43", "",
        "#### 4.4 Binary-to-Thermometer Decoder", "",
        "##### 4.4.1 Gate level decoder design", "",
        "Table 4.3 gives the 3-bit binary-to-thermometer converted codes.", "",
        caption, "",
        *table, "",
        "Figure 4.10 shows the block schematic of the 3-bit binary-to-thermometer decoder.", "",
    ])


def generate(tmp_path, text):
    path = tmp_path / "thesis.md"
    path.write_text(text, encoding="utf-8")
    return subprocess.run([sys.executable, str(GENERATOR), str(path)], capture_output=True, text=True)


def fixture_lines():
    return FIXTURE.read_text(encoding="utf-8").splitlines()


def write_copy(tmp_path, lines):
    path = tmp_path / "table.tsv"
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return path


def rule_errors(table):
    return [(code, output) for code, output in PAIRS if table[code][output] != rule(code)[output]]


# Generator

def test_generator_reproduces_fixture(tmp_path):
    result = generate(tmp_path, thesis())
    print(result.stderr.strip())
    assert result.returncode == 0
    assert result.stdout == FIXTURE.read_text(encoding="utf-8")


def test_fixture_names_its_source():
    comment = fixture_lines()[0]
    print(comment)
    assert comment.startswith("# Table 4.3 ")
    assert "High-Speed Design of High-Resolution DACs, section 4.4.1" in comment
    assert ("python3 tests/fixtures/extract_code_table.py THESIS > "
            "tests/fixtures/thermometer_code_table.tsv") in comment
    assert fixture_lines()[1].split("\t") == ["a", "b", "c", "t7", "t6", "t5", "t4", "t3", "t2", "t1"]


def swapped(cells, first, second):
    cells = list(cells)
    cells[first], cells[second] = cells[second], cells[first]
    return cells


def flipped(row, column):
    cells = row.split("\t")
    cells[column] = "1" if cells[column] == "0" else "0"
    return "\t".join(cells)


ROWS = rule_rows()
BROKEN_THESES = {
    "missing_row": (thesis(rows=ROWS[:5] + ROWS[6:]), "7 rows"),
    "extra_row": (thesis(rows=ROWS + ROWS[3:4]), "9 rows"),
    "short_row": (thesis(rows=ROWS[:4] + [ROWS[4][:-2]] + ROWS[5:]), "binary digits"),
    "digit_two": (thesis(rows=ROWS[:2] + [ROWS[2].replace("1", "2", 1)] + ROWS[3:]), "binary digits"),
    "spaces": (thesis(rows=ROWS[:6] + [ROWS[6].replace("\t", " ")] + ROWS[7:]), "binary digits"),
    "misread_digit": (thesis(rows=ROWS[:3] + [flipped(ROWS[3], 5)] + ROWS[4:]), "contradicts"),
    "no_caption": (thesis(caption="Table 4.3 gives the codes."), "no caption"),
    "other_table": (thesis(caption="**Table 4.2 :** Design parameters."), "no caption"),
    "no_block": (thesis(rows=[], header=[]).replace("Binary\t\t\tThermometer\t\t\t\t\t\t", ""),
                 "no tab-separated block"),
    "no_header": (thesis(header=[]), "no header"),
    "outputs_swapped": (thesis(header=swapped(HEADER, 4, 5)), "T6"),
    "input_renamed": (thesis(header=HEADER[:2] + ["D"] + HEADER[3:]), "does not begin"),
    "no_expression": (thesis(header=HEADER[:3] + ["$T_7$"] + HEADER[4:]), "T7"),
    "bad_expression": (thesis(header=HEADER[:5] + ["$T_5=A(B+C$"] + HEADER[6:]), "sum of products"),
    "output_missing": (thesis(header=HEADER[:-1]), "9 columns"),
}


@pytest.mark.parametrize("name", BROKEN_THESES)
def test_generator_refuses_broken_text(tmp_path, name):
    text, message = BROKEN_THESES[name]
    result = generate(tmp_path, text)
    print(f"{name}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_generator_refuses_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(GENERATOR), str(tmp_path / "absent.md")],
                            capture_output=True, text=True)
    print(f"exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr


# Reader

def test_fixture_follows_thermometer_rule():
    table = read_table()
    for code, outputs in sorted(table.items()):
        print(f"code {code:03b}: T7 to T1 " + "".join(str(int(outputs[f"t{index}"]))
                                                     for index in range(7, 0, -1)))
    assert sorted(table) == list(range(8))
    assert all(list(table[code]) == OUTPUTS for code in table)
    assert rule_errors(table) == []


def test_expected_rows():
    table = read_table()
    assert expected(5) == rule(5)
    assert expected(0, table) == rule(0)
    assert expected(7, table) == rule(7)
    for code in (-1, 8, "3", True):
        with pytest.raises(TableError, match="outside"):
            expected(code, table)


def replace_row(lines, code, new):
    """Fixture lines with the row of one code replaced, or dropped when new is None."""
    result = lines[:2]
    for line in lines[2:]:
        if int("".join(line.split("\t")[:3]), 2) == code:
            if new is not None:
                result.append(new)
        else:
            result.append(line)
    return result


def row_of(lines, code):
    return next(line for line in lines[2:] if int("".join(line.split("\t")[:3]), 2) == code)


LINES = fixture_lines()
BROKEN_TABLES = {
    "empty": ([], "no header"),
    "comment_only": (LINES[:1], "no header"),
    "no_header": (LINES[:1] + LINES[2:], "header"),
    "outputs_swapped": (LINES[:1] + ["\t".join(swapped(LINES[1].split("\t"), 3, 4))] + LINES[2:],
                        "header"),
    "upper_case": (LINES[:1] + [LINES[1].upper()] + LINES[2:], "header"),
    "garbled_value": (replace_row(LINES, 6, row_of(LINES, 6).replace("1", "x", 1)), "0 or 1"),
    "short_row": (replace_row(LINES, 2, row_of(LINES, 2)[:-2]), "9 columns"),
    "long_row": (replace_row(LINES, 2, row_of(LINES, 2) + "\t1"), "11 columns"),
    "repeated_code": (replace_row(LINES, 5, row_of(LINES, 4)), "code 4 is repeated"),
    "extra_row": (LINES + [row_of(LINES, 7)], "code 7 is repeated"),
    "missing_code": (replace_row(LINES, 3, None), "no row for code 3"),
}


@pytest.mark.parametrize("name", BROKEN_TABLES)
def test_broken_table_is_refused(tmp_path, name):
    lines, message = BROKEN_TABLES[name]
    with pytest.raises(TableError, match=message) as error:
        read_table(write_copy(tmp_path, lines))
    print(f"{name}: {error.value}")


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(TableError, match="cannot read") as error:
        read_table(tmp_path / "absent.tsv")
    print(error.value)


@pytest.mark.parametrize("code, output", PAIRS, ids=[f"{code}-{output}" for code, output in PAIRS])
def test_flipped_output_is_detected(tmp_path, code, output):
    column = LINES[1].split("\t").index(output)
    table = read_table(write_copy(tmp_path, replace_row(LINES, code, flipped(row_of(LINES, code), column))))
    errors = rule_errors(table)
    print(f"code {code} {output} flipped: {errors}")
    assert errors == [(code, output)]
