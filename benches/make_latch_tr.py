# Writes latch_tr.sp
import sys
from pathlib import Path

# Data edges of the hold instances after the falling clock edge (ps)
OFFSETS = range(-200, 301, 50)
FALL = 5.025e-9
EDGE = 20e-12

# Weights whose drivers load the nominal latches, with their current cells
LOADS = {1: "current_cell", 32: "current_cell_32"}
IREF = 10e-6
OUTPUT_DROP = 0.16


def loaded_latch(weight, cell):
    """A nominal latch driving the two drivers of one weight and their current cell, as switch_driver wires them."""
    return [
        f"* {weight} LSB latch, drivers and cell",
        f"xnom{weight} d clk q_{weight} qb_{weight} vdd 0 latch",
        f"xsrdp{weight} qb_{weight} q_{weight} gp_{weight} vdd 0 srd_{weight}",
        f"xsrdn{weight} q_{weight} qb_{weight} gn_{weight} vdd 0 srd_{weight}",
        f"xcell{weight} outp_{weight} outn_{weight} gp_{weight} gn_{weight} ref_{weight} vdd 0 {cell}",
        f"iref{weight} vdd ref_{weight} {IREF:g}",
        f"voutp{weight} outp_{weight} 0 {{vdd-{OUTPUT_DROP:g}}}",
        f"voutn{weight} outn_{weight} 0 {{vdd-{OUTPUT_DROP:g}}}",
        "",
    ]


def deck():
    lines = [
        "latch_tr: dynamic latch hold time, output skew into the 1 LSB and 32 LSB drivers, delay and droop",
        "* Written by benches/make_latch_tr.py; change that script and run it again rather than editing here.",
        "* The clock is high from 0 to 5 ns and from 10 ns to 15 ns, and so on, with its falling 50 % point",
        "* at 5.025 ns. Hold instance k keeps d until 5.025 ns plus its offset, and must then keep the value",
        "* stored at the falling edge until 9.9 ns. Set a stores a one and set b a zero.",
        "",
        "* Solve with KLU, which runs the extracted latches several times faster",
        ".option klu",
        "",
        "vsup vdd 0 {vdd}",
        "vclk clk 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)",
        "",
        "* Nominal latches, data launched 2.5 ns after the falling edges",
        "vd d 0 pwl(0 0 7.5n 0 7.52n {vdd} 17.5n {vdd} 17.52n 0)",
        "",
    ]
    for weight, cell in LOADS.items():
        lines += loaded_latch(weight, cell)
    lines.append("* Hold instances")
    saved = []
    for index, offset in enumerate(OFFSETS):
        change = FALL + offset * 1e-12
        for kind, start, end in (("a", "{vdd}", "0"), ("b", "0", "{vdd}")):
            name = f"{kind}{index}"
            lines += [f"vd{name} d{name} 0 pwl(0 {start} {change:.6e} {start} {change + EDGE:.6e} {end})",
                      f"xh{name} d{name} clk q{name} qn{name} vdd 0 latch"]
            saved += [f"v(q{name})", f"v(qn{name})"]
    nominal = [f"v({net}_{weight})" for weight in LOADS for net in ("q", "qb")]
    nominal += [f"v(xnom{weight}.{node})" for weight in LOADS for node in ("s1", "s2")]
    lines += ["", ".control", "set num_threads=1", "tran 10p 23n",
              "write latch_tr.raw v(clk) v(d) " + " ".join(nominal + saved),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).resolve().parent / "latch_tr.sp"
    target.write_text(deck())
    print(f"make_latch_tr: wrote {target} with loads of {', '.join(f'{weight} LSB' for weight in LOADS)} "
          f"and {len(OFFSETS)} offsets from {OFFSETS[0]} ps to {OFFSETS[-1]} ps")
    sys.exit(0)
