# Build netlists and layouts
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from penvane.cells import CELLS
from penvane.dac.assembly import DAC8
from penvane.kit import Kit

DONE = "penvane: layout written"


class BuildError(RuntimeError):
    pass


def write_netlist(cell, folder):
    path = Path(folder) / "spice" / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cell.spice())
    return path


def write_layout(cell, folder):
    """Run the cell's Magic script in a run folder of its own and collect the GDS."""
    folder = Path(folder).resolve()
    script = folder / "tcl" / f"{cell.name}.tcl"
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(cell.tcl())

    run = folder / "magic" / cell.name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    magic = shutil.which("magic")
    if magic is None:
        raise BuildError("magic is not on PATH")
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(Kit(cell.kit).magicrc), str(script)]
    result = subprocess.run(command, cwd=run, capture_output=True, text=True, timeout=600,
                            stdin=subprocess.DEVNULL)
    (run / "magic.log").write_text(result.stdout + result.stderr)
    gds = run / f"{cell.name}.gds"
    if result.returncode != 0 or DONE not in result.stdout or not gds.is_file():
        raise BuildError(f"magic did not finish {cell.name}; see {run / 'magic.log'}")

    target = folder / "gds" / f"{cell.name}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(gds, target)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write every cell's netlist and layout")
    parser.add_argument("--out", default="build")
    parser.add_argument("--netlists-only", action="store_true")
    parser.add_argument("cells", nargs="*")
    options = parser.parse_args(argv)

    names = options.cells or sorted(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"unknown cells: {', '.join(unknown)}")

    for name in names:
        cell = CELLS[name]
        print(f"netlist {write_netlist(cell, options.out)}", flush=True)
        if not options.netlists_only:
            print(f"layout  {write_layout(cell, options.out)}", flush=True)

    # Write the DAC netlist with every full build, as the DAC has no layout yet
    if not options.cells:
        print(f"netlist {write_netlist(DAC8, options.out)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
