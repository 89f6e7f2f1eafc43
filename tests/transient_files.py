# Synthetic transient runs for the post script tests
import numpy as np


def write_raw(path, traces):
    """Write a real ngspice binary transient with the given traces, time first."""
    data = np.array([np.asarray(wave, dtype=float) for wave in traces.values()]).T
    lines = ["Title: synthetic run", "Date: none", "Command: ngspice-45", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(traces)}", f"No. Points: {data.shape[0]}", "Variables:"]
    for index, name in enumerate(traces):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode() + np.ascontiguousarray(data).tobytes())


def run_post(main, folder, monkeypatch, capsys):
    """Run a post script's main in folder, echo what it printed, and return its status and output."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = main()
    output = capsys.readouterr()
    print(output.out + output.err, end="")
    return status, output
