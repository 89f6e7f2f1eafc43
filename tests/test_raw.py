# Raw file reading shared by the post scripts
import numpy as np
import pytest

from penvane.measure.raw import MeasureError, read_raw, read_traces
from penvane.sim import ngspice

DECK = """raw: divider under a swept source
.subckt divider top bottom
rupper top cs 1k
rlower cs bottom 3k
.ends
xdut out 0 divider
vout out 0 dc 1 ac 1
vref refin 0 2
rref refin 0 2k
.control
set num_threads=1
dc vout 0 2 0.5
write sweep.raw v(out) i(vout) i(vref) v(xdut.cs)
ac lin 1 1 1
write ac.raw v(out) i(vout)
.endc
.end
"""


def write_raw(path, plots):
    """Write ngspice binary plots, each a (name, {trace: values}) pair."""
    with open(path, "wb") as file:
        for name, traces in plots:
            values = [np.asarray(wave) for wave in traces.values()]
            complex_ = any(np.iscomplexobj(wave) for wave in values)
            data = np.array(values, dtype=complex if complex_ else float).T
            lines = ["Title: handwritten", "Date: none", "Command: ngspice-45",
                     f"Plotname: {name}", f"Flags: {'complex' if complex_ else 'real'}",
                     f"No. Variables: {len(traces)}", f"No. Points: {len(values[0])}",
                     "Variables:"]
            for index, trace in enumerate(traces):
                kind = "current" if trace.startswith("i(") else "voltage"
                lines.append(f"\t{index}\t{trace}\t{kind}")
            lines.append("Binary:")
            file.write(("\n".join(lines) + "\n").encode())
            file.write(np.ascontiguousarray(data).tobytes())


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    ngspice.run(DECK, folder, "divider")
    return folder


def test_ngspice_sweep_reads_with_its_trace_names(divider):
    names = ["v(v-sweep)", "v(out)", "i(vout)", "i(vref)", "v(xdut.cs)"]
    traces = read_traces(divider / "sweep.raw", names)
    print(f"sweep of {traces['v(out)'].size} points, i(vout) from {traces['i(vout)'][0]} A")
    assert traces["v(v-sweep)"] == pytest.approx([0, 0.5, 1, 1.5, 2])
    assert traces["v(out)"] == pytest.approx([0, 0.5, 1, 1.5, 2])
    assert traces["i(vout)"] == pytest.approx([0, -0.125e-3, -0.25e-3, -0.375e-3, -0.5e-3])
    assert traces["i(vref)"] == pytest.approx([-1e-3] * 5)
    assert traces["v(xdut.cs)"] == pytest.approx([0, 0.375, 0.75, 1.125, 1.5])


def test_ngspice_ac_point_is_complex(divider):
    traces = read_traces(divider / "ac.raw", ["frequency", "v(out)", "i(vout)"])
    print(f"ac point at {traces['frequency']} Hz, i(vout) = {traces['i(vout)']} A")
    assert traces["frequency"].real == pytest.approx([1])
    assert traces["i(vout)"] == pytest.approx([-0.25e-3 + 0j])


def test_trace_names_ignore_case(divider):
    traces = read_traces(divider / "sweep.raw", ["V(XDUT.CS)"])
    assert traces["V(XDUT.CS)"][-1] == pytest.approx(1.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_traces(tmp_path / "sweep.raw", ["v(out)"])


def test_missing_trace_fails(divider):
    with pytest.raises(MeasureError, match=r"no trace v\(outp\)"):
        read_traces(divider / "sweep.raw", ["v(out)", "v(outp)"])


@pytest.mark.parametrize("content", [
    b"", b"garbage\n", b"Title: x\nNo. Points: 3\nBinary:\n\x00\x01",
])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "sweep.raw"
    path.write_bytes(content)
    with pytest.raises(MeasureError, match="unreadable"):
        read_traces(path, ["v(out)"])


def test_truncated_file_fails(divider, tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_bytes((divider / "sweep.raw").read_bytes()[:-12])
    with pytest.raises(MeasureError, match="unreadable"):
        read_traces(path, ["v(out)", "v(xdut.cs)"])


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_non_finite_sample_fails(tmp_path, bad):
    path = tmp_path / "sweep.raw"
    traces = {"v(v-sweep)": [0.5, 1.0, 1.5], "v(out)": [0.5, 1.0, 1.5],
              "i(vout)": [-1.0, bad, -1.0]}
    write_raw(path, [("DC transfer characteristic", traces)])
    assert read_traces(path, ["v(out)"])["v(out)"] == pytest.approx([0.5, 1.0, 1.5])
    with pytest.raises(MeasureError, match=f"i\\(vout\\) is {bad} at point 1"):
        read_traces(path, ["v(out)", "i(vout)"])


def test_non_finite_complex_sample_fails(tmp_path):
    path = tmp_path / "ac.raw"
    write_raw(path, [("AC Analysis", {"frequency": [1 + 0j], "i(voutp)": [complex(1, np.nan)]})])
    with pytest.raises(MeasureError, match="i\\(voutp\\) is"):
        read_traces(path, ["i(voutp)"])


def test_empty_plot_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    write_raw(path, [("DC transfer characteristic", {"v(v-sweep)": [], "v(out)": []})])
    with pytest.raises(MeasureError):
        read_traces(path, ["v(out)"])


def test_second_plot_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    plot = ("DC transfer characteristic", {"v(v-sweep)": [0.5, 1.0], "v(out)": [0.5, 1.0]})
    write_raw(path, [plot])
    assert read_raw(path).get_nr_plots() == 1
    write_raw(path, [plot, plot])
    with pytest.raises(MeasureError, match="2 plots"):
        read_traces(path, ["v(out)"])
