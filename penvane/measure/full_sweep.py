# Full code sweep of the DAC
import argparse
import sys
import tomllib
from pathlib import Path

from penvane.kit import Kit, KitError
from penvane.measure import linearity
from penvane.measure.raw import MeasureError
from penvane.sim import ngspice

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "dac8.limits.toml"
NETLIST = ROOT / "views" / "spice" / "dac8.spice"

FULL_RAW = "full.raw"
ALL_CODES = tuple(range(linearity.CODES))
FIGURES = ("dnl_untrimmed_lsb", "inl_untrimmed_lsb", "carry_error_lsb", "full_scale_check_lsb", "full_scale_ua")


def specification(path=LIMITS):
    """Corners and the carry consistency limit of the DAC's specification."""
    data = tomllib.loads(Path(path).read_text())
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    limits = [row["max"] for row in data.get("spec", []) if row.get("name") == "carry_consistency"]
    if not corners or len(limits) != 1:
        raise MeasureError(f"{path} holds no corners or no single carry_consistency limit")
    return corners, float(limits[0])


def sweeps():
    """The bench's sweep, then every code, in one ngspice process."""
    return ((linearity.RAW, linearity.SWEEP_CODES), (FULL_RAW, ALL_CODES))


def superposition_error(points):
    """Largest distance of the swept outputs from the superposed ones (LSB), and its code."""
    rebuilt = linearity.superposed(points)
    lsb = linearity.average_lsb(linearity.outputs(points))
    worst = max(points, key=lambda code: abs(points[code] - rebuilt[code]))
    return abs(points[worst] - rebuilt[worst]) / lsb, worst


def compare(folder):
    """Figures of the full sweep and of the bench's sweep, and superposition over every code."""
    folder = Path(folder)
    bench, _ = linearity.read_sweep(folder / linearity.RAW)
    full, _ = linearity.read_sweep(folder / FULL_RAW, ALL_CODES)
    error, worst = superposition_error(full)
    return {"full": linearity.static_figures(full), "bench": linearity.static_figures(bench),
            "superposition_error_lsb": error, "worst_code": worst}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep every code of dac8 and check superposition")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, help="mismatch sample with this seed (default: no mismatch)")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=Path("build") / "full_sweep")
    options = parser.parse_args(argv)

    try:
        corners, limit = specification()
        if options.corner not in corners:
            raise MeasureError(f"no corner {options.corner!r} (known: {', '.join(corners)})")
        corner = corners[options.corner]
        if not options.netlist.is_file():
            raise MeasureError(f"{options.netlist} is not a file")
        name = options.corner if options.seed is None else f"{options.corner}_seed{options.seed}"
        folder = (options.out / name).resolve()
        folder.mkdir(parents=True, exist_ok=True)

        # Write the corner's models and supply. The typical resistor and capacitor models serve every
        # corner, because the DAC's netlist holds no kit resistors or capacitors.
        header = folder / "header.spice"
        header.write_text(Kit().header(corner["process"], corner["temp"], mismatch=options.seed is not None,
                                       seed=options.seed) + f".param vdd={corner['vdd']}\n")
        print(f"full sweep: {name}, {options.netlist}, 17 codes then 256 codes in {folder}", flush=True)
        deck = linearity.deck(header, options.netlist.resolve(), corner["vdd"], sweeps())
        linearity.simulate(deck, folder)
        result = compare(folder)
    except (MeasureError, KitError, ngspice.SimulationError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"full sweep: {error}", file=sys.stderr)
        return 1

    print(f"{'figure':<22}{'256 codes':>14}{'17 codes':>14}{'difference':>14}")
    for figure in FIGURES:
        full, bench = result["full"][figure], result["bench"][figure]
        print(f"{figure:<22}{full:>14.6g}{bench:>14.6g}{bench - full:>14.3g}")
    error = result["superposition_error_lsb"]
    print(f"superposition_error_lsb = {error:.6g} (code {result['worst_code']})")

    # Hold every code to the carry consistency limit, since the bench trusts superposition between its codes
    if error > limit:
        print(f"full sweep: superposition is off by {error:.3g} LSB at code {result['worst_code']}, "
              f"more than {limit} LSB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
