# Step testbench cost trial
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from penvane.kit import Kit
from penvane.measure import step
from penvane.measure.raw import MeasureError, read_traces

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "step.sp"
NETLIST = ROOT / "views" / "spice" / "dac8.spice"
LIMITS = ROOT / "signoff" / "dac8.limits.toml"
FOLDER = ROOT / "build" / "trials" / "step_cost"
WORKERS = 2

# Start-up file of the sign-off's own ngspice runs, so that the trial runs in the same mode
STARTUP = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

SAVED = "v(outp) v(outn) v(clk)"

# Set-ups: maximum step, run end, options and saved traces ("all" keeps every node)
REFERENCE = "ref_5p"
CHOSEN = "gear_50p_klu"
GEAR = ["method=gear"]
SETUPS = {
    "ref_5p": {"step": "5p", "end": "40n", "options": [], "save": "all"},
    "trap_10p": {"step": "10p", "end": "32n", "options": [], "save": SAVED},
    "trap_20p": {"step": "20p", "end": "32n", "options": [], "save": SAVED},
    "trap_30p": {"step": "30p", "end": "32n", "options": [], "save": SAVED},
    "trap_50p": {"step": "50p", "end": "32n", "options": [], "save": SAVED},
    "trap_100p": {"step": "100p", "end": "32n", "options": [], "save": SAVED},
    "trap_200p": {"step": "200p", "end": "32n", "options": [], "save": SAVED},
    "gear_20p": {"step": "20p", "end": "32n", "options": GEAR, "save": SAVED},
    "gear_30p": {"step": "30p", "end": "32n", "options": GEAR, "save": SAVED},
    "gear_50p": {"step": "50p", "end": "32n", "options": GEAR, "save": SAVED},
    "gear_70p": {"step": "70p", "end": "32n", "options": GEAR, "save": SAVED},
    "gear_100p": {"step": "100p", "end": "32n", "options": GEAR, "save": SAVED},
    "trap_200p_trtol1": {"step": "200p", "end": "32n", "options": ["trtol=1"], "save": SAVED},
    "gear_200p_trtol1": {"step": "200p", "end": "32n", "options": GEAR + ["trtol=1"], "save": SAVED},
    "gear_50p_reltol2m": {"step": "50p", "end": "32n", "options": GEAR + ["reltol=2e-3"], "save": SAVED},
    "gear_50p_all": {"step": "50p", "end": "32n", "options": GEAR, "save": "all"},
    "gear_50p_40n": {"step": "50p", "end": "40n", "options": GEAR, "save": SAVED},
    "gear_50p_klu": {"step": "50p", "end": "32n", "options": GEAR + ["klu"], "save": SAVED},
    "gear_70p_klu": {"step": "70p", "end": "32n", "options": GEAR + ["klu"], "save": SAVED},
}

# Figures compared with the reference, and the largest difference allowed (ns)
COMPARED = ("settle_ns", "latency_ns")
TOLERANCE_NS = 0.05

STATISTICS = {
    "iterations": r"Transient iterations\s*=\s*(\d+)",
    "points": r"Transient timepoints\s*=\s*(\d+)",
    "rejected": r"Rejected timepoints\s*=\s*(\d+)",
}


class TrialError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {item["name"]: item for item in tomllib.load(handle)["corner"]}


def bench_setup():
    """Maximum step, run end, options and saved traces of the committed bench deck."""
    text = BENCH.read_text()
    tran = re.search(r"^tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$", text, re.M)
    if not tran or tran.group(1) != tran.group(3):
        raise TrialError("the bench has no tran line with its step equal to its maximum step")
    save = re.search(r"^save\s+(.+?)\s*$", text, re.M)
    options = [line.split(None, 1)[1].strip() for line in text.splitlines() if line.lower().startswith(".option")]
    return {"step": tran.group(1), "end": tran.group(2), "options": options,
            "save": save.group(1) if save else "all"}


def bench_body():
    """The bench deck without its title, options and control block."""
    lines = BENCH.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".control":
            break
        if not line.lower().startswith(".option"):
            body.append(line)
    return "\n".join(body)


def deck(setup, corner):
    """A stand-alone deck of one set-up at one corner, with the sign-off's header and the schematic."""
    header = Kit().header(corner["process"], corner["temp"]) + f".param vdd={corner['vdd']}\n"
    options = "".join(f".option {option}\n" for option in setup["options"])
    save = "" if setup["save"] == "all" else f"save {setup['save']}\n"
    return (f"step cost trial\n{header}.include {NETLIST}\n{bench_body()}\n{options}"
            f".control\nset num_threads=1\n{save}tran {setup['step']} {setup['end']} 0 {setup['step']}\n"
            f"rusage all\nwrite {step.RAW}\n.endc\n.end\n")


def setup_saves_all(text):
    return not re.search(r"^save ", text, re.M)


def statistics(log):
    found = {}
    for name, pattern in STATISTICS.items():
        match = re.search(pattern, log)
        if not match:
            raise TrialError(f"the log has no {name}")
        found[name] = int(match.group(1))
    return found


def run(name, corner_name, text, folder):
    """Run one deck, or reuse its earlier result if the deck is unchanged."""
    folder = folder / f"{name}_{corner_name}"
    result_path = folder / "result.json"
    if result_path.is_file() and (folder / "run.sp").read_text() == text:
        result = json.loads(result_path.read_text())
        print(f"{name} at {corner_name}: kept from {folder}", flush=True)
        return result

    # Start each run afresh in its own folder
    if folder.exists():
        shutil.rmtree(folder)
    startup = folder / "init"
    startup.mkdir(parents=True)
    (startup / ".spiceinit").write_text(STARTUP)
    (folder / "run.sp").write_text(text)
    print(f"{name} at {corner_name}: running", flush=True)

    # Time the ngspice process alone with its own resource usage
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=os.environ | {"SPICE_USERINIT_DIR": str(startup)})
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text_log = (folder / "run.log").read_text()
    if process.returncode != 0:
        raise TrialError(f"{name} at {corner_name}: ngspice exited with {process.returncode}")
    for line in text_log.splitlines():
        if line.lower().startswith("error"):
            raise TrialError(f"{name} at {corner_name}: {line.strip()}")

    try:
        figures = step.step_figures(read_traces(folder / step.RAW, step.TRACES))
    except MeasureError as error:
        raise TrialError(f"{name} at {corner_name}: {error}") from None
    result = {"cpu_s": usage.ru_utime + usage.ru_stime, **statistics(text_log), **figures}
    result_path.write_text(json.dumps(result, indent=1))

    # Drop the large raw files of runs that keep every node
    if setup_saves_all(text):
        (folder / step.RAW).unlink()
    print(f"{name} at {corner_name}: settle {figures['settle_ns']:.4f} ns, latency {figures['latency_ns']:.4f} ns, "
          f"{result['cpu_s']:.1f} CPU s, {result['iterations']} iterations", flush=True)
    return result


def table(results, names, corner_names):
    """Markdown table of every set-up against the reference."""
    lines = ["| Set-up | Corner | settle_ns | latency_ns | settle_outp_ns | Δ settle (ns) | Δ latency (ns) "
             "| CPU s | Newton iterations | Time points | Rejected |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        for corner_name in corner_names:
            result = results[name, corner_name]
            reference = results[REFERENCE, corner_name]
            deltas = [result[figure] - reference[figure] for figure in COMPARED]
            lines.append(f"| `{name}` | {corner_name} | {result['settle_ns']:.4f} | {result['latency_ns']:.4f} "
                         f"| {result['settle_outp_ns']:.4f} | {deltas[0]:+.4f} | {deltas[1]:+.4f} "
                         f"| {result['cpu_s']:.1f} | {result['iterations']} | {result['points']} "
                         f"| {result['rejected']} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Cost trial of the step testbench")
    parser.add_argument("--out", type=Path, default=FOLDER)
    parser.add_argument("--setups", default=",".join(SETUPS))
    parser.add_argument("--corners", default="tt,ss_cold")
    arguments = parser.parse_args()

    # Check the requested set-ups and corners
    known = corners()
    names = arguments.setups.split(",")
    corner_names = arguments.corners.split(",")
    unknown = [name for name in names if name not in SETUPS] + [name for name in corner_names if name not in known]
    if unknown:
        print(f"step_cost: unknown set-up or corner {unknown[0]}", file=sys.stderr)
        return 2
    if REFERENCE not in names:
        names.insert(0, REFERENCE)

    # Check that the bench runs the chosen set-up
    if bench_setup() != SETUPS[CHOSEN]:
        print(f"step_cost: the bench runs {bench_setup()}, not the chosen {CHOSEN}", file=sys.stderr)
        return 1
    print(f"the bench runs the chosen set-up {CHOSEN}", flush=True)

    # Run every set-up at every corner, two ngspice processes at a time
    jobs = [(name, corner_name, deck(SETUPS[name], known[corner_name])) for name in names
            for corner_name in corner_names]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(lambda job: run(*job, arguments.out), jobs))
    results = {(name, corner_name): outcome for (name, corner_name, _), outcome in zip(jobs, outcomes)}

    # Print the comparison and the set-ups that hold the tolerance at every corner
    print(table(results, names, corner_names))
    for name in names:
        worst = max(abs(results[name, corner][figure] - results[REFERENCE, corner][figure])
                    for corner in corner_names for figure in COMPARED)
        verdict = "holds" if worst <= TOLERANCE_NS else "misses"
        print(f"{name}: largest difference {worst:.4f} ns, {verdict} {TOLERANCE_NS} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
