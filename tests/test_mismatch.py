# Mismatch draw of the unit device
import math
import time

import numpy as np

from penvane.kit import Kit
from penvane.sim import ngspice

UNIT = "sky130_fd_pr__nfet_01v8_lvt w=1.5 l=6"
VGS = 0.74
VDS = 0.35
UNITS = 32
SAMPLES = 100
SEED = 11

# With 100 samples each σ is known to about 7 % and their ratio to about 10 %.
# A factor of 1.4 either way is over three standard errors, while one shared
# draw for 32 units would put the ratio near √32 ≈ 5.7.
TOLERANCE = 1.4

MONTE_CARLO = """\
{title}
{header}
vg g 0 {vgs}
vu du 0 {vds}
vs ds 0 {vds}
xu du g 0 0 {unit}
{source}

.control
set num_threads=1
let sample = 1
while sample <= {samples}
  setseed $&sample
  reset
  op
  echo "unit_$&sample = $&i(vu)"
  echo "source_$&sample = $&i(vs)"
  let sample = sample + 1
end
.endc
.end
"""

SAME_DRAW = """\
draw kept across alter, alterparam and reset
{header}
.param vgs={vgs}
vg g 0 {{vgs}}
vd d 0 {vds}
xu d g 0 0 {unit}

.control
set num_threads=1
set numdgt=12

op
let first = -i(vd)
print first

alter vd dc=0.6
op
let altered = -i(vd)
print altered

alterparam vgs=0.8
reset
op
let raised = -i(vd)
print raised

reset
alterparam vgs={vgs}
reset
alter vd dc={vds}
op
let final = -i(vd)
print final
.endc
.end
"""


def monte_carlo(folder, title, source):
    # Seed every sample with setseed ahead of its reset. A .option seed in the
    # deck is read again by each reset and would repeat the same draw.
    header = Kit().header(mismatch=True)
    deck = MONTE_CARLO.format(title=title, header=header, vgs=VGS, vds=VDS, unit=UNIT,
                              source=source, samples=SAMPLES)
    print(f"\n{title}: {SAMPLES} samples")
    start = time.monotonic()
    log = ngspice.run(deck, folder, "monte_carlo")
    print(f"  ran in {time.monotonic() - start:.1f} s")

    # Collect the currents of every sample
    names = [f"{kind}_{sample}" for sample in range(1, SAMPLES + 1) for kind in ("unit", "source")]
    values = ngspice.figures(log, names)
    unit = np.array([abs(values[f"unit_{sample}"]) for sample in range(1, SAMPLES + 1)])
    source = np.array([abs(values[f"source_{sample}"]) for sample in range(1, SAMPLES + 1)])

    # Reject a batch that repeats its draw or has none
    assert len(set(unit)) > SAMPLES / 2, "the unit current repeats between samples"
    assert 0.008 < spread(unit) < 0.016, f"sigma of one unit is {spread(unit):.2%}"
    return unit, source


def spread(current):
    return current.std(ddof=1) / current.mean()


def report(unit, source):
    sigma_unit = spread(unit)
    sigma_source = spread(source)
    expected = sigma_unit / math.sqrt(UNITS)
    print(f"  unit current               {unit.mean() * 1e6:.4f} uA")
    print(f"  source current / {UNITS}        {source.mean() / UNITS * 1e6:.4f} uA")
    print(f"  sigma unit                 {sigma_unit * 100:.3f} %")
    print(f"  sigma source               {sigma_source * 100:.3f} %")
    print(f"  sigma unit / sqrt({UNITS})      {expected * 100:.3f} %")
    print(f"  ratio to sigma unit / sqrt({UNITS})  {sigma_source / expected:.3f}")
    return sigma_unit, sigma_source, expected


def draw(folder, seed):
    deck = SAME_DRAW.format(header=Kit().header(mismatch=True, seed=seed), vgs=VGS, vds=VDS,
                            unit=UNIT)
    log = ngspice.run(deck, folder, f"seed_{seed}")
    return ngspice.figures(log, ["first", "altered", "raised", "final"])


def test_source_sigma_32_units(tmp_path):
    source = "\n".join(f"xs{index} ds g 0 0 {UNIT}" for index in range(1, UNITS + 1))
    unit, total = monte_carlo(tmp_path, "32 separate units", source)
    sigma_unit, sigma_source, expected = report(unit, total)

    assert 1 / TOLERANCE < sigma_source / expected < TOLERANCE


def test_m32_shares_one_draw(tmp_path):
    unit, total = monte_carlo(tmp_path, "one instance with m=32", f"xs ds g 0 0 {UNIT} m={UNITS}")
    sigma_unit, sigma_source, expected = report(unit, total)
    print(f"  ratio to sigma unit        {sigma_source / sigma_unit:.3f}")

    assert 1 / TOLERANCE < sigma_source / sigma_unit < TOLERANCE
    assert sigma_source / expected > math.sqrt(UNITS) / TOLERANCE


def test_draw_kept_across_alter_and_reset(tmp_path):
    kept = draw(tmp_path, SEED)
    other = draw(tmp_path, SEED + 1)
    print(f"\nseed {SEED}")
    for name, value in kept.items():
        print(f"  {name:<8} {value * 1e6:.9f} uA")
    print(f"seed {SEED + 1}")
    print(f"  first    {other['first'] * 1e6:.9f} uA")

    # Check that alter and alterparam reached the circuit
    assert abs(kept["altered"] / kept["first"] - 1) > 1e-3
    assert kept["raised"] > 1.2 * kept["first"]

    assert abs(kept["final"] / kept["first"] - 1) < 1e-9

    # Check that the draw depends on the seed
    assert abs(other["first"] / kept["first"] - 1) > 1e-4


RESET_AFTER_ALTER = """\
reset after alter
{header}
vg g 0 {vgs}
vd d 0 {vds}
xu d g 0 0 {unit}

.control
set num_threads=1
alter vg dc=0.8
op
let altered = -i(vd)
print altered
reset
op
let after_reset = -i(vd)
print after_reset
alter vg dc={vgs}
op
let restored = -i(vd)
print restored
.endc
.end
"""


def test_reset_undoes_alter(tmp_path):
    # A search that sets codes with alter must apply them again after every reset
    deck = RESET_AFTER_ALTER.format(header=Kit().header(mismatch=True, seed=SEED), vgs=VGS,
                                    vds=VDS, unit=UNIT)
    values = ngspice.figures(ngspice.run(deck, tmp_path, "reset_after_alter"),
                             ["altered", "after_reset", "restored"])
    for name, value in values.items():
        print(f"  {name:<12} {value * 1e6:.6f} uA")

    assert values["altered"] > 1.2 * values["restored"]
    assert abs(values["after_reset"] / values["restored"] - 1) < 1e-9
