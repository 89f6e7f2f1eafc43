# Writes sine.sp
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from penvane.measure.sine import (BITS, CLOCK_PERIOD, EDGE, LAUNCH, POINTS_PER_CLOCK, SAMPLES, SETTLING_CLOCKS,
                                  TRACES, applied_codes)


@dataclass(frozen=True)
class Setup:
    settling: int = SETTLING_CLOCKS
    method: str = "gear"
    reltol: float = 1e-4
    trtol: float | None = 20
    chgtol: float | None = None
    klu: bool = True
    max_step: float = 500e-12
    options: tuple = ()
    saved: tuple = TRACES
    statistics: bool = False
    clocks: int = SAMPLES
    hold_code: int | None = None
    after_write: tuple = ()


def slot_codes(setup):
    """Code of every clock slot, the last codes of the sine first so that the record starts in step."""
    codes = applied_codes()
    if setup.hold_code is not None:
        codes = [setup.hold_code]
    return [codes[(slot - setup.settling) % len(codes)] for slot in range(setup.settling + setup.clocks + 1)]


def bit_source(bit, codes):
    """PWL source of one data bit, which changes only where the bit does."""
    levels = [(code >> bit) & 1 for code in codes]
    points = [f"0 {'{vdd}' if levels[0] else '0'}"]
    for slot in range(1, len(levels)):
        if levels[slot] == levels[slot - 1]:
            continue
        start = (slot - 1) * CLOCK_PERIOD + LAUNCH
        points.append(f"{start * 1e9:.4f}n {'{vdd}' if levels[slot - 1] else '0'}")
        points.append(f"{(start + EDGE) * 1e9:.4f}n {'{vdd}' if levels[slot] else '0'}")
    return f"vd{bit} d{bit} 0 pwl({' '.join(points)})"


def option_lines(setup):
    options = [f"method={setup.method}", f"reltol={setup.reltol:g}"]
    if setup.trtol is not None:
        options.append(f"trtol={setup.trtol:g}")
    if setup.chgtol is not None:
        options.append(f"chgtol={setup.chgtol:g}")
    options += list(setup.options)
    lines = [".option " + " ".join(options)]
    if setup.klu:
        lines.append(".option klu")
    return lines


def deck(setup=Setup()):
    codes = slot_codes(setup)
    start = setup.settling * CLOCK_PERIOD
    stop = start + setup.clocks * CLOCK_PERIOD
    step = CLOCK_PERIOD / POINTS_PER_CLOCK
    lines = [
        "sine: dac8 driven by 7 cycles of a sine in 64 codes at 100 MS/s",
        "* Written by benches/make_sine.py; change that script and run it again rather than editing here.",
        "* The clock rises at every multiple of 10 ns. The code of clock k is launched 7.5 ns into clock k - 1",
        f"* and taken by the switches at the rising edge of clock k. The {setup.settling} settling clock(s) hold the last",
        f"* codes of the sine, so the record from {start * 1e9:g} ns to {stop * 1e9:g} ns starts in step.",
        "",
        *option_lines(setup),
        "",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "iref vdda iref 10u",
        "vclk clk 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)",
        "",
        "* Data bits, first code " + str(codes[0]),
        *[bit_source(bit, codes) for bit in reversed(range(BITS))],
        "",
        "xdac d7 d6 d5 d4 d3 d2 d1 d0 clk iref outp outn vdda vddd 0 dac8",
        "rp outp vdda 500",
        "rn outn vdda 500",
        "cp outp 0 1p",
        "cn outn 0 1p",
        "",
        ".control",
        "set num_threads=1",
        *(["save " + " ".join(setup.saved)] if setup.saved else []),
        f"tran {step * 1e9:g}n {stop * 1e9:g}n 0 {setup.max_step * 1e12:g}p",
        "write sine.raw",
        *setup.after_write,
    ]
    if setup.statistics:
        lines.append("rusage all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).resolve().parent / "sine.sp"
    target.write_text(deck())
    codes = applied_codes()
    print(f"make_sine: wrote {target}, {len(codes)} codes from {min(codes)} to {max(codes)} "
          f"after {SETTLING_CLOCKS} settling clock(s)")
