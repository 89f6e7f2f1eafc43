# Writes latch_tr.sp
import sys
from pathlib import Path

# Data edges of the hold instances after the falling clock edge (ps)
OFFSETS = range(-200, 301, 50)
FALL = 5.025e-9
EDGE = 20e-12


def deck():
    lines = [
        "latch_tr: dynamic latch hold time, output skew, delay and droop",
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
        "* Nominal latch, data launched 2.5 ns after the falling edges",
        "vd d 0 pwl(0 0 7.5n 0 7.52n {vdd} 17.5n {vdd} 17.52n 0)",
        "xnom d clk q qb vdd 0 latch",
        "cq q 0 8f",
        "cqb qb 0 8f",
        "",
        "* Hold instances",
    ]
    saved = []
    for index, offset in enumerate(OFFSETS):
        change = FALL + offset * 1e-12
        for kind, start, end in (("a", "{vdd}", "0"), ("b", "0", "{vdd}")):
            name = f"{kind}{index}"
            lines += [f"vd{name} d{name} 0 pwl(0 {start} {change:.6e} {start} {change + EDGE:.6e} {end})",
                      f"xh{name} d{name} clk q{name} qn{name} vdd 0 latch"]
            saved += [f"v(q{name})", f"v(qn{name})"]
    lines += ["", ".control", "set num_threads=1", "tran 10p 23n",
              "write latch_tr.raw v(clk) v(d) v(q) v(qb) v(xnom.s1) v(xnom.s2) " + " ".join(saved),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).resolve().parent / "latch_tr.sp"
    target.write_text(deck())
    print(f"make_latch_tr: wrote {target} with {len(OFFSETS)} offsets from {OFFSETS[0]} ps to {OFFSETS[-1]} ps")
    sys.exit(0)
