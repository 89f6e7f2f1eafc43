# Levels and static current of the swing-reduced drivers
import importlib.util
import math
import struct
from pathlib import Path

import numpy as np
import pytest

from penvane.kit import Kit
from penvane.measure import srd_dc
from penvane.measure.raw import MeasureError, read_traces
from penvane.measure.srd_dc import srd_figures, supply_ua, turnoff_v
from penvane.sim import ngspice

ROOT = Path(__file__).resolve().parent.parent
WEIGHTS = srd_dc.WEIGHTS
PAIR_UA = {weight: 2.5 * weight for weight in WEIGHTS}

# Stand-in drivers and pairs: low level (V), supply current held low and held high (uA), and the
# gate voltage at which the off switch carries exactly 0.1 % of the pair's current
LOW_V = {1: 1.02, 2: 1.01, 4: 1.0, 8: 0.99, 16: 1.0, 32: 1.0}
SUPPLY_UA = {1: (6, 0.5), 2: (6.5, 0.6), 4: (5, 0.7), 8: (7, 0.8), 16: (4, 0.9), 32: (7.5, 1)}
TURNOFF_V = {1: 1.2, 2: 1.21, 4: 1.22, 8: 1.23, 16: 1.24, 32: 1.22}


def hand_figures(low_v=LOW_V, supply_ua=SUPPLY_UA, turnoff_v=TURNOFF_V):
    """Figures of stand-ins whose off switch carries 1 / (1 + 999 * 10^((turnoff - gate) / 0.1)) of the pair."""
    figures = {}
    for weight in WEIGHTS:
        low, turnoff = low_v[weight], turnoff_v[weight]
        figures |= {f"low_{weight}_v": low, f"turnoff_{weight}_v": turnoff, f"margin_{weight}_v": turnoff - low,
                    f"off_leak_{weight}_pct": 100 / (1 + 999 * 10 ** ((turnoff - low) / 0.1)),
                    f"static_low_{weight}_ua": supply_ua[weight][0],
                    f"static_high_{weight}_ua": supply_ua[weight][1]}
    figures["static_ua"] = max(max(pair) for pair in supply_ua.values())
    figures["level_margin_v"] = min(turnoff_v[weight] - low_v[weight] for weight in WEIGHTS)
    return figures


EXPECTED = hand_figures()

# A 1 LSB pair of the kit's switches at tt, with the swept gate left at {gate}
KIT_PAIR = """turn-off point of a 1 LSB switch pair
{header}vsup vdd 0 1.5
vgate g 0 {gate}
xoff off g cs 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xon on vdd cs 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
itail cs 0 2.5u
voff off 0 1.34
von on 0 1.34
.control
set num_threads=1
{analysis}
.endc
.end
"""


def stand_in(low_v=LOW_V, supply_ua=SUPPLY_UA, turnoff_v=TURNOFF_V, reversed_pair=False):
    """Behavioural srd and switch pair subcircuits of every weight."""
    # Tighten reltol, because the B-source pairs otherwise settle about 11 uV off in the sweep,
    # which shows in the sixth digit of the turn-off point
    lines = [".param vdd=1.5", ".options reltol=1e-6"]
    for weight in WEIGHTS:
        suffix = "" if weight == 1 else f"_{weight}"
        low_ua, high_ua = supply_ua[weight]
        lines += [
            f".subckt srd_{weight} in inb out vdd vss",
            f"bout out vss v = v(in, vss) > 0.75 ? {low_v[weight]} : v(vdd, vss)",
            f"bsupply vdd vss i = v(in, vss) > 0.75 ? {low_ua}u : {high_ua}u",
            ".ends",
        ]
        off = "cs outp" if reversed_pair else "outp cs"
        current, turnoff = PAIR_UA[weight], turnoff_v[weight]
        lines += [
            f".subckt switch_pair{suffix} outp outn gp gn cs vss",
            "vhold cs vss 0.9",
            f"boff {off} i = {current}u / (1 + 999 * pow(10, ({turnoff} - v(gp)) / 0.1))",
            f"bon outn cs i = {current}u / (1 + pow(10, (v(gp) - {turnoff}) / 0.1) / 999)",
            ".ends",
        ]
    return "\n".join(lines) + "\n"


def bench_deck(stand_in_text=None, old=None, new=None):
    """The srd_dc bench around stand-ins, optionally with one line changed."""
    title, body = (ROOT / "benches" / "srd_dc.sp").read_text().split("\n", 1)
    if old is not None:
        assert old in body
        body = body.replace(old, new)
    return f"{title}\n{stand_in_text or stand_in()}{body}"


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = srd_dc.main()
    output = capsys.readouterr()
    print(output.out + output.err, end="")
    return status, output


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def spoil(path, name, value):
    """Overwrite the first sample of one trace in an ngspice binary raw file."""
    data = path.read_bytes()
    header = data[:data.index(b"Binary:\n") + len(b"Binary:\n")]
    names = [line.split("\t")[2] for line in header.decode().splitlines() if line.startswith("\t")]
    offset = len(header) + 8 * names.index(name)
    path.write_bytes(data[:offset] + struct.pack("<d", value) + data[offset + 8:])


def sweep_of(fraction, pair_a=1e-6):
    """Off and on drain currents as written for a given off switch share."""
    fraction = np.asarray(fraction, dtype=float)
    return -pair_a * fraction, -pair_a * (1 - fraction)


def hand_traces(low_v, turnoff_v, supply_ua):
    """Traces of both raw files for pairs whose share is 0.1 % times 10^((gate - turnoff) / 0.1)."""
    gate_v = np.linspace(0.4, 1.5, 111)
    op, sweep = {}, {"v(g)": gate_v}
    for weight in WEIGHTS:
        pair_a = PAIR_UA[weight] * 1e-6
        share = np.minimum(1e-3 * 10 ** ((gate_v - turnoff_v[weight]) / 0.1), 0.5)
        sweep[f"i(vsoff{weight})"], sweep[f"i(vson{weight})"] = sweep_of(share, pair_a)
        leak = 1e-3 * 10 ** ((low_v[weight] - turnoff_v[weight]) / 0.1)
        op[f"v(low{weight})"] = np.array([low_v[weight]])
        op[f"i(voff{weight})"] = np.array([-pair_a * leak])
        op[f"i(vlow{weight})"] = np.array([supply_ua[weight][0] * 1e-6])
        op[f"i(vhigh{weight})"] = np.array([supply_ua[weight][1] * 1e-6])
    return op, sweep


# Turn-off search on hand sweeps
GRID_V = np.array([0.8, 0.9, 1.0, 1.1, 1.2])
SHARES = [0, 0, 0.002, 0.01, 0.1]


@pytest.mark.parametrize("gate_v, expected", [
    (GRID_V, 1.0),
    (GRID_V + 0.05, 1.0),
    (GRID_V - 0.03, 1.0),
    (GRID_V - 0.2, 1.0),
])
def test_log_crossing(gate_v, expected):
    off, on = sweep_of(1e-3 * 10 ** ((gate_v - 1.0) / 0.1))
    value = turnoff_v(gate_v, off, on)
    print(f"sweep from {gate_v[0]:.2f} V: turn-off at {value:.9f} V")
    assert value == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("fraction, expected", [
    ([0, 0, 0.002, 0.01, 0.1], 0.95),
    ([0, 0, 0.004, 0.01, 0.1], 0.925),
    ([0, 0, 0.001, 0.01, 0.1], 1.0),
    ([0, 0, 0, 0, 0.001], 1.2),
])
def test_linear_crossing_from_zero(fraction, expected):
    off, on = sweep_of(fraction)
    value = turnoff_v(GRID_V, off, on)
    print(f"shares {fraction}: turn-off at {value:.9f} V")
    assert value == pytest.approx(expected, abs=1e-12)


def test_solver_noise_counts_as_zero():
    off, on = sweep_of(SHARES)
    off[:2] = [5e-10, 1e-9]
    assert turnoff_v(GRID_V, off, on) == pytest.approx(0.95, abs=1e-12)


def test_crossing_does_not_depend_on_the_pair_current():
    gate_v = GRID_V + 0.05
    fraction = 1e-3 * 10 ** ((gate_v - 1.0) / 0.1)
    for pair_a in (2.5e-6, 80e-6):
        assert turnoff_v(gate_v, *sweep_of(fraction, pair_a)) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("gate_v, shares, on_ua, message", [
    (GRID_V, [0, 1e-4, 2e-4, 5e-4, 9e-4], None, "at most 0.09 % up to 1.2 V, never 0.1 %"),
    (GRID_V, [0] * 5, None, "at most 0 %"),
    (GRID_V, [2e-3, 3e-3, 4e-3, 5e-3, 6e-3], None, "already carries 0.2 % at 0.8 V"),
    (GRID_V, [1e-3, 3e-3, 4e-3, 5e-3, 6e-3], None, "already carries 0.1 % at 0.8 V"),
    ([0.8, 0.9, 0.9, 1.1, 1.2], SHARES, None, "does not increase after 0.9 V"),
    ([1.2, 1.1, 1.0, 0.9, 0.8], SHARES, None, "does not increase after 1.2 V"),
    ([0.8, 0.9, math.nan, 1.1, 1.2], SHARES, None, "gate voltage is nan at point 2"),
    (GRID_V, [0, math.nan, 0.002, 0.01, 0.1], None, "off switch current is nan at point 1"),
    (GRID_V, SHARES, [-1, -1, math.inf, -1, -1], "on switch current is inf at point 2"),
    (GRID_V, [0, -0.002, 0.002, 0.01, 0.1], None, "off switch current is 2e-09 A at 0.9 V, so"),
    (GRID_V, SHARES, [-1, -1, -1, 0.01, -1], "on switch current is 1e-08 A at 1.1 V, so"),
    (GRID_V, SHARES, [-1, 0, -1, -1, -1], "pair carries no current at 0.9 V"),
    (GRID_V[:4], SHARES, None, "differ in length"),
    (GRID_V[:1], [0], None, "at least 2 points, not 1"),
])
def test_bad_sweeps_fail(gate_v, shares, on_ua, message):
    off_current, on_current = sweep_of(shares)
    if on_ua is not None:
        on_current = np.array(on_ua) * 1e-6
    with pytest.raises(MeasureError, match=message):
        turnoff_v(gate_v, off_current, on_current)


# Supply current and the worst of every weight
@pytest.mark.parametrize("current, expected", [(6e-6, 6), (0.0, 0), (-5e-10, 0), (-1e-9, 0)])
def test_supply_current(current, expected):
    value = supply_ua(current, "i(vlow1)")
    assert value == pytest.approx(expected)
    assert f"{value:.6g}" != "-0"


@pytest.mark.parametrize("current, message", [
    (-1.1e-9, "i\\(vlow1\\) is -1.1e-09 A, so the driver feeds the supply"),
    (-2e-6, "feeds the supply"),
    (math.nan, "i\\(vlow1\\) is nan"),
])
def test_supply_current_fails(current, message):
    with pytest.raises(MeasureError, match=message):
        supply_ua(current, "i(vlow1)")


@pytest.mark.parametrize("low_v, turnoff_v, margin", [
    ({1: 1.15, 32: 1.0}, {1: 1.2, 32: 1.22}, 0.05),
    ({1: 1.0, 32: 1.15}, {1: 1.22, 32: 1.2}, 0.05),
    ({1: 1.02, 32: 1.02}, {1: 1.2, 32: 1.17}, 0.15),
    ({1: 1.02, 32: 1.02}, {1: 1.17, 32: 1.2}, 0.15),
    ({2: 1.14, 16: 1.16}, {2: 1.21, 16: 1.24}, 0.07),
    ({2: 1.13, 16: 1.17}, {2: 1.21, 16: 1.24}, 0.07),
    ({4: 1.1, 8: 1.1}, {4: 1.19, 8: 1.2}, 0.09),
    ({4: 1.1, 8: 1.1}, {4: 1.2, 8: 1.19}, 0.09),
])
def test_worst_margin_of_every_weight(low_v, turnoff_v, margin):
    low_v, turnoff_v = LOW_V | low_v, TURNOFF_V | turnoff_v
    values = srd_figures(*hand_traces(low_v, turnoff_v, SUPPLY_UA))
    print("margins " + ", ".join(f"{values[f'margin_{weight}_v']:.6g} V" for weight in WEIGHTS))
    assert values["level_margin_v"] == pytest.approx(margin, abs=1e-9)
    for weight in WEIGHTS:
        assert values[f"turnoff_{weight}_v"] == pytest.approx(turnoff_v[weight], abs=1e-9)
        assert values[f"off_leak_{weight}_pct"] == pytest.approx(
            0.1 * 10 ** ((low_v[weight] - turnoff_v[weight]) / 0.1), rel=1e-9)


@pytest.mark.parametrize("supply_ua, worst", [
    ({1: (9, 0.1), 32: (7.5, 1)}, 9),
    ({1: (7.5, 1), 32: (9, 0.1)}, 9),
    ({1: (6, 0.5), 32: (3, 9.5)}, 9.5),
    ({1: (3, 9.5), 32: (6, 0.5)}, 9.5),
    ({4: (8.5, 0.2), 16: (0.3, 8.2)}, 8.5),
    ({4: (0.3, 8.2), 16: (8.5, 0.2)}, 8.5),
    ({2: (8, 0.1), 8: (7.9, 0.1)}, 8),
    ({2: (7.9, 0.1), 8: (8, 0.1)}, 8),
    ({weight: (0, 0) for weight in WEIGHTS}, 0),
])
def test_worst_static_current_of_every_weight_and_state(supply_ua, worst):
    values = srd_figures(*hand_traces(LOW_V, TURNOFF_V, SUPPLY_UA | supply_ua))
    print(f"static {values['static_ua']:.6g} uA from {supply_ua}")
    assert values["static_ua"] == pytest.approx(worst)


@pytest.mark.parametrize("low_v, static, margin, current", [
    ({8: 1.1301}, {16: (10.01, 0.9)}, 0.0999, 10.01),
    ({8: 1.1299}, {16: (9.99, 0.9)}, 0.1001, 9.99),
    ({1: 1.1001}, {2: (0.6, 10.01)}, 0.0999, 10.01),
])
def test_figures_around_the_limits(low_v, static, margin, current):
    values = srd_figures(*hand_traces(LOW_V | low_v, TURNOFF_V, SUPPLY_UA | static))
    assert values["level_margin_v"] == pytest.approx(margin, abs=1e-9)
    assert values["static_ua"] == pytest.approx(current)


def test_leak_is_a_share_of_the_pair_current_at_the_rail():
    op, sweep = hand_traces(LOW_V, TURNOFF_V, SUPPLY_UA)
    sweep["i(vson1)"][-1] *= 3
    values = srd_figures(op, sweep)
    leak = 0.1 * 10 ** ((LOW_V[1] - TURNOFF_V[1]) / 0.1)
    assert values["off_leak_1_pct"] == pytest.approx(leak / 2, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (("op", "i(voff32)", 2e-9), "i\\(voff32\\) is 2e-09 A, so the switch sources current"),
    (("op", "i(vhigh1)", -3e-6), "i\\(vhigh1\\) is -3e-06 A, so the driver feeds the supply"),
    (("op", "v(low1)", [1.0, 1.0]), "v\\(low1\\) has 2 points"),
    (("sweep", "i(vsoff32)", 0.0), "32 LSB sweep: the pair carries no current at 1.5 V"),
])
def test_bad_figures_fail(change, message):
    op, sweep = hand_traces(LOW_V, TURNOFF_V, SUPPLY_UA)
    kind, name, value = change
    if kind == "op":
        op[name] = np.atleast_1d(value)
    else:
        sweep[name][-1] = value
        sweep[name.replace("soff", "son")][-1] = value
    with pytest.raises(MeasureError, match=message):
        srd_figures(op, sweep)


# The bench on stand-in drivers and pairs
def test_bench_on_stand_ins(tmp_path, monkeypatch, capsys):
    ngspice.run(bench_deck(), tmp_path, "srd_dc")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert output.err == ""

    # Compare every figure with the hand values
    values = figures(output.out)
    assert set(values) == set(EXPECTED)
    for name, expected in EXPECTED.items():
        assert values[name] == pytest.approx(expected, rel=1e-5, abs=1e-12), name
    assert "level_margin_v = 0.18\n" in output.out
    assert "static_ua = 7.5\n" in output.out


@pytest.mark.parametrize("weight, low_v, printed", [(1, 1.1001, "0.0999"), (8, 1.1299, "0.1001"),
                                                    (16, 1.1401, "0.0999")])
def test_margin_around_the_limit(tmp_path, monkeypatch, capsys, weight, low_v, printed):
    ngspice.run(bench_deck(stand_in(low_v=LOW_V | {weight: low_v})), tmp_path, "srd_dc")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert f"margin_{weight}_v = {printed}\n" in output.out
    assert f"level_margin_v = {printed}\n" in output.out


@pytest.mark.parametrize("weight, state, printed", [(4, 0, "10.01"), (32, 1, "10.01"), (2, 0, "9.99")])
def test_static_current_around_the_limit(tmp_path, monkeypatch, capsys, weight, state, printed):
    supply = list(SUPPLY_UA[weight])
    supply[state] = float(printed)
    ngspice.run(bench_deck(stand_in(supply_ua=SUPPLY_UA | {weight: tuple(supply)})), tmp_path, "srd_dc")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert f"static_{('low', 'high')[state]}_{weight}_ua = {printed}\n" in output.out
    assert f"static_ua = {printed}\n" in output.out


def test_deck_is_written_by_its_script():
    script = importlib.util.spec_from_file_location("make_srd_dc", ROOT / "benches" / "make_srd_dc.py")
    module = importlib.util.module_from_spec(script)
    script.loader.exec_module(module)
    text = (ROOT / "benches" / "srd_dc.sp").read_text()
    assert text == module.deck(), "benches/srd_dc.sp is stale; run benches/make_srd_dc.py"
    for weight in WEIGHTS:
        assert f" srd_{weight}\n" in text
        assert f"it{weight} cs{weight} 0 {2.5 * weight:g}u\n" in text


@pytest.mark.parametrize("changes, message", [
    ({"supply_ua": SUPPLY_UA | {32: (7.5, -2)}}, "i(vhigh32) is -2e-06 A, so the driver feeds"),
    ({"supply_ua": SUPPLY_UA | {4: (-3, 0.7)}}, "i(vlow4) is -3e-06 A, so the driver feeds"),
    ({"reversed_pair": True}, "1 LSB sweep: the off switch current is"),
    ({"turnoff_v": TURNOFF_V | {32: 1.6}}, "32 LSB sweep: the off switch carries at most 0.01"),
    ({"turnoff_v": TURNOFF_V | {8: 1.6}}, "8 LSB sweep: the off switch carries at most 0.01"),
    ({"turnoff_v": TURNOFF_V | {1: 0.3}}, "1 LSB sweep: the off switch already carries 0.99"),
    ({"turnoff_v": TURNOFF_V | {16: 0.3}}, "16 LSB sweep: the off switch already carries 0.99"),
])
def test_post_script_fails_on_a_bad_stand_in(tmp_path, monkeypatch, capsys, changes, message):
    ngspice.run(bench_deck(stand_in(**changes)), tmp_path, "srd_dc")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert output.out == ""
    assert message in output.err


def test_post_script_fails_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert srd_dc.main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.fixture
def bench_run(tmp_path):
    ngspice.run(bench_deck(), tmp_path, "srd_dc")
    return tmp_path


@pytest.mark.parametrize("raw", [srd_dc.OP_RAW, srd_dc.SWEEP_RAW])
def test_post_script_fails_without_a_raw(bench_run, monkeypatch, capsys, raw):
    (bench_run / raw).unlink()
    status, output = run_post(bench_run, monkeypatch, capsys)
    assert status != 0
    assert output.out == ""
    assert f"{raw} is missing" in output.err


@pytest.mark.parametrize("raw", [srd_dc.OP_RAW, srd_dc.SWEEP_RAW])
@pytest.mark.parametrize("garble", ["truncate", "overwrite"])
def test_post_script_fails_on_a_garbled_raw(bench_run, monkeypatch, capsys, raw, garble):
    path = bench_run / raw
    if garble == "truncate":
        path.write_bytes(path.read_bytes()[:-12])
    else:
        path.write_bytes(b"garbage\n")
    status, output = run_post(bench_run, monkeypatch, capsys)
    assert status != 0
    assert output.out == ""
    assert f"srd_dc: {raw}" in output.err
    assert "unreadable" in output.err


@pytest.mark.parametrize("raw, name", [
    (srd_dc.OP_RAW, "i(vlow1)"), (srd_dc.OP_RAW, "v(low32)"), (srd_dc.SWEEP_RAW, "i(vson32)"),
    (srd_dc.OP_RAW, "i(voff4)"), (srd_dc.SWEEP_RAW, "i(vsoff16)"),
])
def test_post_script_fails_on_nan(bench_run, monkeypatch, capsys, raw, name):
    spoil(bench_run / raw, name, math.nan)
    status, output = run_post(bench_run, monkeypatch, capsys)
    assert status != 0
    assert output.out == ""
    assert f"{name} is nan at point 0" in output.err


@pytest.mark.parametrize("old, new, name", [
    (" i(vhigh1) ", " ", "i(vhigh1)"),
    (" i(voff32)\n", "\n", "i(voff32)"),
    (" i(vsoff1) ", " ", "i(vsoff1)"),
    (" i(vlow2) ", " ", "i(vlow2)"),
    (" v(low8) ", " ", "v(low8)"),
    (" i(voff16) ", " ", "i(voff16)"),
    (" i(vson4) ", " ", "i(vson4)"),
    ("write srd_dc_sweep.raw v(g) ", "write srd_dc_sweep.raw ", "v(g)"),
])
def test_post_script_fails_without_a_trace(tmp_path, monkeypatch, capsys, old, new, name):
    ngspice.run(bench_deck(old=old, new=new), tmp_path, "srd_dc")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert output.out == ""
    assert f"has no trace {name}" in output.err


# The search against a second simulation of the kit's switches
def test_turnoff_point_of_kit_switches(tmp_path):
    header = Kit().header("tt", 27)

    # Sweep the off gate and find the turn-off point
    sweep = "dc vgate 0.4 1.5 0.001\nwrite sweep.raw v(g) i(voff) i(von)"
    ngspice.run(KIT_PAIR.format(header=header, gate=0, analysis=sweep), tmp_path, "sweep")
    traces = read_traces(tmp_path / "sweep.raw", ["v(g)", "i(voff)", "i(von)"])
    turnoff = turnoff_v(traces["v(g)"], traces["i(voff)"], traces["i(von)"])
    print(f"kit pair turns off at {turnoff:.6f} V")

    # Hold the gate there and check the share
    op = "op\nwrite op.raw i(voff) i(von)"
    ngspice.run(KIT_PAIR.format(header=header, gate=f"{turnoff:.9f}", analysis=op), tmp_path, "op")
    point = read_traces(tmp_path / "op.raw", ["i(voff)", "i(von)"])
    share = float(point["i(voff)"][0] / (point["i(voff)"][0] + point["i(von)"][0]))
    print(f"off switch carries {100 * share:.5f} % at the turn-off point")
    assert 0.00098 <= share <= 0.00102
