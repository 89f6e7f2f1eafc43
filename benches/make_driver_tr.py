# Writes driver_tr.sp
from pathlib import Path

from penvane.measure.driver_tr import WEIGHTS


def cell(weight):
    return "current_cell" if weight == 1 else f"current_cell_{weight}"


def deck():
    lines = [
        "driver_tr: switch driver of every weight into its current cell, full-scale output model",
        "* Written by benches/make_driver_tr.py; change that script and run it again rather than editing here.",
        "* The clock runs at 100 MHz, high first, and the data is launched 2.5 ns after each falling edge.",
        "* The data rises at 7.5 ns and falls at 27.5 ns, so the switches change at the rising edges at",
        "* 10 ns and 30 ns. Each cell's outp drain current, scaled to the full-scale 637.5 uA, feeds",
        "* 500 ohm from the supply in parallel with 1.2 pF, as every source of the DAC would if it switched",
        "* like this one.",
        ".param iref_a=10u",
        "",
        "* Solve with KLU, which runs the extracted cells several times faster",
        ".option klu",
        "",
        "vsup vdd 0 {vdd}",
        "vclk clk 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)",
        "vd d 0 pwl(0 0 7.5n 0 7.52n {vdd} 27.5n {vdd} 27.52n 0)",
    ]
    saved = ["v(clk)"]
    for weight in WEIGHTS:
        lines += [
            "",
            f"* {weight} LSB driver and cell",
            f"xdriver{weight} d clk gp{weight} gn{weight} vdd 0 switch_driver_{weight}",
            f"xcell{weight} outp{weight} outn{weight} gp{weight} gn{weight} ref{weight} vdd 0 {cell(weight)}",
            f"iref{weight} vdd ref{weight} {{iref_a}}",
            f"voutp{weight} outp{weight} 0 {{vdd-0.16}}",
            f"voutn{weight} outn{weight} 0 {{vdd-0.16}}",
            f"bmodel{weight} model{weight} 0 i={255 / weight:g}*(-i(voutp{weight}))",
            f"rmodel{weight} vdd model{weight} 500",
            f"cmodel{weight} model{weight} 0 1.2p",
        ]
        saved += [f"v(gp{weight})", f"v(gn{weight})", f"v(model{weight})",
                  f"v(xcell{weight}.cs)", f"v(xcell{weight}.du)"]
    lines += ["", ".control", "set num_threads=1", "tran 20p 40n 0 20p",
              "write driver_tr.raw " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).resolve().parent / "driver_tr.sp"
    target.write_text(deck())
    print(f"make_driver_tr: wrote {target} with weights {', '.join(str(weight) for weight in WEIGHTS)} LSB")
