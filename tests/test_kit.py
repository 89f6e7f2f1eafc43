# Kit access and model bins
import pytest

from penvane.kit import Kit, KitError


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.mark.parametrize("width, length", [(0.42, 0.15), (1.5, 6.0), (0.42, 20.2), (1010.0, 0.15)])
def test_lvt_inside_bins(kit, width, length):
    kit.check_size("nfet_01v8_lvt", width, length)


@pytest.mark.parametrize("width, length", [
    (1.5, 0.149),
    (1.5, 20.21),
    (0.419, 6.0),
    (1010.01, 6.0),
])
def test_lvt_past_bins(kit, width, length):
    with pytest.raises(KitError, match="no model bin"):
        kit.check_size("nfet_01v8_lvt", width, length)


@pytest.mark.parametrize("length", [0.5, 0.7, 0.908])
def test_native_inside_bins(kit, length):
    kit.check_size("nfet_03v3_nvt", 0.42, length)


@pytest.mark.parametrize("width, length", [(0.42, 0.499), (0.42, 0.909), (0.419, 0.5)])
def test_native_past_bins(kit, width, length):
    with pytest.raises(KitError, match="no model bin"):
        kit.check_size("nfet_03v3_nvt", width, length)


def test_bins_read_from_model_file(kit):
    bins = kit.bins("nfet_03v3_nvt")
    print(f"nfet_03v3_nvt: {len(bins)} bins")
    assert min(b.lmin for b in bins) == pytest.approx(0.5)
    assert max(b.lmax for b in bins) == pytest.approx(0.908)
    assert min(b.wmin for b in bins) == pytest.approx(0.42)


def test_unknown_device(kit):
    with pytest.raises(KitError, match="not in the kit"):
        kit.bins("nfet_99v9")


def test_kit_not_on_machine():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_garbled_model_file(tmp_path, monkeypatch):
    models = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    models.mkdir(parents=True)
    (models / "models_fet.spice").write_text(
        ".subckt sky130_fd_pr__nfet_01v8_lvt d g s b\n"
        ".model nlowvt_model.0 nmos\n+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 4.2e-07\n"
        ".ends sky130_fd_pr__nfet_01v8_lvt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="lacks"):
        Kit().bins("nfet_01v8_lvt")


def test_header_sets_seed_and_mismatch(kit):
    header = kit.header("ss", temp=-40, mismatch=True, seed=7)
    assert ".param MC_MM_SWITCH=1" in header
    assert ".option seed=7" in header
    assert "parameters_fet_ss.spice" in header
    assert ".temp -40" in header
    with pytest.raises(KitError):
        kit.header("xx")
