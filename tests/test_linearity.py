# Static linearity of the DAC
from pathlib import Path

import numpy as np
import pytest

from penvane.kit import Kit
from penvane.measure import full_sweep, linearity
from penvane.measure.linearity import (SWEEP_CODES, bit_sources, carry_codes, checked_sweep, code_table,
                                       cumulative_codes, distance_lsb, dnl, inl, outputs, source_currents,
                                       static_figures, superposed, sweep_codes)
from penvane.measure.raw import MeasureError, read_traces
from penvane.sim import ngspice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "views" / "spice" / "dac8.spice"

LSB = 2.5e-6
CODES = np.arange(256)

# Mismatch sample of the comparison with a sweep of every code, and the agreement required (LSB)
SEED = 11
AGREEMENT_LSB = 0.001

# Start-up lines that the sign-off hands to ngspice through SPICE_USERINIT_DIR
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def ideal_sources(**changes):
    """Source currents of dac8 in LSB, with the named sources changed."""
    sources = {f"b{1 << bit}": float(1 << bit) for bit in range(5)}
    sources.update({f"u{index}": 32.0 for index in range(1, 8)})
    sources.update(changes)
    return sources


def sweep(sources, offset=0.0, codes=SWEEP_CODES):
    """Output current at each code for ideal superposition of the given sources (A)."""
    points = {}
    for code in codes:
        total = offset + sum(sources[f"u{index}"] for index in range(1, (code >> 5) + 1))
        total += sum(sources[f"b{1 << bit}"] for bit in range(5) if (code >> bit) & 1)
        points[int(code)] = total * LSB
    return points


def standin(scale=None, swapped=False):
    """Ideal dac8 of switched current sources, with the named sources scaled."""
    scale = scale or {}
    on = {bit: f"u(v(d{bit})-v(vdda)/2)" for bit in range(8)}
    lines = [".subckt dac8 d7 d6 d5 d4 d3 d2 d1 d0 clk iref outp outn vdda vddd vss",
             "riref iref vss 10k",
             f"bmsb msb vss v=4*{on[7]}+2*{on[6]}+{on[5]}"]
    switches = [(f"b{1 << bit}", 1 << bit, on[bit]) for bit in range(5)]
    switches += [(f"u{index}", 32, f"u(v(msb)-{index - 0.5})") for index in range(1, 8)]
    plus, minus = ("outn", "outp") if swapped else ("outp", "outn")
    for name, weight, switch in switches:
        current = f"{weight * LSB * scale.get(name, 1.0):.12g}"
        lines.append(f"b{name}p {plus} vss i={current}*{switch}")
        lines.append(f"b{name}n {minus} vss i={current}*(1-{switch})")
    return "\n".join(lines + [".ends", ""])


@pytest.fixture
def signoff_init(tmp_path, monkeypatch):
    folder = tmp_path / "spice"
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    return folder


@pytest.fixture
def bench(tmp_path, monkeypatch, signoff_init):
    """Run main() on a stand-in netlist with the variables set as the sign-off sets them."""
    header = tmp_path / "header.spice"
    header.write_text("* tt\n" + Kit().header("tt", 27, seed=1) + ".param vdd=1.5\n")
    settings = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.5",
                "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "", "SIGNOFF_HEADER": str(header)}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)

    def run(netlist, name):
        folder = tmp_path / name
        folder.mkdir()
        cells = folder / "cells.spice"
        cells.write_text(netlist)
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
        return linearity.main()

    return run


def printed(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_three_bit_case_by_hand():
    # One binary bit and three unary sources of 2 LSB, carries at codes 1 to 4, code 5 never swept
    full = np.array([0, 1.2, 2.0, 3.1, 3.9, 5.0, 5.8, 7.05]) * 1e-6
    print("3-bit sweep with its superposition worked out by hand")
    assert cumulative_codes(1, 2) == (0, 1, 2, 4, 6)
    assert carry_codes(1, 2) == (1, 2, 3, 4)
    assert sweep_codes(1, 2) == (0, 1, 2, 3, 4, 6, 7)
    points = {code: full[code] for code in sweep_codes(1, 2)}
    assert source_currents(points, binary_bits=1) == pytest.approx(
        {"b1": 1.2e-6, "u1": 2.0e-6, "u2": 1.9e-6, "u3": 1.9e-6})
    assert superposed(points, 1) == pytest.approx(np.array([0, 1.2, 2.0, 3.2, 3.9, 5.1, 5.8, 7.0]) * 1e-6)

    output = outputs(points, 1)
    assert output == pytest.approx(np.array([0, 1.2, 2.0, 3.1, 3.9, 5.1, 5.8, 7.0]) * 1e-6)
    assert dnl(output) == pytest.approx([0.2, -0.2, 0.1, -0.2, 0.2, -0.3, 0.2])
    assert inl(output) == pytest.approx([0, 0.2, 0, 0.1, -0.1, 0.1, -0.2, 0], abs=1e-12)
    figures = static_figures(points, 1)
    assert figures["dnl_untrimmed_lsb"] == pytest.approx(0.3)
    assert figures["inl_untrimmed_lsb"] == pytest.approx(0.2)
    assert figures["carry_error_lsb"] == pytest.approx(0.1)
    assert figures["full_scale_check_lsb"] == pytest.approx(0.05)
    assert figures["full_scale_ua"] == pytest.approx(7.0)


def test_eight_bit_sources_at_the_cumulative_codes():
    sources = ideal_sources(b4=4.2, u5=31.7)
    points = sweep(sources, offset=0.3)
    print(f"8-bit source currents taken back from an ideal sweep of codes {SWEEP_CODES}")
    assert SWEEP_CODES == (0, 1, 2, 4, 8, 16, 31, 32, 63, 64, 96, 127, 128, 160, 192, 224, 255)
    assert carry_codes() == (31, 32, 63, 64, 127, 128)
    assert source_currents(points) == pytest.approx({name: value * LSB for name, value in sources.items()})
    assert superposed(points) == pytest.approx(np.array(list(sweep(sources, 0.3, CODES).values())))
    figures = static_figures(points)
    assert figures["offset_ua"] == pytest.approx(0.3 * 2.5)
    assert figures["full_scale_check_lsb"] == pytest.approx(0, abs=1e-9)


def test_dnl_just_past_half_an_lsb():
    figures = static_figures(sweep(ideal_sources(u1=32.51, u2=31.49)))
    print(f"u1 0.51 LSB high and u2 0.51 LSB low: DNL {figures['dnl_untrimmed_lsb']:.4f} LSB")
    assert figures["dnl_untrimmed_lsb"] == pytest.approx(0.51)
    assert figures["dnl_untrimmed_lsb"] > 0.5


def test_inl_just_past_half_an_lsb():
    # Spread the error over two sources at each end so that no step reaches 0.5 LSB
    figures = static_figures(sweep(ideal_sources(u1=32.255, u2=32.255, u6=31.745, u7=31.745)))
    print(f"INL {figures['inl_untrimmed_lsb']:.4f} LSB at a DNL of {figures['dnl_untrimmed_lsb']:.4f} LSB")
    assert figures["inl_untrimmed_lsb"] == pytest.approx(0.51)
    assert figures["inl_untrimmed_lsb"] > 0.5
    assert figures["dnl_untrimmed_lsb"] == pytest.approx(0.255)


@pytest.mark.parametrize("first, second, worst_inl", [(0.3, -0.4, 0.3), (-0.4, 0.3, 0.4)])
def test_worst_dnl_of_two_unequal_errors(first, second, worst_inl):
    # Set the steps at codes 32 and 96, and put the sum back into u5 so that the LSB stays exact
    sources = ideal_sources(u1=32 + first, u3=32 + second, u5=32 - first - second)
    steps = dnl(outputs(sweep(sources)))
    figures = static_figures(sweep(sources))
    print(f"DNL {steps[31]:+.2f} at code 32 and {steps[95]:+.2f} at code 96: worst {figures['dnl_untrimmed_lsb']:.3f}")
    assert steps[31] == pytest.approx(first)
    assert steps[95] == pytest.approx(second)
    assert figures["dnl_untrimmed_lsb"] == pytest.approx(0.4)
    assert figures["inl_untrimmed_lsb"] == pytest.approx(worst_inl)


@pytest.mark.parametrize("error", [0.101, -0.101])
def test_carry_error_both_signs(error):
    points = sweep(ideal_sources())
    points[63] += error * LSB
    figures = static_figures(points)
    print(f"code 63 {error:+} LSB from its superposed value: carry error {figures['carry_error_lsb']:.4f} LSB")
    assert figures["carry_error_lsb"] == pytest.approx(0.101)
    assert figures["carry_error_lsb"] > 0.1
    assert outputs(points)[63] == pytest.approx((63 + error) * LSB)


@pytest.mark.parametrize("first, second", [(0.04, -0.07), (-0.07, 0.04)])
def test_largest_carry_error_of_two(first, second):
    points = sweep(ideal_sources())
    points[31] += first * LSB
    points[127] += second * LSB
    figures = static_figures(points)
    print(f"code 31 {first:+} LSB and code 127 {second:+} LSB: carry error {figures['carry_error_lsb']:.4f} LSB")
    assert figures["carry_error_lsb"] == pytest.approx(0.07)


@pytest.mark.parametrize("error", [0.3, -0.3])
def test_direct_full_scale_leaves_the_endpoint_line(error):
    points = sweep(ideal_sources())
    points[255] += error * LSB
    figures = static_figures(points)
    print(f"code 255 {error:+} LSB from its superposed value: full-scale check {figures['full_scale_check_lsb']:.4f} LSB")
    assert figures["full_scale_check_lsb"] == pytest.approx(0.3)
    assert figures["full_scale_ua"] == pytest.approx(637.5)
    assert figures["dnl_untrimmed_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.1, -0.26), (-0.26, 0.1)])
def test_op_check_takes_the_farther_point(low, high):
    points = sweep(ideal_sources())
    print(f"operating points {low:+} LSB at code 37 and {high:+} LSB at code 201")
    currents = {37: (37 + low) * LSB, 128: 128 * LSB, 201: (201 + high) * LSB}
    distance = distance_lsb(points, currents)
    assert distance == pytest.approx(0.26)
    assert distance > linearity.OP_LIMIT_LSB


def test_op_check_catches_a_factor_of_two():
    points = sweep(ideal_sources())
    print("operating points at twice the superposed outputs")
    assert distance_lsb(points, {code: code * LSB for code in (37, 128, 201)}) == pytest.approx(0, abs=1e-9)
    assert distance_lsb(points, {code: 2 * code * LSB for code in (37, 128, 201)}) == pytest.approx(201)


@pytest.mark.parametrize("currents, message", [
    ({}, "no currents"), ({256: 0.0}, "outside"), ({37: float("nan")}, "nan")])
def test_bad_operating_points_fail(currents, message):
    print(f"operating points {currents}")
    with pytest.raises(MeasureError, match=message):
        distance_lsb(sweep(ideal_sources()), currents)


def broken(kind):
    codes = np.array(SWEEP_CODES, dtype=float)
    current = codes * LSB
    if kind == "missing code":
        codes, current = np.delete(codes, 8), np.delete(current, 8)
    elif kind == "foreign code":
        codes[8] = 62
    elif kind == "repeated code":
        codes[9] = 63
    elif kind == "out of order":
        codes[[8, 9]] = codes[[9, 8]]
    elif kind == "fractional code":
        codes[8] += 0.01
    elif kind == "nan current":
        current[8] = np.nan
    elif kind == "infinite current":
        current[8] = np.inf
    elif kind == "nan code":
        codes[8] = np.nan
    elif kind == "fewer currents":
        current = current[:-1]
    elif kind == "falling output":
        current = current[::-1].copy()
    return codes, current


@pytest.mark.parametrize("kind, message", [
    ("missing code", "code 63 is missing"), ("foreign code", "code 62, which is not one"),
    ("repeated code", "code 63 appears twice"), ("out of order", "out of order at point 8"),
    ("fractional code", "not an integer"), ("nan current", "nan"), ("infinite current", "inf"),
    ("nan code", "nan"), ("fewer currents", "17 codes but 16 currents"),
    ("falling output", "does not rise from code 0 to code 255")])
def test_bad_sweep_fails(kind, message):
    codes, current = broken(kind)
    print(f"sweep: {kind}")
    with pytest.raises(MeasureError, match=message):
        checked_sweep(codes, current)


def test_good_sweep_is_keyed_by_code():
    codes = np.array(SWEEP_CODES, dtype=float) + 1e-9
    points = checked_sweep(codes, codes * LSB)
    print(f"sweep of {len(points)} codes read back")
    assert list(points) == list(SWEEP_CODES)
    assert points[127] == pytest.approx(127 * LSB)


def test_point_missing_from_the_sources_fails():
    points = sweep(ideal_sources())
    del points[96]
    print("no point at code 96")
    with pytest.raises(MeasureError, match="no point at code 96"):
        static_figures(points)


@pytest.mark.parametrize("drop", [1.0, 17.0])
def test_falling_step_is_measured(drop):
    codes = np.array(SWEEP_CODES, dtype=float)
    current = codes * LSB
    current[codes >= 128] -= drop * LSB
    print(f"step from code 127 to 128 falls by {drop - 1:g} LSB")
    points = checked_sweep(codes, current)
    lsb = (255 - drop) * LSB / 255
    assert static_figures(points)["dnl_untrimmed_lsb"] == pytest.approx(abs((LSB * (1 - drop)) / lsb - 1), rel=1e-9)


def test_empty_sweep_fails():
    print("no points")
    with pytest.raises(MeasureError, match="no points"):
        static_figures({})


def test_flat_output_has_no_lsb():
    print("flat output")
    with pytest.raises(MeasureError, match="average LSB"):
        static_figures({code: 1e-6 for code in SWEEP_CODES})


def test_missing_and_garbled_raw_files_fail(tmp_path):
    print("raw file missing, then garbled")
    with pytest.raises(MeasureError, match="missing"):
        linearity.bench_figures(tmp_path)
    (tmp_path / linearity.RAW).write_bytes(b"Title: linearity\nNo. Points: banana\n\x00\x01")
    with pytest.raises(MeasureError, match="unreadable"):
        linearity.bench_figures(tmp_path)


def test_aborted_analysis_fails():
    print("log of an aborted sweep")
    linearity.check_log("No. of Data Rows : 17\n")
    with pytest.raises(ngspice.SimulationError, match="aborted"):
        linearity.check_log("doAnalyses: Too many iterations without convergence\ndc simulation(s) aborted\n")


@pytest.mark.parametrize("sweeps, message", [((("a.raw", (1, 2, 3)),), "start at code 0"),
                                             ((("a.raw", (0, 2, 2)),), "must rise")])
def test_deck_refuses_a_bad_table(sweeps, message):
    print(f"sweeps {sweeps}")
    with pytest.raises(ValueError, match=message):
        linearity.deck("header.spice", "dac8.spice", 1.5, sweeps)


def test_deck_bits_follow_the_code(tmp_path, signoff_init):
    # Drive the bit sources of the deck from the code table into plain loads
    loads = [f"rload{bit} d{bit} 0 1k" for bit in range(8)]
    deck = "\n".join(["bits: behavioural bit sources", "vindex index 0 0", code_table(SWEEP_CODES),
                      *bit_sources(1.5), *loads, ".control", "set num_threads=1",
                      f"dc vindex 0 {len(SWEEP_CODES) - 1} 1",
                      "write bits.raw v(code) " + " ".join(f"v(d{bit})" for bit in range(8)),
                      ".endc", ".end", ""])
    ngspice.run(deck, tmp_path, "bits")
    traces = read_traces(tmp_path / "bits.raw", ["v(code)"] + [f"v(d{bit})" for bit in range(8)])
    assert traces["v(code)"] == pytest.approx(SWEEP_CODES)
    codes = np.array(SWEEP_CODES)
    for index, code in enumerate(SWEEP_CODES):
        levels = "".join(str(round(traces[f"v(d{bit})"][index] / 1.5)) for bit in reversed(range(8)))
        print(f"code {code:3d}: bits {levels}")
        assert levels == f"{code:08b}"
    for bit in range(8):
        assert traces[f"v(d{bit})"] == pytest.approx(1.5 * ((codes >> bit) & 1), abs=1e-9)


def test_seventeen_codes_match_every_code(tmp_path):
    # One mismatch sample at tt, the bench's sweep and a sweep of every code in one ngspice process
    header = tmp_path / "header.spice"
    header.write_text(Kit().header("tt", 27, mismatch=True, seed=SEED) + ".param vdd=1.5\n")
    print(f"dac8 at tt, seed {SEED}: 17 codes, then 256 codes", flush=True)
    linearity.simulate(linearity.deck(header, NETLIST, 1.5, full_sweep.sweeps()), tmp_path)
    result = full_sweep.compare(tmp_path)
    for name in ("dnl_untrimmed_lsb", "inl_untrimmed_lsb", "carry_error_lsb"):
        full, bench = result["full"][name], result["bench"][name]
        print(f"{name}: 256 codes {full:.6f}, 17 codes {bench:.6f}, difference {bench - full:+.2e}")
        assert bench == pytest.approx(full, abs=AGREEMENT_LSB)
    print(f"superposition error over every code {result['superposition_error_lsb']:.4f} LSB "
          f"at code {result['worst_code']}")

    # Check the sample carries mismatch, so that the comparison is not of an ideal DAC
    assert result["full"]["dnl_untrimmed_lsb"] > 0.02


def test_ideal_standin_is_linear(bench, capsys):
    assert bench(standin(), "ideal") == 0
    figures = printed(capsys.readouterr().out)
    print(f"ideal stand-in: {figures}")
    for name in ("dnl_untrimmed_lsb", "inl_untrimmed_lsb", "carry_error_lsb", "op_check_lsb"):
        assert figures[name] == pytest.approx(0, abs=1e-6)
    assert figures["full_scale_ua"] == pytest.approx(637.5, rel=1e-6)
    assert figures["offset_ua"] == pytest.approx(0, abs=1e-6)
    assert figures["outn_sum_error_pct"] == pytest.approx(0, abs=1e-6)


def test_standin_with_the_8_lsb_source_10_percent_high(bench, capsys):
    # At 8.8 LSB the span is 255.8 LSB, so LSB = 255.8/255 of the unit current.
    # The bit 3 steps come out at 1.8 units and the steps that drop it (15 to 16 and so on) at 0.2 units.
    # The worst INL is at code 8 (0.8 units above the line) and at code 247 (0.8 units below).
    assert bench(standin({"b8": 1.1}), "b8_high") == 0
    figures = printed(capsys.readouterr().out)
    print(f"8 LSB source 10 % high: {figures}")
    assert figures["dnl_untrimmed_lsb"] == pytest.approx(1 - 0.2 * 255 / 255.8, rel=1e-5)
    assert figures["inl_untrimmed_lsb"] == pytest.approx(0.8 * 247 / 255.8, rel=1e-5)
    assert figures["full_scale_ua"] == pytest.approx(255.8 * 2.5, rel=1e-6)
    assert figures["carry_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["op_check_lsb"] == pytest.approx(0, abs=1e-6)


def test_swapped_outputs_fail(bench, capsys):
    assert bench(standin(swapped=True), "swapped") == 1
    error = capsys.readouterr().err
    print(f"swapped outputs: {error.strip()}")
    assert "does not rise" in error


def test_missing_settings_fail(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert linearity.main() == 2
    print(f"no run folder: {capsys.readouterr().err.strip()}")
