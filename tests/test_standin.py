# Extracted dac8 stand-in
import importlib.util
from pathlib import Path

import pytest

from penvane.kit import Kit
from penvane.measure.raw import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "trials" / "standin.py"
spec = importlib.util.spec_from_file_location("standin", SCRIPT)
standin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(standin)

SCHEMATIC = """* top: test netlist

* pair: two switches
.subckt pair a b g vss
xs1 a g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs2 b g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends pair

.subckt bias out vss
xb out out vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=3
.ends bias

.subckt top a b g vss
x1 a b g vss pair
x2 b a g vss pair
xbias g vss bias
.ends top
"""

EXTRACTED = """* pair, extracted by Magic
.subckt pair a b g vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
Cw0 a g 1e-16
Cw1 b vss 2e-16
.ends pair
"""

LOG = """Total iterations = 4786
Transient iterations = 4452
Circuit Equations = 4408
Circuit fill-in non-zeroes = 2413
Transient timepoints = 1544
Rejected timepoints = 0
Total analysis time (seconds) = 26.4
"""


@pytest.fixture
def top(monkeypatch):
    monkeypatch.setattr(standin, "TOP", "top")


def extraction(tmp_path, text=EXTRACTED, name="pair"):
    (tmp_path / f"{name}.spice").write_text(text)
    return tmp_path


def test_blocks_in_file_order_with_their_comments():
    blocks = standin.split_blocks(SCHEMATIC, "top.spice")
    assert list(blocks) == ["pair", "bias", "top"]
    assert blocks["pair"].ports == ["a", "b", "g", "vss"]
    assert blocks["pair"].lead == ["* top: test netlist", "* pair: two switches"]


@pytest.mark.parametrize("text, message", [
    (".subckt a x\n.subckt b y\n.ends b\n.ends a\n", "inside a"),
    (".subckt a x\nx1 x y\n", "no .ends"),
    (".ends a\n", "outside a subcircuit"),
    (".subckt a x\n.ends a\n.subckt a x\n.ends a\n", "defined twice"),
    (".include models.spice\n.subckt a x\n.ends a\n", "outside every subcircuit"),
    (".subckt a x\nx1 x y\n+ w=1\n.ends a\n", "continuation"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(standin.StandinError, match=message):
        standin.split_blocks(text, "bad.spice")


def test_devices_flattened_with_their_multiplier():
    blocks = standin.split_blocks(SCHEMATIC, "top.spice")
    assert standin.counts(blocks, "top") == {"devices": 7, "capacitors": 0, "resistors": 0}


def test_unknown_subcircuit_fails():
    blocks = standin.split_blocks(SCHEMATIC.replace("xbias g vss bias", "xbias g vss biased"), "top.spice")
    with pytest.raises(standin.StandinError, match="biased is not defined"):
        standin.counts(blocks, "top")


def test_garbled_multiplier_fails():
    blocks = standin.split_blocks(SCHEMATIC.replace("m=3", "m=2.5"), "top.spice")
    with pytest.raises(standin.StandinError, match="whole count"):
        standin.counts(blocks, "top")


def test_standin_swaps_only_the_drawn_cells(tmp_path, top):
    text, summary = standin.standin(SCHEMATIC, extraction(tmp_path), drawn=["pair"])
    assert summary["extracted"] == ["pair"]
    assert summary["schematic"] == ["bias"]
    assert summary["devices"] == summary["schematic_devices"] == 7
    assert summary["capacitors"] == 4
    assert "* pair, extracted by Magic" in text
    assert "* top: test netlist" not in text
    assert standin.counts(standin.split_blocks(text, "standin.spice"), "top")["capacitors"] == 4


def test_missing_extraction_fails(tmp_path, top):
    with pytest.raises(standin.StandinError, match="pair.spice is missing"):
        standin.standin(SCHEMATIC, tmp_path, drawn=["pair"])


def test_extraction_with_a_resistor_fails(tmp_path, top):
    folder = extraction(tmp_path, EXTRACTED.replace("Cw1 b vss 2e-16", "Cw1 b vss 2e-16\nR0 a a__1 0.5"))
    with pytest.raises(standin.StandinError, match="1 resistors"):
        standin.standin(SCHEMATIC, folder, drawn=["pair"])


def test_extraction_with_other_ports_fails(tmp_path, top):
    folder = extraction(tmp_path, EXTRACTED.replace(".subckt pair a b g vss", ".subckt pair b a g vss"))
    with pytest.raises(standin.StandinError, match="ports"):
        standin.standin(SCHEMATIC, folder, drawn=["pair"])


def test_extraction_of_another_cell_fails(tmp_path, top):
    folder = extraction(tmp_path, EXTRACTED.replace("pair", "pairs"), name="pair")
    with pytest.raises(standin.StandinError, match="does not define pair"):
        standin.standin(SCHEMATIC, folder, drawn=["pair"])


def test_extraction_one_device_short_fails(tmp_path, top):
    short = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X1"))
    with pytest.raises(standin.StandinError, match="1 devices, the schematic 2"):
        standin.standin(SCHEMATIC, extraction(tmp_path, short), drawn=["pair"])


def test_extraction_one_device_over_fails(tmp_path, top):
    extra = EXTRACTED.replace("Cw0", "X2 a g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nCw0")
    with pytest.raises(standin.StandinError, match="3 devices, the schematic 2"):
        standin.standin(SCHEMATIC, extraction(tmp_path, extra), drawn=["pair"])


def test_nothing_drawn_fails(tmp_path, top):
    with pytest.raises(standin.StandinError, match="no cell"):
        standin.standin(SCHEMATIC, tmp_path, drawn=["latch"])


def test_device_outside_the_model_bins_fails(tmp_path, top):
    folder = extraction(tmp_path, EXTRACTED.replace("w=0.42 l=0.15\nX1", "w=0.41 l=0.15\nX1"))
    with pytest.raises(standin.StandinError, match="no model bin"):
        standin.standin(SCHEMATIC.replace("w=0.42", "w=0.41", 1), folder, drawn=["pair"], kit=Kit())


def test_committed_dac8_holds_only_known_cells():
    blocks = standin.split_blocks(standin.SCHEMATIC.read_text(), "dac8.spice")
    drawn = set(standin.drawn_cells())
    assert {"unit_array", "switch_pair", "switch_pair_32", "clock_buffer"} <= drawn & set(blocks)
    assert standin.counts(blocks, "dac8")["devices"] == 1166


def test_private_config_points_at_the_standin():
    text = standin.private_config('include = "x"\n[library]\nschematic = "views/spice/{cell}.spice"\n',
                                  "build/standin/{cell}.spice", [("step", "benches/step.sp")])
    assert 'schematic = "build/standin/{cell}.spice"' in text
    assert "views/spice" not in text
    assert 'name = "step"\ndeck = "benches/step.sp"' in text


def test_config_without_a_schematic_fails():
    with pytest.raises(standin.StandinError, match="schematic line"):
        standin.private_config('include = "x"\n', "build/standin/{cell}.spice", [])


def test_sine_codes():
    codes = standin.sine_codes()
    assert len(codes) == 64
    assert codes[0] == 130
    assert min(codes) >= 0 and max(codes) <= 255


def test_bit_switches_only_where_it_changes():
    line = standin.bit_pwl("vd0", "d0", [7.5e-9, 17.5e-9], [0, 255, 0], 0)
    assert line == "vd0 d0 0 pwl(0 0 7.5000n 0 7.5500n {vdd} 17.5000n {vdd} 17.5500n 0)"
    assert standin.bit_pwl("vd0", "d0", [7.5e-9], [2, 4], 0) == "vd0 d0 0 pwl(0 0)"


def test_run_times():
    values = standin.run_times("noise\n" + LOG)
    assert values["analysis_s"] == 26.4
    assert values["iterations"] == 4786
    assert values["transient_iterations"] == 4452


@pytest.mark.parametrize("log, message", [
    (LOG.replace("Total iterations = 4786\n", ""), "Total iterations"),
    (LOG.replace("26.4", "abc"), "not a number"),
    (LOG.replace("26.4", "nan"), "is nan"),
    (LOG.replace("26.4", "-1"), "is -1"),
    (LOG + "Total iterations = 12\n", "printed twice"),
    ("", "holds no"),
])
def test_garbled_log_fails(log, message):
    with pytest.raises(MeasureError, match=message):
        standin.run_times(log)


def test_cells_copy_extracts_capacitance_only():
    text = standin.capacitance_only('[library]\ncells = ["a"]\nparasitics = "rc"\n')
    assert 'parasitics = "c"' in text and '"rc"' not in text
    assert 'parasitics = "c"' in standin.capacitance_only('[library]\ncells = ["a"]\n')


def test_cells_copy_with_two_parasitics_fails():
    with pytest.raises(standin.StandinError, match="2 times"):
        standin.capacitance_only('[library]\nparasitics = "c"\n[[cell]]\nname = "a"\nparasitics = "rc"\n')


def test_folder_outside_the_project_fails(tmp_path):
    with pytest.raises(standin.StandinError, match="outside the project"):
        standin.inside_root(tmp_path)
