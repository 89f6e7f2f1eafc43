# Delays and code table of the thermometer decoder
import re
from itertools import product
from pathlib import Path

import numpy as np
import pytest

from penvane.code_table import TableError
from penvane.measure import decoder_tr
from penvane.measure.decoder_tr import (BINARY, EDGE, HOLD, OUTPUTS, TRACES, bits, code_sequence, decoder_figures,
                                        stimulus)
from penvane.measure.raw import MeasureError
from penvane.sim import ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "decoder_tr.sp"
VDD = 1.5
SEQUENCE = code_sequence()

# Synthetic run on a 5 ps grid up to 114 ns, like the bench
TIME = np.linspace(0, 114e-9, 22801)

# Ramp of the synthetic outputs, centred on their 50 % point, and their default delays (s)
RAMP = 50e-12
DELAY = 0.4e-9
BINARY_DELAY = 0.2e-9

FIGURES = ["delay_ns", "table_errors", "binary_delay_ns", "path_skew_ns"]


def rule_table():
    return {code: {output: code >= int(output[1:]) for output in OUTPUTS} for code in range(8)}


TABLE = rule_table()


def step_of(old, new):
    """Index of the step from code old to code new."""
    return list(zip(SEQUENCE, SEQUENCE[1:])).index((old, new)) + 1


def first_landing(code):
    return SEQUENCE.index(code, 1)


def edge_middle(step):
    """50 % point of the input ramp at the start of step (s)."""
    return step * HOLD + EDGE / 2


def input_wave(position, sequence=SEQUENCE):
    points, values = [0.0], [bits(sequence[0])[position]]
    for step in range(1, len(sequence)):
        old, new = bits(sequence[step - 1])[position], bits(sequence[step])[position]
        if old != new:
            points += [step * HOLD, step * HOLD + EDGE]
            values += [old, new]
    return np.interp(TIME, points, np.array(values) * VDD)


def output_wave(levels, delays):
    """Output moving to levels[k] (V) with its ramp centred delays[k] (s) after the input edge of step k."""
    points, values = [0.0], [levels[0]]
    for step in range(1, len(levels)):
        if levels[step] != levels[step - 1]:
            middle = edge_middle(step) + delays[step]
            points += [middle - RAMP / 2, middle + RAMP / 2]
            values += [levels[step - 1], levels[step]]
    return np.interp(TIME, points, values)


def table_levels(output, table=TABLE):
    return [VDD * table[code][output] for code in SEQUENCE]


def c_levels():
    return [VDD * bits(code)[2] for code in SEQUENCE]


def pulse(first, last):
    """Unit pulse whose edges have their 50 % points at first and last (s)."""
    return np.interp(TIME, [first - RAMP / 2, first + RAMP / 2, last - RAMP / 2, last + RAMP / 2], [0, 1, 1, 0])


def bench_traces(delay=lambda output, step: DELAY, binary_delay=lambda name, step: BINARY_DELAY):
    """Every trace of a run that follows the table, with delays (s) given per output and step."""
    traces = {"time": TIME, "v(vdd)": np.full_like(TIME, VDD)}
    for position, name in enumerate("abc"):
        traces[f"v({name})"] = input_wave(position)
    for output in OUTPUTS:
        delays = [delay(output, step) for step in range(len(SEQUENCE))]
        traces[f"v({output})"] = output_wave(table_levels(output), delays)
    for name in BINARY:
        delays = [binary_delay(name, step) for step in range(len(SEQUENCE))]
        traces[f"v({name})"] = output_wave(c_levels(), delays)
    return traces


def measure(traces, table=TABLE):
    found = decoder_figures(traces, table)
    print(", ".join(f"{name} {value:.6g}" for name, value in found.items()))
    return found


def write_raw(path, traces):
    """Write a real ngspice binary transient with the given traces."""
    data = np.array([np.asarray(wave, dtype=float) for wave in traces.values()]).T
    lines = ["Title: synthetic decoder_tr", "Date: none", "Command: ngspice-45", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(traces)}", f"No. Points: {data.shape[0]}", "Variables:"]
    for index, name in enumerate(traces):
        lines.append(f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}")
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode() + np.ascontiguousarray(data).tobytes())


def run_post(folder, monkeypatch, capsys, table=TABLE):
    """Run the post script on folder, with the given table or, for None, the fixture."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if table is not None:
        monkeypatch.setattr(decoder_tr, "read_table", lambda: table)
    status = decoder_tr.main()
    output = capsys.readouterr()
    print(output.out + output.err, end="")
    return status, output


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


# Code sequence and stimulus

def test_code_sequence_steps_once_through_every_ordered_pair():
    steps = list(zip(SEQUENCE, SEQUENCE[1:]))
    print(f"{len(SEQUENCE)} codes: {' '.join(map(str, SEQUENCE))}")
    assert len(SEQUENCE) == 57
    assert SEQUENCE[0] == SEQUENCE[-1] == 0
    assert len(set(steps)) == 56
    assert set(steps) == {(old, new) for old, new in product(range(8), repeat=2) if old != new}
    assert code_sequence() == SEQUENCE


def test_stimulus_applies_the_sequence():
    text = stimulus()
    print(text)
    assert all(len(line) <= 80 for line in text.splitlines())
    joined = text.replace("\n+", "")
    for position, name in enumerate("abc"):
        match = re.search(rf"^v{name} {name} 0 pwl\(([^)]*)\)$", joined, re.MULTILINE)
        words = match.group(1).split()
        points = [float(moment) for moment in words[::2]]
        values = [VDD if word == "{vdd}" else float(word) for word in words[1::2]]
        assert np.interp(TIME, points, values) == pytest.approx(input_wave(position), abs=1e-9)


def test_stimulus_flag_prints_the_sources(capsys):
    assert decoder_tr.main(["--stimulus"]) == 0
    assert capsys.readouterr().out == stimulus() + "\n"
    print("--stimulus prints the three sources")


@pytest.mark.skipif(not DECK.exists(), reason="benches/decoder_tr.sp is not written yet")
def test_deck_holds_the_stimulus():
    print(f"looking for the stimulus in {DECK.name}")
    assert stimulus() in DECK.read_text()


# Decoder delay

@pytest.mark.parametrize("delay, worst", [
    (lambda output, step: (0.3 + 0.05 * int(output[1:])) * 1e-9, 0.65),
    (lambda output, step: (0.2 + 0.01 * step) * 1e-9, 0.76),
    (lambda output, step: 1.51e-9 if (output, step) == ("t4", step_of(0, 4)) else DELAY, 1.51),
])
def test_worst_delay_is_found(delay, worst):
    found = measure(bench_traces(delay))
    assert list(found) == FIGURES
    assert found["delay_ns"] == pytest.approx(worst, abs=1e-6)
    assert found["table_errors"] == 0
    assert found["binary_delay_ns"] == pytest.approx(0.2, abs=1e-6)
    assert found["path_skew_ns"] == pytest.approx(worst - 0.2, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.8e-9, 0.9e-9), (0.9e-9, 0.8e-9)])
def test_slower_of_two_outputs_is_taken_in_both_orders(first, second):
    chosen = {"t2": first, "t5": second}
    found = measure(bench_traces(lambda output, step: chosen.get(output, DELAY)))
    assert found["delay_ns"] == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.7e-9, 1.1e-9), (1.1e-9, 0.7e-9)])
def test_slower_of_two_transitions_is_taken_in_both_orders(first, second):
    chosen = {step_of(0, 7): first, step_of(5, 3): second}
    found = measure(bench_traces(lambda output, step: chosen.get(step, DELAY)))
    assert found["delay_ns"] == pytest.approx(1.1, abs=1e-6)


def test_glitch_is_measured_to_its_last_crossing():
    # Dip t1 while it stays high, and bounce t4 after it has risen
    traces = bench_traces()
    start = edge_middle(step_of(3, 4))
    traces["v(t1)"] = traces["v(t1)"] - VDD * pulse(start + 0.2e-9, start + 0.9e-9)
    found = measure(traces)
    assert found["delay_ns"] == pytest.approx(0.9, abs=1e-6)
    traces["v(t4)"] = traces["v(t4)"] - VDD * pulse(start + 0.6e-9, start + 1.2e-9)
    found = measure(traces)
    assert found["delay_ns"] == pytest.approx(1.2, abs=1e-6)


def test_no_output_crossing_fails():
    traces = bench_traces()
    for output in OUTPUTS:
        traces[f"v({output})"] = np.zeros_like(TIME)
    with pytest.raises(MeasureError, match="no decoder output crosses"):
        decoder_figures(traces, TABLE)


# Code table

@pytest.mark.parametrize("code, output", list(product(range(8), OUTPUTS)))
def test_wrong_output_counts_once_per_landing(code, output):
    # Flip the output in the first hold of the code only, then on every landing through a wrong table
    step = first_landing(code)
    levels = table_levels(output)
    levels[step] = VDD - levels[step]
    traces = bench_traces()
    traces[f"v({output})"] = output_wave(levels, [DELAY] * len(SEQUENCE))
    assert measure(traces)["table_errors"] == 1

    table = rule_table()
    table[code][output] = not table[code][output]
    landings = SEQUENCE[1:].count(code)
    assert landings == 7
    assert measure(bench_traces(), table)["table_errors"] == landings


@pytest.mark.parametrize("share", [0.2, 0.5, 0.85])
def test_undecided_output_counts_as_an_error(share):
    levels = table_levels("t4")
    levels[first_landing(4)] = share * VDD
    traces = bench_traces()
    traces["v(t4)"] = output_wave(levels, [DELAY] * len(SEQUENCE))
    assert measure(traces)["table_errors"] == 1


# Inputs

def held(step):
    """Sequence in which the code before step is held through it."""
    sequence = list(SEQUENCE)
    sequence[step] = sequence[step - 1]
    return sequence


@pytest.mark.parametrize("sequence, message", [
    (held(1), "the inputs never step from code 0 to code 1"),
    (held(step_of(6, 7)), "the inputs never step from code 6 to code 7"),
])
def test_missing_transition_fails(sequence, message):
    traces = bench_traces()
    for position, name in enumerate("abc"):
        traces[f"v({name})"] = input_wave(position, sequence)
    with pytest.raises(MeasureError, match=message):
        decoder_figures(traces, TABLE)
    print(f"{message}: caught")


def test_undecided_input_fails():
    traces = bench_traces()
    traces["v(b)"] = np.where(np.abs(TIME - 41.9e-9) < 0.1e-9, 0.75, traces["v(b)"])
    with pytest.raises(MeasureError, match=r"v\(b\) is undecided at 41.9 ns: 0.75 V"):
        decoder_figures(traces, TABLE)
    print("undecided input caught")


def test_input_glitch_fails():
    # Pulse a high for 0.4 ns in the hold of code 2 after 0 to 2, where it must stay low
    traces = bench_traces()
    start = edge_middle(step_of(0, 2))
    traces["v(a)"] = traces["v(a)"] + VDD * pulse(start + 0.5e-9, start + 0.9e-9)
    with pytest.raises(MeasureError, match=r"v\(a\) crosses 0.75 V 2 times between 6 ns and 8 ns, not 0"):
        decoder_figures(traces, TABLE)
    print("input glitch caught")


# Binary path

def slow_q0(name, step):
    return 2.5e-9 if name == "q0" else BINARY_DELAY


def early_q4(name, step):
    return -10e-12 if name == "q4" else BINARY_DELAY


def inverted(traces):
    traces["v(q2)"] = VDD - traces["v(q2)"]


def stuck(traces):
    traces["v(q3)"] = np.zeros_like(TIME)


def bounced(traces):
    start = edge_middle(step_of(0, 2))
    traces["v(q1)"] = traces["v(q1)"] + VDD * pulse(start + 0.5e-9, start + 0.9e-9)


@pytest.mark.parametrize("binary_delay, change, message", [
    (lambda name, step: BINARY_DELAY, inverted, r"follow c at 2.025 ns: v\(q2\) ends at 0 V, but c is high"),
    (lambda name, step: BINARY_DELAY, stuck, r"follow c at 2.025 ns: v\(q3\) does not cross before 4 ns"),
    (slow_q0, lambda traces: None, r"follow c at 2.025 ns: v\(q0\) does not cross before 4 ns"),
    (early_q4, lambda traces: None, r"follow c at 2.025 ns: v\(q4\) switches first, at 2.015 ns"),
    (lambda name, step: BINARY_DELAY, bounced, r"follow c at 6.525 ns: v\(q1\) crosses while c holds"),
])
def test_binary_path_that_does_not_follow_c_fails(binary_delay, change, message):
    traces = bench_traces(binary_delay=binary_delay)
    change(traces)
    with pytest.raises(MeasureError, match="the binary path does not " + message):
        decoder_figures(traces, TABLE)
    print(f"caught: {message}")


@pytest.mark.parametrize("decoder, binary, skew", [
    ({"t1": 0.3e-9}, {"q0": 0.9e-9}, 0.6),
    ({"t1": 1.0e-9}, {"q0": 0.2e-9}, 0.8),
    ({"t1": 0.3e-9, "default": 0.6e-9}, {"q0": 0.2e-9, "default": 0.5e-9}, 0.4),
    ({"t1": 0.2e-9, "default": 0.5e-9}, {"q0": 0.3e-9, "default": 0.6e-9}, 0.4),
])
def test_path_skew_takes_the_wider_spread_in_both_orders(decoder, binary, skew):
    # Give one output and one q their own delay and every other its default
    found = measure(bench_traces(lambda output, step: decoder.get(output, decoder.get("default", decoder["t1"])),
                                 lambda name, step: binary.get(name, binary.get("default", binary["q0"]))))
    assert found["delay_ns"] == pytest.approx(max(decoder.values()) * 1e9, abs=1e-6)
    assert found["binary_delay_ns"] == pytest.approx(max(binary.values()) * 1e9, abs=1e-6)
    assert found["path_skew_ns"] == pytest.approx(skew, abs=1e-6)


# Broken runs

def cut(end):
    """Traces of a run that stops at end (s), with a last point exactly there."""
    traces = bench_traces()
    keep = TIME < end
    return {name: np.append(wave[keep], np.interp(end, TIME, wave)) for name, wave in traces.items()}


def test_run_stopping_a_hair_early_is_measured():
    found = measure(cut(113.9e-9 - 0.5e-12))
    assert found["delay_ns"] == pytest.approx(0.4, abs=1e-6)
    assert found["table_errors"] == 0


def test_truncated_run_fails():
    with pytest.raises(MeasureError, match="runs from 0 ns to 113.9 ns and misses 113.9 ns"):
        decoder_figures(cut(113.9e-9 - 2e-12), TABLE)
    with pytest.raises(MeasureError, match="runs from 0 ns to 100 ns and misses 101.9 ns"):
        decoder_figures(cut(100e-9), TABLE)
    print("truncated runs caught")


@pytest.mark.parametrize("wave, message", [
    (np.zeros_like(TIME), "v\\(vdd\\) has a median of 0 V"),
    (np.full_like(TIME, -1.5), "v\\(vdd\\) has a median of -1.5 V"),
])
def test_bad_supply_fails(wave, message):
    traces = bench_traces()
    traces["v(vdd)"] = wave
    with pytest.raises(MeasureError, match=message):
        decoder_figures(traces, TABLE)
    print(f"caught: {message}")


# Post script

def test_post_script_needs_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert decoder_tr.main() == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    print("no SIGNOFF_DIR: exit 2")


@pytest.mark.parametrize("slow, lines", [
    (DELAY, ["delay_ns = 0.4", "table_errors = 0", "binary_delay_ns = 0.2", "path_skew_ns = 0.2"]),
    (1.51e-9, ["delay_ns = 1.51", "table_errors = 0", "binary_delay_ns = 0.2", "path_skew_ns = 1.31"]),
])
def test_post_script_on_a_synthetic_run(tmp_path, monkeypatch, capsys, slow, lines):
    # Slow down t7 on its way back to code 0 only
    delay = lambda output, step: slow if (output, step) == ("t7", step_of(7, 0)) else DELAY
    write_raw(tmp_path / "decoder_tr.raw", bench_traces(delay))
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert output.err == ""
    assert output.out.splitlines() == lines


def without(name):
    traces = bench_traces()
    del traces[name]
    return traces


def with_nan(name, index):
    traces = bench_traces()
    traces[name] = traces[name].copy()
    traces[name][index] = np.nan
    return traces


@pytest.mark.parametrize("traces, message", [
    (None, "decoder_tr.raw is missing"),
    (without("v(q3)"), r"decoder_tr.raw has no trace v\(q3\)"),
    (without("v(t7)"), r"decoder_tr.raw has no trace v\(t7\)"),
    (with_nan("v(t5)", 1000), r"v\(t5\) is nan at point 1000"),
    (with_nan("v(c)", 20), r"v\(c\) is nan at point 20"),
    ({name: wave[TIME <= 100e-9] for name, wave in bench_traces().items()}, "misses 101.9 ns"),
])
def test_post_script_fails_on_a_broken_run(tmp_path, monkeypatch, capsys, traces, message):
    if traces is not None:
        write_raw(tmp_path / "decoder_tr.raw", traces)
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert output.out == ""
    assert output.err.startswith("decoder_tr: ")
    assert re.search(message, output.err)


def test_post_script_fails_on_a_bad_table(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "decoder_tr.raw", bench_traces())

    def broken():
        raise TableError("thermometer_code_table.tsv: no row for code 5")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(decoder_tr, "read_table", broken)
    assert decoder_tr.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "decoder_tr: thermometer_code_table.tsv: no row for code 5" in output.err
    print("bad code table: exit 1")


# Stand-in decoder in ngspice

# Decoder outputs as max and min of the inputs, which is the table for clean levels, and q as c, each
# into its own RC
RESISTOR = 10e3
DECODER_CAP = 50e-15
BINARY_CAP = 25e-15
RULES = {"t1": "max(v(a), max(v(b), v(c)))", "t2": "max(v(a), v(b))", "t3": "max(v(a), min(v(b), v(c)))",
         "t4": "v(a)", "t5": "min(v(a), max(v(b), v(c)))", "t6": "min(v(a), v(b))",
         "t7": "min(v(a), min(v(b), v(c)))"}


def stand_in_deck():
    lines = ["decoder_tr stand-in: thermometer outputs and binary path as RC-loaded behavioural sources",
             ".param vdd=1.5", "vsup vdd 0 1.5", stimulus()]
    for output, rule in RULES.items():
        lines += [f"b{output} {output}_src 0 v={rule}", f"r{output} {output}_src {output} {RESISTOR:g}",
                  f"c{output} {output} 0 {DECODER_CAP:g}"]
    for name in BINARY:
        lines += [f"b{name} {name}_src 0 v=v(c)", f"r{name} {name}_src {name} {RESISTOR:g}",
                  f"c{name} {name} 0 {BINARY_CAP:g}"]
    lines += [".control", "set num_threads=1", "tran 5p 114n", f"write decoder_tr.raw {' '.join(TRACES[1:])}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def test_post_script_on_a_stand_in_simulated_by_ngspice(tmp_path, monkeypatch, capsys):
    ngspice.run(stand_in_deck(), tmp_path, "decoder_tr")
    status, output = run_post(tmp_path, monkeypatch, capsys, table=None)
    assert status == 0
    found = figures(output.out)
    assert list(found) == FIGURES

    # Compare with the 50 % delay of each RC, measured from the 50 % point of the input ramp
    decoder = 0.693 * RESISTOR * DECODER_CAP * 1e9
    binary = 0.693 * RESISTOR * BINARY_CAP * 1e9
    print(f"by hand: decoder {decoder:.4f} ns, binary {binary:.4f} ns, skew {decoder - binary:.4f} ns")
    assert found["delay_ns"] == pytest.approx(decoder, rel=0.2)
    assert found["binary_delay_ns"] == pytest.approx(binary, rel=0.2)
    assert found["path_skew_ns"] == pytest.approx(decoder - binary, rel=0.2)
    assert found["table_errors"] == 0
