# Latch output skew trial
import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from penvane.build import write_layout, write_netlist
from penvane.cells.driver import LATCH
from penvane.kit import DEFAULT_KIT
from penvane.primitives.logic_row import LENGTH, NMOS, PMOS, LogicRow
from penvane.sizing.runs import corners

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "trials" / "latch_skew"
VIEW = ROOT / "views" / "spice" / "latch.spice"
FIGURES = ("skew_1_ps", "skew_32_ps", "hold_ps", "delay_ps")
PRINTED = re.compile(r"^latch_tr (\w+): (.*)$", re.M)


@dataclass(frozen=True)
class TrialLatch(LogicRow):
    """A latch variant drawn under the cell name latch, with the latch's ports."""

    name: str = "latch"
    kit: str = DEFAULT_KIT

    def validate(self, kit):
        pass

    @property
    def ports(self):
        return ("d", "clk", "q", "qb", "vdd", "vss")

    def edges(self):
        return {"qb": "left", "q": "right"}


@dataclass(frozen=True)
class CommittedLatch(TrialLatch):
    """The latch before this trial: d into s1 directly, no keepers and no output pair."""

    def devices(self):
        rows = []
        for model, inverter, gate, output in ((NMOS, 0.42, 0.42, 2.0), (PMOS, 1.16, 0.84, 0.84)):
            kind, rail = ("n", "vss") if model == NMOS else ("p", "vdd")
            clock = "clk" if model == NMOS else "clkb"
            rows += [(f"id{kind}", model, inverter, LENGTH, "db", "d", rail, True),
                     (f"ic{kind}", model, inverter, LENGTH, "clkb", "clk", rail, True),
                     (f"t1{kind}", model, gate, 0.3, "s1", clock, "d", False),
                     (f"t2{kind}", model, gate, 0.3, "s2", clock, "db", False),
                     (f"o1{kind}", model, output, LENGTH, "qb", "s1", rail, True),
                     (f"o2{kind}", model, output, LENGTH, "q", "s2", rail, True)]
        return rows


@dataclass(frozen=True)
class ClockedLatch(TrialLatch):
    """Clocked inverters in place of the transmission gates, with the kept latch's keepers and output pair."""

    def devices(self):
        names = ["c2", "o1", "g1", "a1", "ic", "k1", "k2", "a2", "g2", "o2", "c1", "id"]
        rows = []
        for model in (NMOS, PMOS):
            kind, rail = ("n", "vss") if model == NMOS else ("p", "vdd")
            size = {"inverter": 0.42, "clock": 1.26, "stage": 0.84, "output": 0.84, "pair": 0.42}
            if model == PMOS:
                size = {"inverter": 1.16, "clock": 3.48, "stage": 2.32, "output": 2.32, "pair": 1.16}
            clock = "clk" if model == NMOS else "clkb"
            parts = {"id": (size["inverter"], LENGTH, "db", "d", rail, True),
                     "ic": (size["clock"], LENGTH, "clkb", "clk", rail, True),
                     "g1": (size["stage"], LENGTH, "s1", clock, f"x1{kind}", True),
                     "a1": (size["stage"], LENGTH, f"x1{kind}", "db", rail, True),
                     "a2": (size["stage"], LENGTH, f"x2{kind}", "d", rail, False),
                     "g2": (size["stage"], LENGTH, "s2", clock, f"x2{kind}", False),
                     "o1": (size["output"], LENGTH, "qb", "s1", rail, True),
                     "o2": (size["output"], LENGTH, "q", "s2", rail, True),
                     "c1": (size["pair"], LENGTH, "q", "qb", rail, True),
                     "c2": (size["pair"], LENGTH, "qb", "q", rail, True)}
            if model == PMOS:
                parts["k1"] = (0.42, LENGTH, "s1", "s2", "vdd", True)
                parts["k2"] = (0.42, LENGTH, "s2", "s1", "vdd", True)
            rows += [(f"{name}{kind}", model, *parts[name]) for name in names if name in parts]
        return rows

    def links(self):
        return ("x1n", "x1p", "x2n", "x2p")

    def gaps(self):
        return {NMOS: (5, 6)}


def placed(latch, names):
    """The latch with its devices in another order."""
    @dataclass(frozen=True)
    class Placed(type(latch)):
        def positions(self):
            return names

    return Placed(**{field: getattr(latch, field) for field in latch.__dataclass_fields__})


# Variants of the trial, each a cell named latch
VARIANTS = {
    "committed": lambda: CommittedLatch(),
    "keepers_at_end": lambda: placed(replace(LATCH, inverter_n=0.42, inverter_p=1.16, gate_p=0.84, keeper_p=0.64,
                                             pair_p=1.16, pair_length=0.15),
                                     ["id", "ib", "ic", "t1", "t2", "o1", "o2", "c1", "c2", "k1", "k2"]),
    "no_pair": lambda: replace(LATCH, pair_n=0, pair_p=0),
    "short_pair": lambda: replace(LATCH, pair_length=0.15),
    "clocked": lambda: ClockedLatch(),
    "kept": lambda: LATCH,
}


def run(variant, corner, out):
    folder = out / variant / corner
    command = ["signoff", "sim", "signoff/cells.toml", "latch_tr", "--corner", corner, "-j", "1", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / variant / f"{corner}.log").write_text(result.stdout + result.stderr)
    found = dict(PRINTED.findall(result.stdout))
    if corner not in found:
        raise RuntimeError(f"{variant} at {corner} printed no figures; see {out / variant / corner}.log")
    return dict(pair.split("=") for pair in found[corner].split(", "))


def trial(variant, names, out):
    """Build one variant in place of the committed latch and run latch_tr on its extraction at every corner."""
    cell = VARIANTS[variant]()
    print(f"latch_skew: {variant}: {cell.title()}", flush=True)
    write_netlist(cell, ROOT / "build")
    write_layout(cell, ROOT / "build")
    shutil.copyfile(ROOT / "build" / "spice" / "latch.spice", VIEW)
    (out / variant).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(names, pool.map(lambda corner: run(variant, corner, out), names)))
    for corner in names:
        row = " | ".join(results[corner][figure] for figure in FIGURES)
        print(f"| {variant} | {corner} | {row} |", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run latch_tr on the extraction of each latch variant")
    parser.add_argument("variants", nargs="*", metavar="VARIANT", help=f"any of {', '.join(VARIANTS)}, all by default")
    parser.add_argument("--out", type=Path, default=FOLDER)
    arguments = parser.parse_args(argv)
    unknown = sorted(set(arguments.variants) - set(VARIANTS))
    if unknown:
        parser.error(f"unknown variants: {', '.join(unknown)}")
    names = [corner.name for corner in corners()]
    committed = VIEW.read_text()

    # Put the committed latch back whatever happens, because the sign-off compares the views with the build
    try:
        for variant in arguments.variants or VARIANTS:
            trial(variant, names, arguments.out.resolve())
    finally:
        VIEW.write_text(committed)
        write_netlist(LATCH, ROOT / "build")
        write_layout(LATCH, ROOT / "build")
        print("latch_skew: restored the committed latch in build/ and views/", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
