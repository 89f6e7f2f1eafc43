# Full-scale step of dac8
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from penvane.kit import Kit
from penvane.measure import step
from penvane.measure.raw import MeasureError, read_traces
from penvane.measure.step import STEPS, step_edges, step_figures
from penvane.sim import ngspice

from transient_files import run_post, write_raw

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.5

# Swing of each output and of the differential output, and their 0.5 LSB bands (V)
SWING = 255 * 2.5e-6 * 500
BAND = SWING / 510
DIFFERENTIAL_SWING = 2 * SWING
DIFFERENTIAL_BAND = 2 * BAND

# Output pole and a fast one that leaves no tail by the next edge, and the starts of the two steps (ns)
TAU = 0.6
FAST = 0.2
STARTS = (10.6, 20.6)

# Synthetic run on a 5 ps grid up to 32.5 ns, like the bench
TIME = np.linspace(0, 32.5e-9, 6501)
NS = TIME * 1e9

# Clock with its rising 50 % points at 0.025, 10.025, 20.025 and 30.025 ns
CLOCK_NS = [0, 0.05, 5, 5.05, 10, 10.05, 15, 15.05, 20, 20.05, 25, 25.05, 30, 30.05, 32.5]
CLOCK = np.interp(NS, CLOCK_NS, [0, 1, 1, 0] * 3 + [0, 1, 1]) * VDD
CLOCK_RISE = (10.025, 20.025)

FIGURES = ["settle_ns", "latency_ns", "settle_outp_ns", "kick_fall_mv", "kick_rise_mv", "kick_data_mv",
           "tail_fall_mv"]


def share(starts=STARTS, taus=(TAU, TAU)):
    """Share of the full scale on outp, rising as an RC step at the first start and falling at the second."""
    wave = np.zeros_like(NS)
    for start, tau, sign in zip(starts, taus, (1, -1)):
        wave += sign * -np.expm1(-np.clip(NS - start, 0, None) / tau)
    return wave


def outputs(outp_share):
    """outp and outn from the share of the full scale that outp carries."""
    return VDD - SWING * outp_share, VDD - SWING * (1 - outp_share)


def run(starts=STARTS, taus=(TAU, TAU), extra=None):
    """Traces of a clean run, with an extra differential voltage split between the outputs."""
    outp, outn = outputs(share(starts, taus))
    if extra is not None:
        outp, outn = outp + extra / 2, outn - extra / 2
    return {"time": TIME, "v(outp)": outp, "v(outn)": outn, "v(clk)": CLOCK}


def rc_settle(tau=TAU):
    """Settling of an RC step to 0.5 LSB of 255 LSB, from the old band exit to the new band entry (ns).

    The bench takes the new value 9.3 ns after the step starts, where a slow step has not quite arrived,
    so the band is off centre by what is left of the step, which moves the figure by up to 2 ps at 0.8 ns.
    """
    left = math.exp(-9.3 / tau)
    return tau * math.log(510 / (1 + 510 * left)) - tau * math.log(510 / 509)


def tau_for(settle):
    """Output pole that settles in exactly settle (ns), found by bisection."""
    low, high = 0.1, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if rc_settle(middle) < settle else (low, middle)
    return (low + high) / 2


def triangle(centre, height):
    """Triangular pulse 200 ps wide at centre (ns)."""
    return height * np.interp(NS, [0, centre - 0.1, centre, centre + 0.1, 40], [0, 0, 1, 0, 0])


def settling_limit():
    with open(ROOT / "signoff" / "dac8.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["figure"] == "step.settle_ns")


# Settling

@pytest.mark.parametrize("taus", [(0.35, 0.7), (0.7, 0.35), (TAU, TAU)])
def test_rc_step_settles_in_tau_log_509(taus):
    traces = run(taus=taus)
    differential = traces["v(outp)"] - traces["v(outn)"]
    edges = step_edges(TIME, differential, CLOCK, step.DIFFERENTIAL_BAND_V, "differential")
    found = [edge["settle"] * 1e9 for edge in edges]
    expected = [tau * math.log(509) for tau in taus]
    print(f"taus {taus} ns: settle {found[0]:.5f} ns and {found[1]:.5f} ns, analytic {expected[0]:.5f} ns "
          f"and {expected[1]:.5f} ns")
    assert found == pytest.approx(expected, abs=1e-3)
    assert [edge["value"] for edge in edges] == pytest.approx([-DIFFERENTIAL_SWING / 2, DIFFERENTIAL_SWING / 2],
                                                              abs=1e-5)

    # Check the same steps on outp alone
    outp = step_edges(TIME, traces["v(outp)"], CLOCK, step.OUTP_BAND_V, "v(outp)")
    assert [edge["settle"] * 1e9 for edge in outp] == pytest.approx(expected, abs=1e-3)


def test_band_is_half_an_lsb():
    print(f"differential band {step.DIFFERENTIAL_BAND_V * 1e3} mV, outp band {step.OUTP_BAND_V * 1e3} mV")
    assert step.DIFFERENTIAL_BAND_V == pytest.approx(1.25e-3)
    assert step.OUTP_BAND_V == pytest.approx(0.625e-3)


@pytest.mark.parametrize("settle, passes", [(5.01, False), (4.99, True)])
def test_settling_either_side_of_the_limit(settle, passes):
    limit = settling_limit()
    found = step_figures(run(taus=(TAU, tau_for(settle))))["settle_ns"]
    print(f"rising step of {settle} ns: settle_ns {found:.4f} ns against at most {limit} ns")
    assert found == pytest.approx(settle, abs=1e-3)
    assert (found <= limit) == passes


def test_settling_runs_from_the_band_exit_to_the_last_band_entry():
    # Ring through the new value after the first step, leaving the band for the last time at 13.9 ns
    ring = triangle(13.8, -3e-3) + triangle(15.5, 1e-3)
    found = step_figures(run(taus=(FAST, FAST), extra=ring))
    leave = STARTS[0] + FAST * math.log(510 / 509)
    settled = 13.9 - 0.1 * DIFFERENTIAL_BAND / 3e-3
    print(f"ringing step: settle {found['settle_ns']:.5f} ns, analytic {settled - leave:.5f} ns")
    assert found["settle_ns"] == pytest.approx(settled - leave, abs=1e-4)


# Worse edge

@pytest.mark.parametrize("taus, starts", [
    ((0.75, 0.5), STARTS),
    ((0.5, 0.75), STARTS),
    ((TAU, TAU), (10.9, 20.5)),
    ((TAU, TAU), (10.5, 20.9)),
])
def test_worse_edge_is_taken_in_both_orders(taus, starts):
    found = step_figures(run(starts, taus))
    halfway = [start + tau * math.log(2) for start, tau in zip(starts, taus)]
    latency = max(moment - clock for moment, clock in zip(halfway, CLOCK_RISE))
    settle = max(rc_settle(tau) for tau in taus)
    print(f"taus {taus} ns, starts {starts} ns: settle {found['settle_ns']:.5f} ns (analytic {settle:.5f}), "
          f"latency {found['latency_ns']:.5f} ns (analytic {latency:.5f})")
    assert found["settle_ns"] == pytest.approx(settle, abs=1e-3)
    assert found["settle_outp_ns"] == pytest.approx(settle, abs=1e-3)
    assert found["latency_ns"] == pytest.approx(latency, abs=1e-4)


@pytest.mark.parametrize("taus", [(0.75, 0.5), (0.5, 0.75)])
def test_outp_settles_on_its_own(taus):
    # Slow outp against a fast outn, so outp alone settles later than the differential output
    outp, _ = outputs(share(taus=taus))
    _, outn = outputs(share(taus=(0.3, 0.3)))
    found = step_figures({"time": TIME, "v(outp)": outp, "v(outn)": outn, "v(clk)": CLOCK})
    print(f"outp taus {taus} ns, outn 0.3 ns: settle_outp_ns {found['settle_outp_ns']:.5f}, "
          f"settle_ns {found['settle_ns']:.5f}")
    assert found["settle_outp_ns"] == pytest.approx(rc_settle(max(taus)), abs=1e-3)
    assert found["settle_ns"] < found["settle_outp_ns"]


# Kicks

@pytest.mark.parametrize("first, second", [(0.3e-3, -0.2e-3), (-0.2e-3, 0.3e-3), (0.1e-3, 0.1e-3)])
def test_falling_edge_kick_is_the_larger_of_the_two(first, second):
    kicks = triangle(15.4, first) + triangle(25.4, second)
    found = step_figures(run(taus=(FAST, FAST), extra=kicks))
    expected = max(abs(first), abs(second)) * 1e3
    print(f"kicks of {first * 1e3} mV and {second * 1e3} mV: kick_fall_mv {found['kick_fall_mv']:.5f}")
    assert found["kick_fall_mv"] == pytest.approx(expected, abs=1e-4)
    assert found["kick_rise_mv"] == pytest.approx(0, abs=1e-6)
    assert found["kick_data_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("centre, name", [(17.9, "kick_data_mv"), (30.4, "kick_rise_mv"), (31.8, "kick_rise_mv")])
def test_data_and_rising_edge_kicks(centre, name):
    found = step_figures(run(taus=(FAST, FAST), extra=triangle(centre, -0.4e-3)))
    print(f"0.4 mV kick at {centre} ns: {', '.join(f'{key} {value:.5f}' for key, value in found.items())}")
    assert found[name] == pytest.approx(0.4, abs=1e-6)
    others = [key for key in ("kick_fall_mv", "kick_rise_mv", "kick_data_mv") if key != name]
    assert [found[key] for key in others] == pytest.approx([0, 0], abs=1e-6)


def test_kick_outside_its_window_is_not_counted():
    # A kick 2.5 ns after the falling edge lies past the fall window and before the data edge
    found = step_figures(run(taus=(FAST, FAST), extra=triangle(17.3, 0.5e-3)))
    print(f"kick at 17.3 ns: kick_fall_mv {found['kick_fall_mv']:.6f}, kick_data_mv {found['kick_data_mv']:.6f}")
    assert found["kick_fall_mv"] == pytest.approx(0, abs=1e-6)
    assert found["kick_data_mv"] == pytest.approx(0, abs=1e-6)


def test_tail_at_the_falling_edge_counts_as_its_kick():
    found = step_figures(run())
    tail = DIFFERENTIAL_SWING * math.exp(-(15 - STARTS[0]) / TAU) * 1e3
    print(f"tail at 15 ns: tail_fall_mv {found['tail_fall_mv']:.5f}, kick_fall_mv {found['kick_fall_mv']:.5f}, "
          f"analytic {tail:.5f}")
    assert found["tail_fall_mv"] == pytest.approx(tail, rel=1e-3)
    assert found["kick_fall_mv"] == pytest.approx(tail, rel=1e-3)


# Broken records

def with_value(name, index, value):
    traces = run()
    traces[name] = list(traces[name])
    traces[name][index] = value
    return traces


def drift():
    traces = run()
    traces["v(outp)"] = traces["v(outp)"] + np.interp(NS, [0, 27.5, 29.9, 40], [0, 0, 4e-3, 4e-3])
    return traces


def flat():
    traces = run()
    traces["v(outp)"], traces["v(outn)"] = outputs(np.zeros_like(NS))
    return traces


def without(name):
    traces = run()
    del traces[name]
    return traces


@pytest.mark.parametrize("traces, message", [
    ({**run(), "v(outn)": run()["v(outn)"][:-1]}, r"v\(outn\) has 6500 points, time 6501"),
    ({**run(), "v(clk)": run()["v(clk)"][:10]}, r"v\(clk\) has 10 points, time 6501"),
    (with_value("v(outn)", 3000, None), r"v\(outn\) is nan at point 3000"),
    (with_value("v(outp)", 12, np.nan), r"v\(outp\) is nan at point 12"),
    (with_value("v(outp)", 2500, "1.2x"), r"v\(outp\) is not numeric"),
    (with_value("time", 6000, "end"), "time is not numeric"),
    (with_value("v(clk)", 40, np.inf), r"v\(clk\) is inf at point 40"),
    (without("v(clk)"), r"the run has no trace v\(clk\)"),
    (flat(), r"v\(outp\) - v\(outn\) never leaves 0.5 LSB of its old value of 0.3188 V between 10 ns and 19.9 ns"),
    (drift(), r"v\(outp\) - v\(outn\) never settles"),
    ({name: wave[NS <= 31.5] for name, wave in run().items()}, "ends at 31.5 ns, before the last kick window ends"),
    ({**run(), "time": TIME[::-1]}, "time does not increase"),
])
def test_broken_record_fails(traces, message):
    with pytest.raises(MeasureError, match=message) as error:
        step_figures(traces)
    print(f"refused: {error.value}")


# Post script


def test_post_script_on_a_synthetic_run(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "step.raw", run())
    status, output = run_post(step.main, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert output.err == ""
    found = {name: float(value) for name, value in (line.split(" = ") for line in output.out.splitlines())}
    assert list(found) == FIGURES
    assert found["settle_ns"] == pytest.approx(rc_settle(), abs=1e-3)
    assert found["latency_ns"] == pytest.approx(STARTS[0] + TAU * math.log(2) - CLOCK_RISE[0], abs=1e-4)


def test_post_script_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert step.main() != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    status, output = run_post(step.main, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert output.out == ""
    assert "step.raw is missing" in output.err


@pytest.mark.parametrize("traces, message", [
    (without("v(outn)"), r"step.raw has no trace v\(outn\)"),
    (with_value("v(outp)", 4000, np.nan), r"v\(outp\) is nan at point 4000"),
    (flat(), "never leaves 0.5 LSB"),
    ({name: wave[NS <= 30] for name, wave in run().items()}, "ends at 30 ns"),
])
def test_post_script_fails_on_a_broken_run(tmp_path, monkeypatch, capsys, traces, message):
    write_raw(tmp_path / "step.raw", traces)
    status, output = run_post(step.main, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert output.out == ""
    assert output.err.startswith("step: ")
    assert re.search(message, output.err)


def test_post_script_fails_on_a_garbled_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "step.raw").write_bytes(b"Title: step\n\x00\x17garbage\xff" * 20)
    status, output = run_post(step.main, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert output.out == ""
    assert "step.raw is unreadable" in output.err


def test_windows_fit_the_clock():
    # Each settling window must end before the next rising edge, and every kick window inside the run
    for _, start, end, _ in STEPS:
        assert end < start + 10e-9
    for moments in step.KICKS.values():
        for moment, _ in moments:
            assert moment + step.KICK_WINDOW <= step.RUN_END
    print(f"windows {STEPS}, kicks {step.KICKS}, run end {step.RUN_END * 1e9} ns")


# Bench with and without KLU

# Start-up file of the sign-off's ngspice runs
STARTUP = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
KLU = ".option klu"


def bench_figures(folder, klu):
    """Figures of the bench deck at tt on the schematic, with or without KLU."""
    lines = (ROOT / "benches" / "step.sp").read_text().splitlines()
    assert KLU in lines, "the bench no longer sets KLU"
    if not klu:
        lines.remove(KLU)
    header = Kit().header("tt", 27) + f".param vdd={VDD}\n.include {ROOT / 'views' / 'spice' / 'dac8.spice'}\n"
    deck = lines[0] + "\n" + header + "\n".join(lines[1:]) + "\n"

    # Run in a folder of its own, in the sign-off's mode
    folder.mkdir()
    (folder / ".spiceinit").write_text(STARTUP)
    ngspice.run(deck, folder, "step", timeout=None, environment={"SPICE_USERINIT_DIR": str(folder)})
    return step_figures(read_traces(folder / step.RAW, step.TRACES))


def test_klu_gives_the_figures_of_the_default_solver(tmp_path):
    found = {}
    for klu in (True, False):
        print(f"running the bench at tt {'with' if klu else 'without'} KLU", flush=True)
        found[klu] = bench_figures(tmp_path / ("klu" if klu else "sparse"), klu)
        print(", ".join(f"{name} {value:.5f}" for name, value in found[klu].items()))
    assert 2 < found[False]["settle_ns"] < 5
    assert list(found[True]) == FIGURES
    for name in FIGURES:
        assert found[True][name] == pytest.approx(found[False][name], abs=1e-3)
