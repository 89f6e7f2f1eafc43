# SRD fall trial
import re
import sys
import time

from penvane.cells.current_cell import SWITCH_PAIR
from penvane.cells.driver import SRD_1, SRD_32, SWITCH_PAIR_32
from penvane.kit import Kit
from penvane.primitives.geometry import CONTACT_REGION
from penvane.sim.ngspice import figures
from penvane.sizing.runs import ROOT, corners, run_all

FOLDER = ROOT / "build" / "trials" / "srd_fall"
WORKERS = 4

WEIGHTS = (32, 1)
DRIVERS = {1: SRD_1, 32: SRD_32}
PAIRS = {1: SWITCH_PAIR, 32: SWITCH_PAIR_32}
UNIT_CURRENT = 2.5e-6
LOAD = 500
FULL_SCALE = 637.5e-6
OUTPUT_LOAD = 500
OUTPUT_CAP = 1.2e-12
SETTLE = 510
SKEW_LIMIT = 20e-12

# Input edges and transient (s)
EDGE = 50e-12
FIRST = 1e-9
SECOND = 21e-9
WINDOW = 19.9e-9
STOP = 41e-9
LEVEL_READ = 0.9e-9
STEP = 1e-12

SWITCH_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
STEPS = {1: ("a", "b", FIRST), 2: ("b", "a", SECOND)}
STATIC = ("low", "static_low", "static_high", "common")
TIMING = ("peak", "trough", "floor", "gate_off", "gate_on", "fall", "half", "transfer", "settle")


def with_diffusion(netlist):
    lines = []
    for line in netlist.splitlines():
        match = re.search(r"\bw=([0-9.]+)", line)
        if line.startswith("x") and match:
            # Give every diffusion the contact region of a single finger
            width = float(match.group(1))
            area = width * CONTACT_REGION
            perimeter = 2 * (width + CONTACT_REGION)
            line += f" ad={area:.5g} as={area:.5g} pd={perimeter:.5g} ps={perimeter:.5g}"
        lines.append(line)
    return "\n".join(lines)


# Split the pair by the BSIM channel current of the two switches. While the gates move, the drain
# terminal current carries Cgd displacement current larger than the 1 % point. The pads of the
# 1 LSB pair are left out because their drain and source are both the common source.
def channel(weight, side):
    device = {"a": "xsp", "b": "xsn"}[side]
    return f"@m.xpair{weight}.{device}.m{SWITCH_MODEL}[id]"


def stage(weight):
    driver, pair = DRIVERS[weight], PAIRS[weight]
    current = UNIT_CURRENT * weight
    gain = FULL_SCALE / current
    return f"""
* {weight} LSB drivers and switch pair
* The tail is ideal, so it keeps sinking its current while both switches are nearly off.
vsup{weight}a vdd vdd{weight}a 0
vsup{weight}b vdd vdd{weight}b 0
xsrd{weight}a ina inb g{weight}a vdd{weight}a 0 {driver.name}
xsrd{weight}b inb ina g{weight}b vdd{weight}b 0 {driver.name}
xpair{weight} d{weight}a d{weight}b g{weight}a g{weight}b cs{weight} 0 {pair.name}
itail{weight} cs{weight} 0 {current:g}
vd{weight}a l{weight}a d{weight}a 0
vd{weight}b l{weight}b d{weight}b 0
r{weight}a vdd l{weight}a {LOAD}
r{weight}b vdd l{weight}b {LOAD}

* Full-scale output, as if every source switched like switch b
bout{weight} 0 out{weight} i={gain:.6g}*i(vd{weight}b)
rout{weight} out{weight} 0 {OUTPUT_LOAD}
cout{weight} out{weight} 0 {OUTPUT_CAP:g}
"""


def measures(weight):
    # Measure each step from the midpoint of its input edge
    lines = [f"let chan{weight}a = {channel(weight, 'a')}",
             f"let chan{weight}b = {channel(weight, 'b')}",
             f"let frac{weight}a = chan{weight}a/(chan{weight}a+chan{weight}b)",
             f"let frac{weight}b = chan{weight}b/(chan{weight}a+chan{weight}b)",
             f"meas tran top_{weight} find v(g{weight}a) at={LEVEL_READ:g}",
             f"meas tran bottom_{weight} find v(g{weight}b) at={LEVEL_READ:g}",
             f"let middle_{weight} = (top_{weight}+bottom_{weight})/2"]
    for number, (off, on, edge) in STEPS.items():
        start, end = edge, edge + WINDOW
        middle = edge + EDGE / 2
        tag = f"{weight}_{number}"
        window = f"from={start:g} to={end:g}"
        lines += [
            f"meas tran peak_{tag} max v(g{weight}{off}) {window}",
            f"meas tran trough_{tag} min v(g{weight}{off}) {window}",
            f"meas tran floor_{tag} min v(cs{weight}) {window}",
            f"meas tran cut_{tag} when v(g{weight}{off})=middle_{weight} fall=1 {window}",
            f"meas tran lift_{tag} when v(g{weight}{on})=middle_{weight} rise=1 {window}",
            f"meas tran off_{tag} when frac{weight}{off}=0.01 cross=last {window}",
            f"meas tran half_at_{tag} when frac{weight}{on}=0.5 cross=1 {window}",
            f"meas tran full_{tag} when frac{weight}{on}=0.998 cross=last {window}",
            f"meas tran final_{tag} find v(out{weight}) at={end:g}",
        ]
        # Take the settle band on both sides of the final value, because the 1 LSB output can overshoot
        if number == 1:
            lines.append(f"let band_{tag} = final_{tag}/{SETTLE}")
        else:
            lines.append(f"let band_{tag} = (final_{weight}_1-final_{tag})/{SETTLE}")
        lines += [
            f"let error_{tag} = abs(v(out{weight})-final_{tag})",
            f"meas tran done_{tag} when error_{tag}=band_{tag} cross=last {window}",
            f"let gate_off_{tag} = cut_{tag}-{middle:g}",
            f"let gate_on_{tag} = lift_{tag}-{middle:g}",
            f"let fall_{tag} = off_{tag}-{middle:g}",
            f"let half_{tag} = half_at_{tag}-{middle:g}",
            f"let transfer_{tag} = full_{tag}-half_at_{tag}",
            f"let settle_{tag} = done_{tag}-{middle:g}",
        ]
        for name in TIMING:
            lines.append(f'echo "{name}_{tag} = $&{name}_{tag}"')
    return lines


def deck(corner):
    vdd = corner.vdd
    first_end, second_end = FIRST + EDGE, SECOND + EDGE
    netlists = "\n".join(with_diffusion(part.spice()) for part in
                         [DRIVERS[weight] for weight in WEIGHTS] + [PAIRS[weight] for weight in WEIGHTS])
    stages = "".join(stage(weight) for weight in WEIGHTS)
    saves = " ".join(channel(weight, side) for weight in WEIGHTS for side in "ab")
    nodes = " ".join(f"v(g{weight}a) v(g{weight}b) v(cs{weight}) v(out{weight}) i(vd{weight}b)"
                     for weight in WEIGHTS)

    # Report the static state before the first edge, a high and b low
    static = []
    for weight in WEIGHTS:
        static += [f"let low_{weight} = v(g{weight}b)",
                   f"let static_low_{weight} = i(vsup{weight}b)",
                   f"let static_high_{weight} = i(vsup{weight}a)",
                   f"let common_{weight} = v(cs{weight})"]
        static += [f'echo "{name}_{weight} = $&{name}_{weight}"' for name in STATIC]

    measured = [line for weight in WEIGHTS for line in measures(weight)]

    return f"""srd fall at {corner.name}
{Kit().header(corner.process, corner.temp)}
.param vdd={vdd}
{netlists}

vsup vdd 0 {{vdd}}
vina ina 0 pwl(0 0 {FIRST:g} 0 {first_end:g} {{vdd}} {SECOND:g} {{vdd}} {second_end:g} 0)
vinb inb 0 pwl(0 {{vdd}} {FIRST:g} {{vdd}} {first_end:g} 0 {SECOND:g} 0 {second_end:g} {{vdd}})
{stages}
.control
set num_threads=1
op
{chr(10).join(static)}
save {saves} {nodes}
tran {STEP:g} {STOP:g} 0 {STEP:g}
{chr(10).join(measured)}
.endc
.end
"""


def figure_names():
    keys = []
    for weight in WEIGHTS:
        keys += [f"{name}_{weight}" for name in STATIC]
        keys += [f"{name}_{weight}_{number}" for number in STEPS for name in TIMING]
    return keys


def worse(values, name, weight, choose=max):
    return choose(values[f"{name}_{weight}_{number}"] for number in STEPS)


def both(values, name, number):
    return " / ".join(f"{values[f'{name}_{weight}_{number}'] * 1e12:.1f}" for weight in (1, 32))


def main(selected):
    FOLDER.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    chosen = [corner for corner in corners() if not selected or corner.name in selected]

    # Run every corner
    print(f"srd_fall: {len(chosen)} corners, {WORKERS} workers", flush=True)
    jobs = [(f"srd_fall_{corner.name}", deck(corner)) for corner in chosen]
    logs = run_all(jobs, FOLDER, WORKERS)
    results = {corner.name: figures(logs[f"srd_fall_{corner.name}"], figure_names()) for corner in chosen}
    print(f"srd_fall: ran in {time.monotonic() - start:.0f} s", flush=True)

    # Print the switching table, worse of the two steps for the times
    print("\n| Corner | Weight (LSB) | Low level (V) | Static, low / high (µA) | Off-gate peak (V) "
          "| Off-gate minimum (V) | Fall (ns) | 50/50 (ns) | Transfer (ns) | Output settle, rise / fall (ns) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner in chosen:
        values = results[corner.name]
        for weight in WEIGHTS:
            cells = [corner.name, weight, f"{values[f'low_{weight}']:.3f}",
                     f"{values[f'static_low_{weight}'] * 1e6:.2f} / {values[f'static_high_{weight}'] * 1e6:.2f}",
                     f"{worse(values, 'peak', weight):.2f}", f"{worse(values, 'trough', weight, min):.3f}",
                     f"{worse(values, 'fall', weight) * 1e9:.2f}", f"{worse(values, 'half', weight) * 1e9:.3f}",
                     f"{worse(values, 'transfer', weight) * 1e9:.2f}",
                     f"{values[f'settle_{weight}_1'] * 1e9:.2f} / {values[f'settle_{weight}_2'] * 1e9:.2f}"]
            print("| " + " | ".join(str(cell) for cell in cells) + " |")

    # Print both steps of every corner
    print("\nPer step: times in ns, off-gate peak and minimum and common-source sag in V")
    for corner in chosen:
        values = results[corner.name]
        for weight in WEIGHTS:
            for number in STEPS:
                tag = f"{weight}_{number}"
                print(f"  {corner.name} {weight} LSB step {number}: fall {values['fall_' + tag] * 1e9:.3f} "
                      f"half {values['half_' + tag] * 1e9:.4f} transfer {values['transfer_' + tag] * 1e9:.3f} "
                      f"settle {values['settle_' + tag] * 1e9:.3f} peak {values['peak_' + tag]:.3f} "
                      f"minimum {values['trough_' + tag]:.3f} "
                      f"sag {values[f'common_{weight}'] - values['floor_' + tag]:.3f}")

    # Print the 50/50 skew between the weights
    print("\n| Corner | Step | 50/50, 1 / 32 LSB (ps) | Skew (ps) | Off-going gate at mid-swing, 1 / 32 LSB (ps) "
          "| On-going gate at mid-swing, 1 / 32 LSB (ps) |")
    print("|---|---|---|---|---|---|")
    for corner in chosen:
        values = results[corner.name]
        for number in STEPS:
            skew = values[f"half_1_{number}"] - values[f"half_32_{number}"]
            flag = "" if abs(skew) <= SKEW_LIMIT else " (over 20 ps)"
            print(f"| {corner.name} | {number} | {both(values, 'half', number)} | {skew * 1e12:+.1f}{flag} "
                  f"| {both(values, 'gate_off', number)} | {both(values, 'gate_on', number)} |")
    print(f"\nsrd_fall: done in {time.monotonic() - start:.0f} s", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
