# Unit current from the unit_mc testbench
import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^unit_current_a\s+(\S+)\s+(\S+)\s*$")


class MeasureError(ValueError):
    pass


def unit_currents(log_text, count):
    """Drain currents of units 1 to count in A, as ngspice's voltage sources report them."""
    currents = {}
    for line in log_text.splitlines():
        if not line.startswith("unit_current_a"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasureError(f"unreadable line: {line!r}")
        try:
            index = int(match.group(1))
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"unreadable line: {line!r}") from None
        if index in currents:
            raise MeasureError(f"unit {index} is reported twice")
        if not math.isfinite(value):
            raise MeasureError(f"unit {index} current is {value}")
        currents[index] = value

    expected = set(range(1, count + 1))
    if set(currents) != expected:
        missing = sorted(expected - set(currents))
        extra = sorted(set(currents) - expected)
        raise MeasureError(f"unit currents missing {missing}, unexpected {extra}")
    return [currents[index] for index in range(1, count + 1)]


def unit_current_ua(log_text, count=4, unit=1):
    """Current sunk by one unit in uA."""
    currents = unit_currents(log_text, count)
    source_current = currents[unit - 1]

    # The forcing source delivers the current that the unit sinks, so ngspice reports it negative
    if source_current >= 0:
        raise MeasureError(f"unit {unit} does not sink current ({source_current} A)")
    return -source_current * 1e6


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("unit_mc: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = Path(folder) / "run.log"
    try:
        value = unit_current_ua(log.read_text())
    except (OSError, MeasureError) as error:
        print(f"unit_mc: {error}", file=sys.stderr)
        return 1
    print(f"iunit_ua = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
