# Sizing runs and reports
import os
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from penvane.sim import ngspice

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "cells.limits.toml"
REPORTS = ROOT / "doc" / "sizing"

# Two workers unless PENVANE_WORKERS says otherwise
WORKERS = int(os.environ.get("PENVANE_WORKERS", "2"))


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners():
    """The sign-off corners, read from the locked limits."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return [Corner(item["name"], item["process"], float(item["vdd"]), float(item["temp"]))
            for item in limits["corner"]]


def run_all(jobs, folder, workers=WORKERS):
    """Run (name, deck) jobs in batch ngspice, each in a folder of its own, and return their logs by name."""
    folder = Path(folder)
    names = [name for name, _ in jobs]
    if len(set(names)) != len(names):
        raise ValueError("every job needs a name of its own")

    def one(job):
        name, deck = job
        return name, ngspice.run(deck, folder / name, name)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return dict(pool.map(one, jobs))


class Report:
    """A generated Markdown report that names the run that made it."""

    def __init__(self, name, title):
        self.name = name
        self.title = title
        self.lines = []
        self.start = time.monotonic()

    def add(self, *lines):
        self.lines.extend(lines)

    def table(self, header, rows):
        self.lines.append("| " + " | ".join(header) + " |")
        self.lines.append("|" + "---|" * len(header))
        for row in rows:
            self.lines.append("| " + " | ".join(str(cell) for cell in row) + " |")
        self.lines.append("")

    def text(self, workers=WORKERS):
        seconds = time.monotonic() - self.start
        stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        head = [f"# {self.title}", "",
                f"This page is written by `python -m penvane.sizing.{self.name}` (part of `make sizing`), "
                f"run on {stamp} with {workers} workers in {seconds:.0f} s. Do not edit it by hand.", ""]
        return "\n".join(head + self.lines).rstrip() + "\n"

    def write(self, folder=REPORTS, workers=WORKERS):
        path = Path(folder) / f"{self.name}.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text(workers))
        print(f"{self.name}: wrote {path}", flush=True)
        return path
