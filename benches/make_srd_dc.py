# Writes srd_dc.sp
from pathlib import Path

from penvane.measure.srd_dc import WEIGHTS

# Unit current of the tails (uA)
UNIT_UA = 2.5

# Sweep step of the off gate (V). The turn-off point is interpolated in log10 of the share, so 5 mV
# gives the same points as 2 mV within 10 uV at every corner, in 40 % of the time
SWEEP_STEP_V = 0.005


def pair(weight):
    return "switch_pair" if weight == 1 else f"switch_pair_{weight}"


def deck():
    lines = [
        "srd_dc: swing-reduced driver of every weight with its switch pair",
        "* Written by benches/make_srd_dc.py; change that script and run it again rather than editing here.",
        "* Each weight has one driver held low and one held high, each on its own supply ammeter.",
        "* The low driver holds the gate of the off switch, whose partner sits at the rail.",
        "* A second pair of each weight sweeps its off gate to find the 0.1 % turn-off point.",
        "* Each pair has an ideal tail of its weight times 2.5 uA.",
        "",
        "* Solve with KLU, which runs the extracted cells several times faster",
        ".option klu",
        "",
        "vsup vdd 0 {vdd}",
        "vin in 0 {vdd}",
        "vinb inb 0 0",
        "vsweep g 0 0",
    ]
    held, swept = [], ["v(g)"]
    for weight in WEIGHTS:
        tail = f"{UNIT_UA * weight:g}u"
        lines += [
            "",
            f"* {weight} LSB driver, switch pair and sweep pair",
            f"vlow{weight} vdd low{weight}_vdd 0",
            f"vhigh{weight} vdd high{weight}_vdd 0",
            f"xlow{weight} in inb low{weight} low{weight}_vdd 0 srd_{weight}",
            f"xhigh{weight} inb in high{weight} high{weight}_vdd 0 srd_{weight}",
            f"xpair{weight} off{weight} on{weight} low{weight} vdd cs{weight} 0 {pair(weight)}",
            f"it{weight} cs{weight} 0 {tail}",
            f"voff{weight} off{weight} 0 {{vdd-0.16}}",
            f"von{weight} on{weight} 0 {{vdd-0.16}}",
            f"xsweep{weight} soff{weight} son{weight} g vdd scs{weight} 0 {pair(weight)}",
            f"is{weight} scs{weight} 0 {tail}",
            f"vsoff{weight} soff{weight} 0 {{vdd-0.16}}",
            f"vson{weight} son{weight} 0 {{vdd-0.16}}",
        ]
        held += [f"v(low{weight})", f"v(high{weight})", f"i(vlow{weight})", f"i(vhigh{weight})",
                 f"i(voff{weight})"]
        swept += [f"i(vsoff{weight})", f"i(vson{weight})"]
    lines += ["", ".control", "set num_threads=1", "op",
              "write srd_dc_op.raw " + " ".join(held),
              "let top = v(vdd)",
              f"dc vsweep 0.4 $&top {SWEEP_STEP_V:g}",
              "write srd_dc_sweep.raw " + " ".join(swept),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).resolve().parent / "srd_dc.sp"
    target.write_text(deck())
    print(f"make_srd_dc: wrote {target} with weights {', '.join(str(weight) for weight in WEIGHTS)} LSB")
