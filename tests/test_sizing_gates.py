# Decoder gate sizing
import time
from dataclasses import replace

import pytest

from penvane.sim import ngspice
from penvane.sim.ngspice import SimulationError
from penvane.sizing import gates
from penvane.sizing.gates import (DECODER, Devices, Gate, Reference, evaluate, load, parallel,
                                  predicted_delay, reference_inverter, resistances, series,
                                  table_errors, widths)

# Round figures, near the extracted ones, for the sizing rules
DEVICES = Devices(r_eqn=9.4e3, r_eqp=26e3, gate_n=1.45e-15, gate_p=1.08e-15,
                  drain_n=1.32e-15, drain_p=1.02e-15)

# The step-response model is fitted on capacitors, while fanout gates are a nonlinear load
# whose charge is taken over a full swing although the delay ends at half swing. The
# procedure's own run puts inverters within about 10 % of the prediction. A band of ±35 %
# leaves room for that and still fails a factor of 2 either way (0.5 and 2 are outside it).
TOLERANCE = 0.35


def gate_named(name, decoder=DECODER):
    return next(gate for gate in decoder if gate.name == name)


def swapped(name, **changes):
    return tuple(replace(gate, **changes) if gate.name == name else gate for gate in DECODER)


@pytest.mark.parametrize("ratios, expected", [((2, 3), 1.2), ((3, 3, 3), 1.0), ((2, 2), 1.0),
                                              ((4,), 4.0)])
def test_series_devices(ratios, expected):
    assert series(*ratios) == pytest.approx(expected)


@pytest.mark.parametrize("ratios, expected", [((2, 3), 5.0), ((1, 1, 1), 3.0), ((2.8,), 2.8)])
def test_parallel_devices(ratios, expected):
    assert parallel(*ratios) == pytest.approx(expected)


def test_decoder_matches_table():
    for code in range(8):
        values = evaluate(DECODER, code)
        levels = "".join(str(int(values[output])) for output in reversed(gates.OUTPUTS))
        print(f"code {code:03b}: T7 to T1 {levels}")
    assert table_errors(DECODER) == []


def test_decoder_uses_nand_and_inverters_only():
    assert {gate.kind for gate in DECODER} <= {"inv", "nand2", "nand3"}
    assert set(gates.OUTPUTS) <= {gate.output for gate in DECODER}
    assert len({gate.output for gate in DECODER}) == len(DECODER)


@pytest.mark.parametrize("decoder", [
    swapped("g3", inputs=("an", "bn")),
    swapped("g5", inputs=("abn", "abn")),
    swapped("nbc", inputs=("b", "a")),
    swapped("g1", kind="nand2", inputs=("an", "bn")),
    swapped("g4", inputs=("bn",)),
    tuple(gate for gate in DECODER if gate.name != "g7") + (Gate("g7", "inv", ("abn",), "t7"),),
], ids=["g3", "g5", "nbc", "g1", "g4", "g7"])
def test_wrong_gate_fails_table(decoder):
    errors = table_errors(decoder)
    print(f"{len(errors)} outputs wrong, first {errors[0]}")
    assert errors


def test_broken_netlist_is_refused():
    with pytest.raises(ValueError, match="undriven"):
        evaluate(swapped("g2", inputs=("an", "xn")), 0)
    with pytest.raises(ValueError, match="2 inputs"):
        evaluate(swapped("g1", inputs=("an", "bn")), 0)


def test_reference_inverter():
    assert reference_inverter(DEVICES) == Reference(0.42, 1.16)
    assert reference_inverter(replace(DEVICES, r_eqp=5e3)) == Reference(0.42, 0.42)


def test_sizing_rule():
    reference = Reference(0.42, 1.16)
    assert widths("inv", reference) == (0.42, 1.16)
    assert widths("nand2", reference) == (0.84, 1.16)
    assert widths("nand3", reference) == pytest.approx((1.26, 1.16))

    # Every gate pulls down and up like the reference inverter
    inverter = resistances("inv", reference, DEVICES)
    for kind in ("nand2", "nand3"):
        assert resistances(kind, reference, DEVICES) == pytest.approx(inverter)


def test_load_and_prediction():
    reference = Reference(0.42, 1.16)
    gate = gate_named("ib")
    gate_load = load(DECODER, gate, reference, DEVICES)

    # Inputs of g1 and g2, the inverter's own two drains
    fanout = DEVICES.gate_n * (1.26 + 0.84) + DEVICES.gate_p * 2 * 1.16
    assert gate_load.fanout == pytest.approx(fanout)
    assert gate_load.self == pytest.approx(DEVICES.drain_n * 0.42 + DEVICES.drain_p * 1.16)
    r_worst = max(9.4e3, 26e3 * 0.42 / 1.16)
    assert predicted_delay(gate, reference, DEVICES, gate_load.total) == pytest.approx(
        0.7 * r_worst * gate_load.total)


def delay_log(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items())


GOOD_FIT = {"fall0": 8.0e-11, "rise0": 2.1e-10, "fall1": 2.8e-10, "rise1": 7.6e-10}


def test_resistance_fit():
    r_eqn, r_eqp = gates.unit_resistances(delay_log(GOOD_FIT))
    assert r_eqn == pytest.approx(2.0e-10 / 30e-15 / 0.7)
    assert r_eqp == pytest.approx(5.5e-10 / 30e-15 / 0.7)


@pytest.mark.parametrize("log, message", [
    (delay_log({key: value for key, value in GOOD_FIT.items() if key != "rise1"}), "no rise1"),
    (delay_log({**GOOD_FIT, "fall1": "2.8e-10x"}), "not a number"),
    (delay_log(GOOD_FIT) + "\nfall0 = 8.0e-11", "twice"),
    (delay_log({**GOOD_FIT, "fall1": 7.0e-11}), "do not grow"),
    ("", "no fall0"),
], ids=["missing", "garbled", "twice", "shrinking", "empty"])
def test_bad_resistance_output_fails(log, message):
    with pytest.raises(SimulationError, match=message):
        gates.unit_resistances(log)


@pytest.mark.parametrize("value, message", [("-3e-11", "rise delay from c"), ("1.5e-9", "rise delay"),
                                            ("abc", "not a number")])
def test_bad_delay_output_fails(value, message):
    gate = gate_named("nbc")
    log = delay_log({"rise0": 3e-11, "fall0": 2e-11, "rise1": value, "fall1": 2e-11})
    with pytest.raises(SimulationError, match=message):
        gates.gate_delays(log, gate)


def test_bad_capacitance_output_fails():
    good = {"n_g": -0.9e-15, "n_d": 0.8e-15, "p_g": 0.7e-15, "p_d": -0.6e-15}
    assert gates.unit_capacitances(delay_log(good))["n"][0] == pytest.approx(0.9e-15 / 1.5 / 0.42)
    with pytest.raises(SimulationError, match="not a unit device capacitance"):
        gates.unit_capacitances(delay_log({**good, "p_d": 0.0}))
    with pytest.raises(SimulationError, match="no n_d"):
        gates.unit_capacitances(delay_log({key: good[key] for key in ("n_g", "p_g", "p_d")}))


def test_levels_between_rails_are_errors():
    levels = {code: {output: 1.5 if value else 0.0 for output, value in gates.expected(code).items()}
              for code in range(8)}
    assert gates.simulated_errors(levels) == []
    levels[5]["t3"] = 0.8
    levels[0]["t1"] = 1.4
    assert gates.simulated_errors(levels) == [(0, "t1", 1.4), (5, "t3", 0.8)]
    with pytest.raises(SimulationError, match="printed no t2_0"):
        gates.sampled_levels("t1_0 = 0")


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    start = time.monotonic()
    devices = gates.extract(tmp_path_factory.mktemp("units"))
    reference = reference_inverter(devices)
    print(f"\nR_eqn {devices.r_eqn / 1e3:.2f} kΩ, R_eqp {devices.r_eqp / 1e3:.2f} kΩ, "
          f"reference {reference.wn:.2f}/{reference.wp:.2f} µm, in {time.monotonic() - start:.1f} s")
    return devices, reference


@pytest.mark.parametrize("terminals, capacitors", [({"out": 4}, {}), ({}, {"out": 20e-15})],
                         ids=["four_inverters", "20fF"])
def test_reference_inverter_delay(extracted, tmp_path, terminals, capacitors):
    devices, reference = extracted
    driver = Gate("d", "inv", ("in",), "out")
    deck = gates.delay_deck((driver,), "d", reference, devices, terminals, capacitors)
    delay = gates.worst(gates.gate_delays(ngspice.run(deck, tmp_path, "driver"), driver))

    gate_load = load((driver,), driver, reference, devices, terminals, capacitors)
    prediction = predicted_delay(driver, reference, devices, gate_load.total)
    ratio = delay.seconds / prediction
    print(f"C_L {gate_load.total * 1e15:.2f} fF, predicted {prediction * 1e12:.1f} ps, "
          f"simulated {delay.seconds * 1e12:.1f} ps ({delay.edge}), ratio {ratio:.2f}")
    assert 1 - TOLERANCE < ratio < 1 + TOLERANCE
