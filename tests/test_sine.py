# Sine testbench of dac8
import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from penvane.kit import Kit
from penvane.measure import sine
from penvane.measure.raw import MeasureError
from penvane.sim import ngspice

from transient_files import run_post, write_raw

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "make_sine.py"
DECK = ROOT / "benches" / "sine.sp"
NETLIST = ROOT / "views" / "spice" / "dac8.spice"

spec = importlib.util.spec_from_file_location("make_sine", SCRIPT)
make_sine = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_sine)

VDD = 1.5
VOLTS_PER_CODE = 2.5e-6 * 500
DELAY = 0.45e-9
TAU = 0.6e-9
START, STOP = sine.record_window()

# Sign-off's start-up file, so that the simulator runs in the bench's own mode
STARTUP = "set ngbehavior=hsa\nset num_threads=1\n"


def uneven_time(stop=STOP):
    """A 100 ps grid with 5 ps steps through the first nanosecond after every clock edge."""
    coarse = np.arange(0, stop, 100e-12)
    edges = np.arange(0, stop, sine.CLOCK_PERIOD)
    fine = (edges[:, None] + np.arange(0, 1e-9, 5e-12)).ravel()
    return np.unique(np.concatenate([coarse, fine[fine < stop], [stop]]))


def dac_traces(harmonics=None, time=None):
    """Outputs of an ideal DAC with its delay and pole, plus differential tones at the given bins (V)."""
    time = uneven_time() if time is None else time
    codes = sine.applied_codes()
    level = sine.held_codes(time - START, codes, DELAY, TAU)
    difference = np.zeros_like(time)
    for index, amplitude in (harmonics or {}).items():
        difference += amplitude * np.sin(2 * np.pi * index * (time - START) / (sine.SAMPLES * sine.CLOCK_PERIOD) + 1)
    return {"time": time,
            "v(outp)": VDD - VOLTS_PER_CODE * level + difference / 2,
            "v(outn)": VDD - VOLTS_PER_CODE * (255 - level) - difference / 2,
            "v(xdac.vcas)": 0.33 + 1e-3 * np.sin(2 * np.pi * time / 37e-9),
            "i(vdda)": np.full_like(time, -0.65e-3),
            "i(vddd)": np.full_like(time, -0.05e-3)}


def fundamental_v(traces):
    """Amplitude of the differential record at the fundamental, by direct projection (V)."""
    moments = sine.sample_times(START)
    record = np.interp(moments, traces["time"], traces["v(outp)"] - traces["v(outn)"])
    phase = 2 * np.pi * sine.CYCLES * np.arange(sine.RECORD_POINTS) / sine.RECORD_POINTS
    return 2 * abs(np.dot(record, np.exp(-1j * phase))) / sine.RECORD_POINTS


# Synthetic records

def test_ideal_dac_has_no_distortion_and_its_fit_is_exact():
    found = sine.figures(dac_traces())
    print(", ".join(f"{name} {value:.6g}" for name, value in found.items()))
    assert found["sfdr_ideal_db"] == pytest.approx(60.35, abs=0.01)
    assert found["sfdr_db"] == pytest.approx(60.75, abs=0.1)
    assert found["distortion_dbc"] < -110
    assert found["fit_delay_ns"] == pytest.approx(DELAY * 1e9, abs=1e-3)
    assert found["fit_tau_ns"] == pytest.approx(TAU * 1e9, rel=5e-3)
    assert found["fit_gain_mv"] == pytest.approx(-2 * VOLTS_PER_CODE * 1e3, rel=1e-4)


def test_third_harmonic_under_the_quantisation_spurs_is_found():
    traces = dac_traces({21: 0.1e-3})
    expected = 20 * math.log10(0.1e-3 / fundamental_v(traces))
    found = sine.figures(traces)
    print(f"harmonic at {expected:.3f} dBc: SFDR {found['sfdr_db']:.3f} dB at bin {found['sfdr_spur_bin']}, "
          f"distortion {found['distortion_dbc']:.3f} dBc at bin {found['distortion_spur_bin']}")
    assert -72 < expected < -68
    assert found["sfdr_db"] == pytest.approx(60.75, abs=0.1)
    assert found["sfdr_spur_bin"] != 21
    assert found["distortion_spur_bin"] == 21
    assert found["distortion_dbc"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("second, third", [(30e-6, 60e-6), (60e-6, 30e-6)])
def test_larger_harmonic_is_picked_in_either_order(second, third):
    traces = dac_traces({14: second, 21: third})
    found = sine.figures(traces)
    larger, bin_ = max((second, 14), (third, 21))
    expected = 20 * math.log10(larger / fundamental_v(traces))
    print(f"second {second * 1e6:g} uV, third {third * 1e6:g} uV: {found['distortion_dbc']:.3f} dBc "
          f"at bin {found['distortion_spur_bin']}")
    assert found["distortion_spur_bin"] == bin_
    assert found["distortion_dbc"] == pytest.approx(expected, abs=0.05)


def test_supply_current_is_integrated_over_time():
    traces = dac_traces()
    time = traces["time"]

    # Draw 1 mA in the first half of the record and 0.5 mA in the second, sampled more densely in the first
    half = START + (STOP - START) / 2
    dense = np.arange(START, half, 1e-12)
    time = np.unique(np.concatenate([time, dense]))
    current = np.where(time < half, -0.8e-3, -0.3e-3)
    found = sine.supply_ma(time, {"i(vdda)": current, "i(vddd)": np.full_like(time, -0.2e-3)}, START, STOP)
    inside = (time >= START) & (time <= STOP)
    by_points = -np.mean(current[inside] - 0.2e-3) * 1e3
    print(f"integrated {found:.6f} mA, mean of the points {by_points:.4f} mA")
    assert found == pytest.approx(0.75, rel=1e-3)
    assert by_points > 0.9


def test_ripple_is_taken_inside_the_record_only():
    time = uneven_time()
    vcas = np.full_like(time, 0.33)
    vcas[np.argmin(abs(time - 5e-9))] = 0.40
    vcas[np.argmin(abs(time - 300e-9))] = 0.334
    vcas[np.argmin(abs(time - 400e-9))] = 0.329
    found = sine.ripple_mv(time, vcas, START, STOP)
    print(f"ripple {found:.4f} mV, with a 70 mV step before the record")
    assert found == pytest.approx(5.0)


def test_ideal_held_codes_start_from_the_previous_code():
    codes = sine.applied_codes()
    moments = np.array([0.0, DELAY, DELAY + 1e-15, DELAY + 9e-9, sine.CLOCK_PERIOD + DELAY + 9e-9])
    level = sine.held_codes(moments, codes, DELAY, TAU)
    print(f"codes {codes[-1]}, {codes[0]}, {codes[1]}: held {np.round(level, 3)}")
    assert level[1] == pytest.approx(codes[-1], abs=1e-4)
    assert level[3] == pytest.approx(codes[0], abs=0.01)
    assert level[4] == pytest.approx(codes[1], abs=0.01)


# Refusals

def test_short_run_fails():
    traces = dac_traces(time=uneven_time(600e-9))
    with pytest.raises(MeasureError) as error:
        sine.figures(traces)
    print(error.value)
    assert "too short" in str(error.value)


def test_late_start_fails():
    traces = dac_traces()
    keep = traces["time"] > START + 1e-9
    with pytest.raises(MeasureError) as error:
        sine.figures({name: wave[keep] for name, wave in traces.items()})
    print(error.value)


def test_reversed_supply_fails():
    traces = dac_traces()
    traces["i(vdda)"] = -traces["i(vdda)"]
    traces["i(vddd)"] = -traces["i(vddd)"]
    with pytest.raises(MeasureError) as error:
        sine.figures(traces)
    print(error.value)


def test_flat_output_fails():
    traces = dac_traces()
    traces["v(outp)"] = np.full_like(traces["time"], 1.3)
    traces["v(outn)"] = np.full_like(traces["time"], 1.2)
    with pytest.raises(MeasureError) as error:
        sine.figures(traces)
    print(error.value)


def test_post_script_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / sine.RAW, dac_traces({21: 1e-3}))
    status, output = run_post(sine.main, tmp_path, monkeypatch, capsys)
    assert status == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", output.out, re.M))
    for name in ("sfdr_db", "sfdr_ideal_db", "distortion_dbc", "vcas_ripple_mv", "idd_ma"):
        assert math.isfinite(float(printed[name]))
    assert float(printed["idd_ma"]) == pytest.approx(0.7, rel=1e-6)
    assert float(printed["vcas_ripple_mv"]) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("fault", ["no raw file", "no vcas", "nan in outp", "short run"])
def test_post_script_fails_on_a_bad_run(tmp_path, monkeypatch, capsys, fault):
    traces = dac_traces()
    if fault == "no vcas":
        del traces["v(xdac.vcas)"]
    elif fault == "nan in outp":
        traces["v(outp)"][5000] = np.nan
    elif fault == "short run":
        traces = dac_traces(time=uneven_time(400e-9))
    if fault != "no raw file":
        write_raw(tmp_path / sine.RAW, traces)
    status, output = run_post(sine.main, tmp_path, monkeypatch, capsys)
    assert status == 1
    assert output.err.startswith("sine: ")
    assert output.out == ""


def test_post_script_needs_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sine.main() == 2
    print(capsys.readouterr().err, end="")


# Deck

def test_deck_is_written_by_its_script():
    text = DECK.read_text()
    lines = text.splitlines()
    assert text == make_sine.deck(), "benches/sine.sp is stale; run benches/make_sine.py"
    assert lines[1].startswith("* Written by benches/make_sine.py")
    assert "xdac d7 d6 d5 d4 d3 d2 d1 d0 clk iref outp outn vdda vddd 0 dac8" in lines
    assert "vclk clk 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)" in lines
    assert "iref vdda iref 10u" in lines
    assert "set num_threads=1" in lines
    for word in ("bypass", "uic", "interp"):
        assert word not in text.lower()
    print(f"{len(lines)} lines, {text.count('pwl(')} data sources")


def test_deck_applies_the_codes_at_the_rising_edges():
    sources = dict(re.findall(r"^vd(\d) d\d 0 pwl\((.*)\)$", DECK.read_text(), re.M))
    assert sorted(sources) == [str(bit) for bit in range(sine.BITS)]

    # Read every bit at the rising edges and halfway through each launch edge
    def level(points, moment):
        values = points.replace("{vdd}", str(VDD)).replace("n", "e-9").split()
        times, levels = np.array(values[0::2], dtype=float), np.array(values[1::2], dtype=float)
        return np.interp(moment, times, levels)

    edges = START + sine.CLOCK_PERIOD * np.arange(sine.SAMPLES)
    read = np.zeros(edges.size, dtype=int)
    for bit, points in sources.items():
        read += (level(points, edges) > VDD / 2).astype(int) << int(bit)
    print(f"codes at the first edges {read[:6].tolist()}")
    assert read.tolist() == sine.applied_codes()
    first = sum((level(points, 0.0) > VDD / 2) << int(bit) for bit, points in sources.items())
    assert first == sine.applied_codes()[-sine.SETTLING_CLOCKS]

    # Hold every code from 2.5 ns after a falling edge to 2.5 ns after the next
    for bit, points in sources.items():
        changes = np.array(points.replace("{vdd}", "1").replace("n", "e-9").split()[2::4], dtype=float)
        assert np.allclose(np.mod(changes, sine.CLOCK_PERIOD), sine.LAUNCH, atol=1e-15)


# Simulations

def short_run(folder, setup, name):
    """One shortened sine at tt, with the sign-off's header and start-up file."""
    title, body = make_sine.deck(setup).split("\n", 1)
    deck = f"{title}\n{Kit().header('tt', 27)}.param vdd={VDD}\n.include {NETLIST}\n{body}"
    startup = folder / f"{name}_init"
    startup.mkdir(parents=True)
    (startup / ".spiceinit").write_text(STARTUP)
    log = ngspice.run(deck, folder / name, name, environment={"SPICE_USERINIT_DIR": str(startup)})
    return log, sine.read_record(folder / name / sine.RAW)


def test_supply_current_matches_the_operating_point(tmp_path):
    code = 181

    # Hold the clock high for the operating point, as a low clock leaves the latches' storage nodes floating
    setup = make_sine.Setup(clocks=3, hold_code=code, after_write=(f"alter vclk dc={VDD}", "op", "print i(vdda) i(vddd)"))
    log, traces = short_run(tmp_path, setup, "held")
    start, stop = START, START + 3 * sine.CLOCK_PERIOD
    found = sine.supply_ma(traces["time"], {name: traces[name] for name in sine.SUPPLIES}, start, stop)

    # Take the branch currents of the operating point printed after the transient
    printed = dict(re.findall(r"^(i\(vdd[ad]\)) = (\S+)", log, re.M))
    assert set(printed) == set(sine.SUPPLIES), "the operating point printed no supply current"
    static = -sum(float(value) for value in printed.values()) * 1e3
    print(f"code {code}: transient {found:.5f} mA, operating point {static:.5f} mA "
          f"({', '.join(f'{name} {float(value) * 1e3:.5f} mA' for name, value in printed.items())})")
    assert static == pytest.approx(0.70, abs=0.1)

    # Allow for the clock's own current, which the operating point does not draw
    assert found == pytest.approx(static, rel=0.03)


def test_klu_gives_the_default_solver_record(tmp_path):
    records = {}
    for klu in (True, False):
        setup = make_sine.Setup(clocks=3, klu=klu)
        _, traces = short_run(tmp_path, setup, "klu" if klu else "sparse")
        outp = sine.resampled(traces["time"], traces["v(outp)"], START, "v(outp)", clocks=3)
        outn = sine.resampled(traces["time"], traces["v(outn)"], START, "v(outn)", clocks=3)
        records[klu] = outp - outn
    difference = np.abs(records[True] - records[False])
    print(f"largest difference {difference.max() * 1e3:.4f} mV, settled {difference[31::32].max() * 1e3:.5f} mV")
    assert difference[31::32].max() < 0.05 * VOLTS_PER_CODE
    assert difference.max() < 0.5 * VOLTS_PER_CODE
