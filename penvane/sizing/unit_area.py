# Unit source area
import math
import sys
import time
from dataclasses import dataclass

import numpy as np

from penvane.kit import Kit
from penvane.sim import ngspice
from penvane.sizing import runs

DEVICE = "nfet_01v8_lvt"
CURRENT = 2.5e-6
VDS = 0.35
WIDTHS = (1.0, 1.5, 2.0, 2.5, 3.0)
LENGTHS = (2.0, 4.0, 6.0, 7.0, 8.0)
PLAN = (1.5, 6.0)
SAMPLES = 200
SIGMA_LIMIT = 0.011
MARGIN = 0.050
NEAR = 0.005

# Vth mismatch of one device in the kit's model, in V·µm
AVT = 5.456e-3

# Loop gain of the gate driver, so the drain sits within about 1 µV of VDS
GAIN = 1e6

FOLDER = runs.ROOT / "build" / "sizing" / "unit_area"

BIAS = """\
unit bias at {corner}
{header}
vref ref 0 {vds}
{units}

.control
set num_threads=1
op
{prints}
.endc
.end
"""

PAIR = """\
unit pair mismatch, W = {width} um, L = {length} um
{header}
vg g 0 {vgs}
va da 0 {vds}
vb db 0 {vds}
xa da g 0 0 sky130_fd_pr__{device} w={width} l={length}
xb db g 0 0 sky130_fd_pr__{device} w={width} l={length}

.control
set num_threads=1
{samples}
.endc
.end
"""


@dataclass(frozen=True)
class Bias:
    vgs: float
    gm_id: float
    vdsat: float


@dataclass(frozen=True)
class Candidate:
    width: float
    length: float
    sigma_unit: float
    margin: float

    @property
    def area(self):
        return self.width * self.length


def grid():
    return [(width, length) for width in WIDTHS for length in LENGTHS]


# Pure figures

def pair_sigma(first, second):
    """σ of (I1 − I2) / ((I1 + I2) / 2) over the samples, as a fraction."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size < 2:
        raise ValueError("a pair needs two equal runs of at least two samples")
    difference = (first - second) / ((first + second) / 2)
    return float(difference.std(ddof=1))


def sigma_error(sigma, samples=SAMPLES):
    """Standard error of a σ estimated from normal samples."""
    return sigma / math.sqrt(2 * (samples - 1))


def expected_pair(gm_id, area):
    """Pair σ(ΔI/I) from the kit's Vth mismatch alone."""
    return math.sqrt(2) * AVT * gm_id / math.sqrt(area)


def fit_coefficient(areas, sigmas):
    """A of σ = A / √(WL), fitted to relative residuals.

    Every σ carries the same relative error, so each size is weighted by the
    inverse of its own expected σ. The fit is then the mean of σ·√(WL).
    """
    areas = np.asarray(areas, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if areas.shape != sigmas.shape or areas.size == 0:
        raise ValueError("a fit needs one σ for every area")
    return float(np.mean(sigmas * np.sqrt(areas)))


def fitted_area(coefficient, limit=SIGMA_LIMIT):
    """Area at which the fitted pair σ, divided by √2, meets the unit limit."""
    return (coefficient / (math.sqrt(2) * limit)) ** 2


def matches(candidate, least_area, samples=SAMPLES, limit=SIGMA_LIMIT):
    # Trust the fit over a σ that sits within its own error of the limit
    if abs(candidate.sigma_unit - limit) <= sigma_error(candidate.sigma_unit, samples):
        return candidate.area >= least_area
    return candidate.sigma_unit <= limit


def passes(candidate, least_area, samples=SAMPLES, limit=SIGMA_LIMIT, margin=MARGIN):
    return candidate.margin >= margin and matches(candidate, least_area, samples, limit)


def choose(candidates, least_area, samples=SAMPLES):
    """Smallest passing area, then the widest margin, then the lowest σ."""
    passing = [item for item in candidates if passes(item, least_area, samples)]
    if not passing:
        raise ValueError("no size meets both the matching and the headroom limits")
    best = min(passing, key=lambda item: (round(item.area, 6), -item.margin, item.sigma_unit))
    return best.width, best.length


# Decks

def instance(width, length):
    return f"sky130_fd_pr__{DEVICE} w={width:g} l={length:g}"


def bias_deck(sizes, corner):
    # Hold each drain at VDS by driving its gate from the drain error
    units = []
    prints = []
    for index, (width, length) in enumerate(sizes, 1):
        units += [f"i{index} 0 d{index} {CURRENT}",
                  f"e{index} g{index} 0 d{index} ref {GAIN:g}",
                  f"xu{index} d{index} g{index} 0 0 {instance(width, length)}"]
        device = f"@m.xu{index}.msky130_fd_pr__{DEVICE}"
        prints += [f'echo "vgs_{index} = $&v(g{index})"',
                   f'echo "vds_{index} = $&v(d{index})"',
                   f'echo "id_{index} = $&{device}[id]"',
                   f'echo "gm_{index} = $&{device}[gm]"',
                   f'echo "vdsat_{index} = $&{device}[vdsat]"']
    header = Kit().header(corner.process, corner.temp, mismatch=False)
    return BIAS.format(corner=corner.name, header=header, vds=VDS, units="\n".join(units),
                       prints="\n".join(prints))


def pair_deck(width, length, vgs, offset, samples=SAMPLES):
    # Seed each sample ahead of its reset, because a seed option in the deck
    # is read again by every reset and would repeat the first draw. Write the
    # seeds out, because ngspice prints a vector of 1e6 or more rounded to
    # three digits (1.06E+06), which would give every sample the same seed.
    steps = []
    for sample in range(1, samples + 1):
        steps += [f"setseed {offset + sample}", "reset", "op",
                  f'echo "a_{sample} = $&i(va)"', f'echo "b_{sample} = $&i(vb)"']
    return PAIR.format(width=f"{width:g}", length=f"{length:g}", vgs=f"{vgs:.6f}", vds=VDS,
                       device=DEVICE, header=Kit().header(mismatch=True),
                       samples="\n".join(steps))


def seed_offset(width, length):
    # Tie the seed range to the size, so sizes draw independently and a rerun
    # of one size repeats its draw
    return 1000 * (100 * round(width * 10) + round(length * 10))


# Logs

def read_bias(log, count):
    names = [f"{kind}_{index}" for index in range(1, count + 1)
             for kind in ("vgs", "vds", "id", "gm", "vdsat")]
    values = ngspice.figures(log, names)
    biases = []
    for index in range(1, count + 1):
        current = values[f"id_{index}"]
        drain = values[f"vds_{index}"]
        if abs(current / CURRENT - 1) > 1e-3:
            raise ngspice.SimulationError(f"unit {index} carries {current:.4g} A")
        if abs(drain - VDS) > 1e-3:
            raise ngspice.SimulationError(f"unit {index} drain sits at {drain:.4g} V")
        biases.append(Bias(values[f"vgs_{index}"], values[f"gm_{index}"] / current,
                           values[f"vdsat_{index}"]))
    return biases


def read_pair(log, samples=SAMPLES):
    names = [f"{side}_{sample}" for sample in range(1, samples + 1) for side in ("a", "b")]
    values = ngspice.figures(log, names)

    # Turn the source currents into the currents the devices sink
    first = -np.array([values[f"a_{sample}"] for sample in range(1, samples + 1)])
    second = -np.array([values[f"b_{sample}"] for sample in range(1, samples + 1)])
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ngspice.SimulationError("a pair current is not finite")
    if np.any(first <= 0) or np.any(second <= 0):
        raise ngspice.SimulationError("a device of the pair does not sink current")

    # Reject a batch that repeats its draw
    if len(set(first)) < samples / 2:
        raise ngspice.SimulationError("the pair current repeats between samples")
    return first, second


# Runs

def bias_all(sizes, corners, folder, workers=runs.WORKERS):
    jobs = [(f"bias_{corner.name}", bias_deck(sizes, corner)) for corner in corners]
    logs = runs.run_all(jobs, folder, workers)
    return {corner.name: read_bias(logs[f"bias_{corner.name}"], len(sizes)) for corner in corners}


def pair_all(sizes, biases, folder, workers=runs.WORKERS, samples=SAMPLES):
    jobs = []
    for (width, length), bias in zip(sizes, biases):
        deck = pair_deck(width, length, bias.vgs, seed_offset(width, length), samples)
        jobs.append((f"pair_w{width:g}_l{length:g}", deck))
    logs = runs.run_all(jobs, folder, workers)
    return [pair_sigma(*read_pair(logs[name], samples)) for name, _ in jobs]


def nominal_corner(corners):
    for corner in corners:
        if corner.process == "tt":
            return corner
    raise ValueError("the sign-off corners hold no tt corner")


def main():
    start = time.monotonic()
    report = runs.Report("unit_area", "Unit source area")
    workers = runs.WORKERS
    kit = Kit()
    sizes = grid()
    for width, length in sizes:
        kit.check_size(DEVICE, width, length)
    corners = runs.corners()
    nominal = nominal_corner(corners)

    # Bias every size at every corner
    print(f"unit_area: bias of {len(sizes)} sizes at {len(corners)} corners", flush=True)
    biases = bias_all(sizes, corners, FOLDER, workers)
    tt = biases[nominal.name]

    # Run the pair Monte Carlo of every size at its tt gate voltage
    print(f"unit_area: {len(sizes)} pair batches of {SAMPLES} samples on {workers} workers",
          flush=True)
    sigmas = pair_all(sizes, tt, FOLDER, workers)
    for (width, length), bias, sigma in zip(sizes, tt, sigmas):
        expected = expected_pair(bias.gm_id, width * length)
        print(f"  W {width:g} L {length:g}  gm/Id {bias.gm_id:.2f}/V  sigma pair {sigma:.3%}"
              f"  expected {expected:.3%}  ratio {sigma / expected:.3f}", flush=True)

    # Fit and choose
    areas = [width * length for width, length in sizes]
    coefficient = fit_coefficient(areas, sigmas)
    expected = fit_coefficient(areas, [expected_pair(bias.gm_id, area)
                                       for bias, area in zip(tt, areas)])
    least_area = fitted_area(coefficient)
    candidates = []
    for index, (width, length) in enumerate(sizes):
        margin = min(VDS - biases[corner.name][index].vdsat for corner in corners)
        candidates.append(Candidate(width, length, sigmas[index] / math.sqrt(2), margin))
    chosen = choose(candidates, least_area)
    print(f"unit_area: A = {coefficient * 100:.3f} %·µm, expected {expected * 100:.3f} %·µm, "
          f"ratio {coefficient / expected:.3f}", flush=True)
    print(f"unit_area: fit needs {least_area:.2f} µm², chosen W {chosen[0]:g} L {chosen[1]:g}",
          flush=True)

    write_report(report, sizes, corners, biases, sigmas, coefficient, expected, candidates,
                 least_area, chosen, nominal)
    report.write(workers=workers)
    print(f"unit_area: done in {time.monotonic() - start:.0f} s", flush=True)
    return 0


# Report

def percent(value, digits=2):
    return f"{value * 100:.{digits}f}"


def write_report(report, sizes, corners, biases, sigmas, coefficient, expected, candidates,
                 least_area, chosen, nominal):
    tt = biases[nominal.name]
    index_of = {size: index for index, size in enumerate(sizes)}
    plan = candidates[index_of[PLAN]]
    picked = candidates[index_of[chosen]]
    worst = {size: min(corners, key=lambda corner: VDS - biases[corner.name][index].vdsat)
             for index, size in enumerate(sizes)}

    report.add(
        f"The unit source of `dac8` is one `{DEVICE}` that carries {CURRENT * 1e6:g} µA with its "
        f"drain held near {VDS} V by the native cascode above it. Its size must give a unit "
        f"mismatch σ(I)/I of at most {percent(SIGMA_LIMIT, 1)} %, and its drain-source voltage "
        f"must stay at least {MARGIN * 1e3:.0f} mV above the BSIM saturation voltage (vdsat) at "
        "every sign-off corner. This page sizes it on a grid of W and L.",
        "",
        "## Method",
        "",
        f"The gate voltage of each size is found at {nominal.name} ({nominal.temp:g} °C) with "
        f"{CURRENT * 1e6:g} µA forced into the drain and a high-gain source driving the gate, so "
        f"the drain settles at {VDS} V. The operating point also gives gm/Id and vdsat.",
        "",
        f"A pair of separate instances is then biased at that gate voltage with both drains at "
        f"{VDS} V, and {SAMPLES} mismatch samples are drawn in one ngspice run per size. "
        "Each size has a seed range of its own. For every sample ΔI/I = (I1 − I2) / ((I1 + I2) / 2), "
        "and σ_pair is its standard deviation. The two devices are independent, so the σ of one "
        "unit is σ_pair / √2.",
        "",
        f"Every deck and its log are kept in `{FOLDER.relative_to(runs.ROOT)}/`, one folder per "
        "deck, so you can run any of them again by hand.",
        "",
        f"The kit draws the threshold voltage of one device with σ(Vth) = {AVT * 1e3:.3f} mV·µm / √(WL), "
        "so a pair is expected near σ_pair = √2 × σ(Vth) × gm/Id. This is the Vth term of the area "
        "relation in *High-Speed Design of High-Resolution DACs*, section 4.2.6.1 (equation 4.11), "
        "in which gm/Id stands for 2 / (VGS − VT) and the β term is absent because the kit does "
        "not vary the mobility.",
        "",
        "## Matching",
        "",
    )

    rows = []
    for index, (width, length) in enumerate(sizes):
        bias = tt[index]
        area = width * length
        rows.append([f"{width:g}", f"{length:g}", f"{area:g}", f"{bias.vgs:.4f}",
                     f"{bias.gm_id:.2f}", percent(sigmas[index]),
                     percent(sigmas[index] / math.sqrt(2)), percent(sigmas[index] * math.sqrt(area)),
                     f"{sigmas[index] / expected_pair(bias.gm_id, area):.3f}"])
    report.table(["W (µm)", "L (µm)", "Area (µm²)", "VGS (V)", "gm/Id (1/V)", "σ_pair (%)",
                  "σ_unit (%)", "σ_pair × √(WL) (%·µm)", "Simulated / expected"], rows)

    report.add(
        f"With {SAMPLES} samples each σ is known to about "
        f"±{100 / math.sqrt(2 * (SAMPLES - 1)):.0f} % (one standard error).",
        "",
        "## Pelgrom fit",
        "",
        "The fit σ_pair = A / √(WL) weights every size by its own expected σ, because all of them "
        "carry the same relative error. A is then the mean of σ_pair × √(WL) over the grid. "
        "The same fit on the expected values gives the expected coefficient.",
        "",
    )
    report.table(["Quantity", "Value"], [
        ["A, simulated (%·µm)", f"{coefficient * 100:.3f}"],
        ["A, expected (%·µm)", f"{expected * 100:.3f}"],
        ["Simulated / expected", f"{coefficient / expected:.3f}"],
        [f"Area for σ_unit = {percent(SIGMA_LIMIT, 1)} % (µm²)", f"{least_area:.2f}"],
    ])
    report.add(
        "Note that at a fixed current gm/Id rises with W, which cancels most of the gain from "
        "the wider gate. σ_pair therefore follows L far more closely than WL, and σ_pair × √(WL) "
        "is not constant over the grid. A is a grid average, and its area for "
        f"{percent(SIGMA_LIMIT, 1)} % is a guide between neighbouring sizes rather than a "
        "design value.",
        "",
        "## Headroom",
        "",
        f"At each corner the gate voltage is found again for {CURRENT * 1e6:g} µA, as the mirror "
        f"would set it, and vdsat is read at VDS = {VDS} V. The table gives the margin "
        f"{VDS} V − vdsat in mV. The supply of a corner does not enter, because the drain is "
        "held by the cascode.",
        "",
    )
    rows = []
    for index, (width, length) in enumerate(sizes):
        margins = [(VDS - biases[corner.name][index].vdsat) * 1e3 for corner in corners]
        rows.append([f"{width:g}", f"{length:g}"] + [f"{value:.0f}" for value in margins]
                    + [f"{min(margins):.0f}"])
    report.table(["W (µm)", "L (µm)"] + [corner.name for corner in corners] + ["Worst"], rows)

    report.add(
        "## Choice",
        "",
        f"A size is accepted when its worst margin is at least {MARGIN * 1e3:.0f} mV and its "
        f"σ_unit is at most {percent(SIGMA_LIMIT, 1)} %. When σ_unit lies within one standard "
        "error of the limit, the simulated value cannot decide, and the size is accepted only "
        f"if its area is at least the {least_area:.2f} µm² that the fit needs. Among the accepted "
        "sizes the smallest area is chosen, and a tie goes to the wider margin.",
        "",
    )
    # List the plan and every size that meets the matching limit
    listed = sorted({plan} | {item for item in candidates if matches(item, least_area)},
                    key=lambda item: (item.area, item.width))
    rows = []
    for item in listed:
        size = (item.width, item.length)
        note = "chosen" if item == picked else "plan" if item == plan else ""
        rows.append([f"{item.width:g}", f"{item.length:g}", f"{item.area:g}",
                     percent(item.sigma_unit), f"{item.margin * 1e3:.0f}", worst[size].name,
                     "pass" if matches(item, least_area) else "fail",
                     "pass" if item.margin >= MARGIN else "fail", note])
    report.table(["W (µm)", "L (µm)", "Area (µm²)", "σ_unit (%)", "Worst margin (mV)",
                  "Worst corner", "Matching", "Headroom", "Note"], rows)

    report.add(change(plan, picked, least_area))

    # Name the smaller sizes that miss the headroom limit only narrowly
    for item in listed:
        if (matches(item, least_area) and item.area < picked.area
                and MARGIN - NEAR <= item.margin < MARGIN):
            report.add("", f"W = {item.width:g} µm, L = {item.length:g} µm meets the matching "
                           f"limit but misses the headroom limit by "
                           f"{(MARGIN - item.margin) * 1e3:.1f} mV at "
                           f"{worst[(item.width, item.length)].name}.")
    return report


def change(plan, picked, least_area):
    if (plan.width, plan.length) == (picked.width, picked.length):
        return (f"The plan's W = {plan.width:g} µm, L = {plan.length:g} µm is kept. It is the "
                "smallest size on the grid that meets both limits.")
    reasons = []
    if plan.margin < MARGIN:
        reasons.append(f"leaves only {plan.margin * 1e3:.0f} mV of headroom")
    if not matches(plan, least_area):
        reasons.append(f"gives σ_unit = {percent(plan.sigma_unit)} %")
    why = " and ".join(reasons) if reasons else "is not the smallest accepted size"
    return (f"The unit changes from W = {plan.width:g} µm, L = {plan.length:g} µm "
            f"({plan.area:g} µm²) to W = {picked.width:g} µm, L = {picked.length:g} µm "
            f"({picked.area:g} µm²), because the plan's size {why}. The chosen size gives "
            f"σ_unit = {percent(picked.sigma_unit)} % with {picked.margin * 1e3:.0f} mV of headroom "
            "at its worst corner.")


if __name__ == "__main__":
    sys.exit(main())
