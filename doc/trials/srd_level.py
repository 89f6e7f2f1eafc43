# SRD level-margin trial
import sys
import time
from dataclasses import dataclass

from penvane.cells.current_cell import SWITCH_PAIR
from penvane.cells.driver import SRD_1, SRD_32, SWITCH_PAIR_32
from penvane.kit import Kit
from penvane.sim.ngspice import figures
from penvane.sizing.runs import ROOT, run_all

FOLDER = ROOT / "build" / "trials" / "srd_level"
WORKERS = 4

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 85)
SUPPLIES = (1.425, 1.575)
GRID = [(process, temp, vdd) for process in PROCESSES for temp in TEMPERATURES for vdd in SUPPLIES]

WEIGHTS = (1, 32)
UNIT_CURRENT = 2.5e-6
OUTPUT_DROP = 0.16
TURN_OFF = 0.001
MARGIN = 0.1
STATIC_LIMIT = 10e-6
SWEEP_START = 0.4
SWEEP_STEP = 0.002

NATIVE = (0.42, 0.9)
FIGURES = ("low_level", "static_low", "static_high", "turn_off")


@dataclass(frozen=True)
class Variant:
    name: str
    label: str
    holders: int = 1
    diodes: bool = False
    limiter_length: float = 16


VARIANTS = (
    Variant("plan", "plan (one native diode, Mb 0.42/16)", diodes=True),
    Variant("plan_mb8", "Mb shortened to 8 µm", diodes=True, limiter_length=8),
    Variant("stack2", "two natives in series, gates at the supply", holders=2),
    Variant("stack2_mb12", "two natives, gates at the supply, Mb 12 µm", holders=2, limiter_length=12),
    Variant("stack2_mb10", "two natives, gates at the supply, Mb 10 µm", holders=2, limiter_length=10),
    Variant("stack2_diodes", "two natives each diode-connected", holders=2, diodes=True),
    Variant("stack3", "three natives in series, gates at the supply", holders=3),
)
COMMITTED = "committed"
COMMITTED_LABEL = "committed `srd_1` / `srd_32`"
DRIVERS = {1: SRD_1, 32: SRD_32}
PAIRS = {1: SWITCH_PAIR, 32: SWITCH_PAIR_32}


def scaled(width, weight):
    return max(0.42, round(width * weight / 32, 2))


def variant_driver(variant, weight):
    name = f"srd_{variant.name}_{weight}"
    lines = [f".subckt {name} in inb out vdd vss",
             f"xm2 out in vdd vdd sky130_fd_pr__pfet_01v8 w={scaled(3, weight)} l=0.15",
             "xms out in x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
             f"xmb x vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l={variant.limiter_length}"]

    # Chain the natives from the supply to the output
    nodes = ["vdd"] + [f"h{index}" for index in range(1, variant.holders)] + ["out"]
    for index in range(variant.holders):
        drain, source = nodes[index], nodes[index + 1]
        gate = drain if variant.diodes else "vdd"
        lines.append(f"xm3_{index + 1} {drain} {gate} {source} vss sky130_fd_pr__nfet_03v3_nvt "
                     f"w={NATIVE[0]} l={NATIVE[1]}")

    lines.append(f"xm5 vss inb out vdd sky130_fd_pr__pfet_01v8_hvt w={scaled(1, weight)} l=0.25")
    lines.append(f".ends {name}")
    return name, "\n".join(lines)


def driver(variant_name, weight):
    if variant_name == COMMITTED:
        return DRIVERS[weight].name, DRIVERS[weight].spice()
    variant = next(item for item in VARIANTS if item.name == variant_name)
    return variant_driver(variant, weight)


def deck(variant_name, weight, process, temp, vdd):
    name, netlist = driver(variant_name, weight)
    pair = PAIRS[weight]
    current = UNIT_CURRENT * weight
    return f"""srd level margin, {name} at {process} {temp} C {vdd} V
{Kit().header(process, temp)}
.param vdd={vdd}
{netlist}
{pair.spice()}

vsup vdd 0 {{vdd}}
vin in 0 {{vdd}}
vinb inb 0 0

* Drivers held low and high
vlow vdd low_vdd 0
vhigh vdd high_vdd 0
xlow in inb low low_vdd 0 {name}
xhigh inb in high high_vdd 0 {name}

* Pair whose off gate the low driver holds
xpair off on low vdd cs 0 {pair.name}
itail cs 0 {current:g}
voff off 0 {{vdd-{OUTPUT_DROP}}}
von on 0 {{vdd-{OUTPUT_DROP}}}

* Pair whose off gate is swept
vsweep g 0 0
xsweep soff son g vdd scs 0 {pair.name}
isweep scs 0 {current:g}
vsoff soff 0 {{vdd-{OUTPUT_DROP}}}
vson son 0 {{vdd-{OUTPUT_DROP}}}

.control
set num_threads=1
op
let low_level = v(low)
let static_low = i(vlow)
let static_high = i(vhigh)
echo "low_level = $&low_level"
echo "static_low = $&static_low"
echo "static_high = $&static_high"
dc vsweep {SWEEP_START} {vdd} {SWEEP_STEP}
let fraction = -i(vsoff)/{current:g}
meas dc turn_off when fraction={TURN_OFF} rise=1
.endc
.end
"""


def where(point):
    process, temp, vdd = point
    return f"{process} {temp:g} °C {vdd:g} V"


def summary(rows):
    worst = min(rows, key=lambda row: row["margin"])
    largest = max(rows, key=lambda row: row["static"])
    lowest = min(rows, key=lambda row: row["low_level"])
    return worst, largest, lowest


def main(names):
    FOLDER.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    results = {}

    # Run every variant and weight over the grid
    for name in names:
        for weight in WEIGHTS:
            jobs = [(f"{name}_{weight}_{process}_{temp}_{vdd}", deck(name, weight, process, temp, vdd))
                    for process, temp, vdd in GRID]
            print(f"srd_level: {name} {weight} LSB, {len(jobs)} runs", flush=True)
            logs = run_all(jobs, FOLDER, WORKERS)
            rows = []
            for point, (job, _) in zip(GRID, jobs):
                values = figures(logs[job], FIGURES)
                rows.append({"point": point, "low_level": values["low_level"],
                             "turn_off": values["turn_off"],
                             "margin": values["turn_off"] - values["low_level"],
                             "static": max(values["static_low"], values["static_high"])})
            results[name, weight] = rows
            worst, largest, lowest = summary(rows)
            verdict = "pass" if worst["margin"] >= MARGIN and largest["static"] <= STATIC_LIMIT else "FAIL"
            print(f"  worst margin {worst['margin'] * 1e3:.0f} mV at {where(worst['point'])} "
                  f"(low {worst['low_level']:.3f} V, turn-off {worst['turn_off']:.3f} V), "
                  f"static {largest['static'] * 1e6:.2f} uA at {where(largest['point'])}, "
                  f"lowest level {lowest['low_level']:.3f} V at {where(lowest['point'])}: {verdict}",
                  flush=True)

    # Print the table of attempts
    labels = {variant.name: variant.label for variant in VARIANTS} | {COMMITTED: COMMITTED_LABEL}
    print()
    print("| Variant | Weight (LSB) | Worst margin (mV) | Where | Max static (µA) | Where | Lowest level (V) |")
    print("|---|---|---|---|---|---|---|")
    for (name, weight), rows in results.items():
        worst, largest, lowest = summary(rows)
        print(f"| {labels[name]} | {weight} | {worst['margin'] * 1e3:.0f} | {where(worst['point'])} | "
              f"{largest['static'] * 1e6:.2f} | {where(largest['point'])} | {lowest['low_level']:.3f} |")
    print(f"\nsrd_level: {len(results) * len(GRID)} runs in {time.monotonic() - start:.0f} s", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:] or [variant.name for variant in VARIANTS] + [COMMITTED])
