# Thermometer code table
from pathlib import Path

FIXTURE = Path(__file__).resolve().parent.parent / "tests" / "fixtures" / "thermometer_code_table.tsv"

INPUTS = ("a", "b", "c")
OUTPUTS = ("t7", "t6", "t5", "t4", "t3", "t2", "t1")
COLUMNS = INPUTS + OUTPUTS
CODES = range(2 ** len(INPUTS))


class TableError(ValueError):
    pass


def read_table(path=FIXTURE):
    """Thermometer outputs of every code, as {code: {"t1": bool, ..., "t7": bool}} with A the MSB."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read the code table ({error})") from error

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise TableError(f"{path}: no header")

    # Check the header
    number, header = lines[0]
    names = tuple(cell.strip() for cell in header.split("\t"))
    if names != COLUMNS:
        raise TableError(f"{path}:{number}: header is {' '.join(names)!r}, not {' '.join(COLUMNS)!r}")

    # Read the rows
    table = {}
    for number, line in lines[1:]:
        cells = [cell.strip() for cell in line.split("\t")]
        if len(cells) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(cells)} columns, not {len(COLUMNS)}")
        if any(cell not in ("0", "1") for cell in cells):
            raise TableError(f"{path}:{number}: values must be 0 or 1, got {line!r}")
        bits = dict(zip(COLUMNS, (cell == "1" for cell in cells)))
        code = 4 * bits["a"] + 2 * bits["b"] + bits["c"]
        if code in table:
            raise TableError(f"{path}:{number}: code {code} is repeated")
        table[code] = {output: bits[output] for output in reversed(OUTPUTS)}

    # Check that every code is there
    missing = [code for code in CODES if code not in table]
    if missing:
        raise TableError(f"{path}: no row for code {', '.join(map(str, missing))}")
    return table


def expected(code, table=None):
    """Thermometer outputs of one code, from the fixture unless a table is given."""
    if isinstance(code, bool) or code not in CODES:
        raise TableError(f"code {code!r} is outside 0 to {CODES[-1]}")
    table = read_table() if table is None else table
    return dict(table[code])
