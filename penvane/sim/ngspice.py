# ngspice batch runs
import os
import re
import shutil
import subprocess
from pathlib import Path

ECHO = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name="run", timeout=900, environment=None):
    """Run one deck in batch mode in its own folder and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    result = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout, stdin=subprocess.DEVNULL,
                            env=None if environment is None else os.environ | environment)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}; see {folder / name}.log")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "could not find a valid modelname" in lowered:
            raise SimulationError(f"ngspice: {line.strip()}")
    return log


def figures(log, names):
    """Values echoed as 'name = number', each exactly once."""
    found = {}
    for line in log.splitlines():
        match = ECHO.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        key, text = match.groups()
        if key in found:
            raise SimulationError(f"{key} is printed twice")
        try:
            found[key] = float(text)
        except ValueError:
            raise SimulationError(f"{key} is not a number: {text!r}") from None
    missing = [key for key in names if key not in found]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing)}")
    return found
