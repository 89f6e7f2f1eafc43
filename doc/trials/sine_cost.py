# Transient cost trial of the sine
import argparse
import importlib.util
import json
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from penvane.kit import Kit
from penvane.measure import sine
from penvane.measure.raw import MeasureError

spec = importlib.util.spec_from_file_location("make_sine", ROOT / "benches" / "make_sine.py")
make_sine = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_sine)
Setup = make_sine.Setup

NETLIST = ROOT / "views" / "spice" / "dac8.spice"
LIMITS = ROOT / "signoff" / "dac8.limits.toml"

# The sign-off's own start-up file
STARTUP = "set ngbehavior=hsa\nset num_threads=1\n"

# Agreement with the reference that a set-up must keep (dB, dB, fraction)
SFDR_TOLERANCE_DB = 0.3
DISTORTION_TOLERANCE_DB = 2.0
IDD_TOLERANCE = 0.005

REFERENCE = Setup(settling=3, trtol=None, klu=False, max_step=5e-12)
CHOSEN = Setup()

# Every set-up tried, in the order of the record
SETUPS = {
    "reference": REFERENCE,
    "chosen": CHOSEN,
    "chosen_sparse": replace(CHOSEN, klu=False),
    "settling_0": replace(CHOSEN, settling=0),
    "settling_2": replace(CHOSEN, settling=2),
    "trtol_7": replace(CHOSEN, trtol=None),
    "trtol_30": replace(CHOSEN, trtol=30),
    "reltol_1e-3": replace(CHOSEN, reltol=1e-3),
    "chgtol_1e-13": replace(CHOSEN, chgtol=1e-13),
    "step_200p": replace(CHOSEN, max_step=200e-12),
    "step_300p": replace(CHOSEN, max_step=300e-12),
    "step_1n": replace(CHOSEN, max_step=1e-9),
    "abstol_1e-11": replace(CHOSEN, options=("abstol=1e-11",)),
    "vntol_1e-5": replace(CHOSEN, options=("vntol=1e-5",)),
    "trapezoidal": replace(CHOSEN, method="trap"),
    "save_all": replace(CHOSEN, saved=()),
}

# Size above which a measured raw file is deleted (bytes)
LARGE_RAW = 50e6

STATISTICS = {"total_iterations": "Total iterations", "transient_iterations": "Transient iterations",
              "timepoints": "Transient timepoints", "rejected": "Rejected timepoints",
              "analysis_s": "Total analysis time (seconds)"}

print_lock = threading.Lock()


def report(text):
    with print_lock:
        print(text, flush=True)


def corners():
    """Corners of the DAC's locked limits, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner):
    """Model includes, temperature and supply exactly as the sign-off writes them for one corner."""
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    text = Kit().header(corner["process"], corner["temp"], seed=1)
    text = text.replace("parameters_res_nom", f"parameters_res_{'nom' if res == 'typical' else res}")
    text = text.replace("parameters_cap_nom", f"parameters_cap_{'nom' if cap == 'typical' else cap}")
    text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text + f".param vdd={corner['vdd']}\n.include {NETLIST}\n"


def deck(setup, corner):
    title, body = make_sine.deck(replace(setup, statistics=True)).split("\n", 1)
    return f"{title}\n{header(corner)}{body}"


def statistics(log):
    found = {}
    for key, label in STATISTICS.items():
        match = re.search(rf"^{re.escape(label)}\s*=\s*(\S+)", log, re.M)
        if match:
            found[key] = float(match.group(1))
    return found


def simulate(name, setup, corner, folder):
    """Run one set-up at one corner unless its folder already holds a finished run."""
    done = folder / "run.json"
    if done.is_file():
        return json.loads(done.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(STARTUP)
    (folder / "run.sp").write_text(deck(setup, corner))
    report(f"{name} {corner['name']}: started in {folder}")

    # Take the CPU time of this ngspice alone, as several run at once
    started = time.monotonic()
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "run.log").read_text(errors="replace")
    result = {"setup": name, "corner": corner["name"], "exit": process.returncode,
              "cpu_s": usage.ru_utime + usage.ru_stime, "wall_s": time.monotonic() - started,
              "failed": [line for line in text.splitlines() if re.match(r"\s*error|.*timestep too small", line, re.I)],
              **statistics(text), "settings": {key: str(value) for key, value in asdict(setup).items()}}
    done.write_text(json.dumps(result, indent=1))
    report(f"{name} {corner['name']}: exit {result['exit']}, {result['cpu_s']:.0f} CPU s, "
           f"{result.get('total_iterations', float('nan')):.0f} iterations")
    return result


def evaluate(run, setup, folder):
    """Figures of one finished run, or the reason it has none."""
    if run["exit"] != 0 or run["failed"]:
        return {"error": "; ".join(run["failed"]) or f"ngspice exited with {run['exit']}"}
    raw = folder / "sine.raw"
    kept = folder / "figures.json"
    if not raw.is_file() and kept.is_file():
        return json.loads(kept.read_text())
    try:
        figures = sine.figures(sine.read_record(raw), setup.settling)
    except MeasureError as error:
        return {"error": str(error)}
    kept.write_text(json.dumps(figures, indent=1))

    # Drop the raw file of a run that saved every node, once measured
    if raw.stat().st_size > LARGE_RAW:
        raw.unlink()
    return figures


def verdict(figures, reference):
    """Whether a run keeps every figure within its tolerance of the reference, and the differences."""
    if "error" in figures:
        return "failed", {}
    differences = {"sfdr": figures["sfdr_db"] - reference["sfdr_db"],
                   "distortion": figures["distortion_dbc"] - reference["distortion_dbc"],
                   "idd": figures["idd_ma"] / reference["idd_ma"] - 1,
                   "ripple": figures["vcas_ripple_mv"] - reference["vcas_ripple_mv"]}
    kept = (abs(differences["sfdr"]) <= SFDR_TOLERANCE_DB
            and abs(differences["distortion"]) <= DISTORTION_TOLERANCE_DB
            and abs(differences["idd"]) <= IDD_TOLERANCE)
    return "kept" if kept else "moved", differences


def table(results):
    """Markdown rows of every run against the reference at its corner."""
    order = list(SETUPS)
    results = dict(sorted(results.items(), key=lambda item: (order.index(item[0][0]), item[0][1] != "tt")))
    rows = ["| Set-up | Corner | CPU s | Newton iterations | Time points | sfdr_db | distortion_dbc | idd_ma "
            "| vcas_ripple_mv | Settled ripple (mV) | Against the reference |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (name, corner), run in results.items():
        figures = run["figures"]
        reference = results.get(("reference", corner), {}).get("figures", {})
        common = f"| {name} | {corner} | {run['cpu_s']:.0f} | {run.get('total_iterations', 0):.0f} " \
                 f"| {run.get('timepoints', 0):.0f} "
        if "error" in figures:
            rows.append(common + f"| | | | | | failed: {figures['error'][:80]} |")
            continue
        if name == "reference" or not reference or "error" in reference:
            note = "" if name == "reference" else "no reference"
        else:
            state, difference = verdict(figures, reference)
            note = (f"{state}: {difference['sfdr']:+.2f} dB, {difference['distortion']:+.2f} dB, "
                    f"{difference['idd'] * 100:+.3f} %, {difference['ripple']:+.2f} mV")
        rows.append(common + f"| {figures['sfdr_db']:.2f} | {figures['distortion_dbc']:.2f} "
                    f"| {figures['idd_ma']:.4f} | {figures['vcas_ripple_mv']:.2f} "
                    f"| {figures['vcas_settled_ripple_mv']:.2f} | {note} |")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description="Cost trial of the sine bench against a 5 ps reference")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "trials" / "sine")
    parser.add_argument("--setups", default=",".join(SETUPS))
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    known = corners()
    names = arguments.setups.split(",")
    chosen = arguments.corners.split(",")
    for name in names:
        if name not in SETUPS:
            parser.error(f"unknown set-up {name}; known: {', '.join(SETUPS)}")
    for corner in chosen:
        if corner not in known:
            parser.error(f"unknown corner {corner}; known: {', '.join(known)}")

    # Run every set-up at every corner, the given number at once
    jobs = [(name, corner) for name in names for corner in chosen]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = list(pool.map(lambda job: simulate(job[0], SETUPS[job[0]], known[job[1]],
                                                  arguments.runs / f"{job[0]}_{job[1]}"), jobs))

    # Measure each run and compare it with the reference at its corner
    results = {}
    for (name, corner), run in zip(jobs, runs):
        run["figures"] = evaluate(run, SETUPS[name], arguments.runs / f"{name}_{corner}")
        results[(name, corner)] = run
    for corner in chosen:
        if ("reference", corner) not in results:
            folder = arguments.runs / f"reference_{corner}"
            if (folder / "run.json").is_file():
                run = json.loads((folder / "run.json").read_text())
                run["figures"] = evaluate(run, REFERENCE, folder)
                results[("reference", corner)] = run
    print(table(results))


if __name__ == "__main__":
    main()
