# Guard-ring continuity check
import types

import klayout.db as db
import pytest

import penvane.cells
from penvane.checks import ring as ring_check
from penvane.checks.ring import Ring, RingCheckError, check_rings

TOP = "ring_case"
INNER = (0, 0, 10, 8)
OUTER = (-0.8, -0.8, 10.8, 8.8)
TAP_INSIDE = (-0.3, -0.3, 10.3, 8.3)
LI_OUTER = (-0.7, -0.7, 10.7, 8.7)
LI_INSIDE = (-0.4, -0.4, 10.4, 8.4)
GRID = 0.005

TAP = (65, 44)
LI = (67, 20)
M1 = (68, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)

# One grid-step cut through the middle of each side
GAPS = {
    "bottom": (5, -1, 5 + GRID, 0),
    "top": (5, 8, 5 + GRID, 9),
    "left": (-1, 4, 0, 4 + GRID),
    "right": (10, 4, 11, 4 + GRID),
}


def region(*boxes, minus=()):
    result = db.Region()
    for box in boxes:
        result.insert(db.DBox(*box).to_itype(0.001))
    for box in minus:
        result -= db.Region(db.DBox(*box).to_itype(0.001))
    return result


def band(outer, inside, gaps=()):
    return region(outer, minus=(inside, *gaps))


def draw(layout, cell, layer, shapes):
    cell.shapes(layout.layer(*layer)).insert(shapes)


def write(path, layers, extra=None):
    """Write a GDS with a top cell holding the given {layer: region} shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    for layer, shapes in layers.items():
        draw(layout, top, layer, shapes)
    if extra:
        extra(layout, top)
    layout.write(str(path))
    return path


def p_ring(tap_gaps=(), li_gaps=()):
    return {
        TAP: band(OUTER, TAP_INSIDE, tap_gaps),
        PSDM: band((-0.925, -0.925, 10.925, 8.925), (-0.175, -0.175, 10.175, 8.175)),
        LI: band(LI_OUTER, LI_INSIDE, li_gaps),
        M1: band(LI_OUTER, LI_INSIDE),
    }


def test_closed_p_ring_passes(tmp_path):
    path = write(tmp_path / "closed.gds", p_ring())
    problems = check_rings(path, TOP, [Ring("p", INNER, OUTER)])
    print(f"closed p ring: {problems}")
    assert problems == []


def test_n_ring_in_nwell_passes(tmp_path):
    layers = {
        TAP: band(OUTER, TAP_INSIDE),
        NSDM: band((-0.925, -0.925, 10.925, 8.925), (-0.175, -0.175, 10.175, 8.175)),
        NWELL: region((-1.2, -1.2, 11.2, 9.2)),
        LI: band(LI_OUTER, LI_INSIDE),
    }
    path = write(tmp_path / "n_ring.gds", layers)
    problems = check_rings(path, TOP, [Ring("n", INNER, OUTER)])
    print(f"n ring in nwell: {problems}")
    assert problems == []


def test_n_ring_outside_nwell_fails(tmp_path):
    layers = {
        TAP: band(OUTER, TAP_INSIDE),
        NSDM: band((-0.925, -0.925, 10.925, 8.925), (-0.175, -0.175, 10.175, 8.175)),
        LI: band(LI_OUTER, LI_INSIDE),
    }
    path = write(tmp_path / "n_ring.gds", layers)
    problems = check_rings(path, TOP, [Ring("n", INNER, OUTER)])
    print(f"n ring without nwell: {problems}")
    assert len(problems) == 1
    assert "not fully covered by nsdm and nwell" in problems[0]


@pytest.mark.parametrize("side", sorted(GAPS))
def test_tap_gap_under_continuous_straps_fails(tmp_path, side):
    path = write(tmp_path / f"gap_{side}.gds", p_ring(tap_gaps=[GAPS[side]]))
    problems = check_rings(path, TOP, [Ring("p", INNER, OUTER)])
    print(f"tap gap on the {side}: {problems}")
    assert len(problems) == 1
    assert problems[0].startswith("ring gap: tap of p ring around (0, 0, 10, 8) is open")


def test_tap_gap_under_ground_mesh_fails(tmp_path):
    layers = p_ring(tap_gaps=[GAPS["left"]])

    # Add a mesh bar across the ring, li over the gap and tap of other structures on both sides
    layers[M1] = layers[M1] + region((-3, 3.5, 3, 4.5))
    layers[LI] = layers[LI] + region((-0.8, 3.9, -0.3, 4.1))
    layers[TAP] = layers[TAP] + region((-2, 3, -0.8, 5), (0.5, 3, 2, 5))
    path = write(tmp_path / "mesh.gds", layers)
    problems = check_rings(path, TOP, [Ring("p", INNER, OUTER)])
    print(f"tap gap under the mesh: {problems}")
    assert len(problems) == 1
    assert "ring gap" in problems[0]


def test_extra_tap_island_fails(tmp_path):
    layers = p_ring()
    layers[TAP] = layers[TAP] + region((-0.27, 4, -0.2, 4.2))
    path = write(tmp_path / "island.gds", layers)
    problems = check_rings(path, TOP, [Ring("p", INNER, OUTER)])
    print(f"tap island: {problems}")
    assert problems == ["tap of p ring around (0, 0, 10, 8) is 2 pieces, not one closed loop"]


def test_corner_touching_tap_fails(tmp_path):
    layers = p_ring()
    layers[TAP] = region((-0.8, -0.3, -0.3, 8.8), (-0.3, -0.8, 10.8, -0.3), (10.3, -0.3, 10.8, 8.8),
                         (-0.8, 8.3, 10.8, 8.8))
    path = write(tmp_path / "corner.gds", layers)
    problems = check_rings(path, TOP, [Ring("p", INNER, OUTER)])
    print(f"tap joined only at a corner: {problems}")
    assert len(problems) == 1
    assert problems[0].startswith("ring gap: tap of p ring around (0, 0, 10, 8) is open")


def test_li_gap_fails_strap_rule_only(tmp_path):
    path = write(tmp_path / "li_gap.gds", p_ring(li_gaps=[GAPS["top"]]))
    problems = check_rings(path, TOP, [Ring("p", INNER, OUTER)])
    print(f"li gap: {problems}")
    assert len(problems) == 1
    assert problems[0].startswith("strap li of p ring around (0, 0, 10, 8) is open")
    assert "ring gap" not in problems[0]
    assert not any(problem.startswith("tap") for problem in problems)


def test_tap_in_subcell_passes(tmp_path):
    def place_tap(layout, top):
        child = layout.create_cell("ring_tap")
        shifted = band(OUTER, TAP_INSIDE).moved(-10000, -20000)
        draw(layout, child, TAP, shifted)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(10, 20))))

    layers = p_ring()
    del layers[TAP]
    path = write(tmp_path / "hierarchy.gds", layers, extra=place_tap)
    problems = check_rings(path, TOP, [Ring("p", INNER, OUTER)])
    print(f"tap in a subcell: {problems}")
    assert problems == []


def test_missing_psdm_is_reported(tmp_path):
    layers = p_ring()
    layers[PSDM] = layers[PSDM] - region((10, -1, 11, 9))
    path = write(tmp_path / "psdm.gds", layers)
    problems = check_rings(path, TOP, [Ring("p", INNER, OUTER)])
    print(f"psdm missing on the right: {problems}")
    assert len(problems) == 1
    assert "not fully covered by psdm" in problems[0]


def test_missing_gds_raises(tmp_path):
    with pytest.raises(RingCheckError, match="no GDS"):
        check_rings(tmp_path / "absent.gds", TOP, [Ring("p", INNER, OUTER)])
    print("missing GDS raised")


@pytest.mark.parametrize("content", [bytes(range(256)) * 8, b"not a layout\n"], ids=["bytes", "text"])
def test_garbled_gds_raises(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(RingCheckError, match="cannot read"):
        check_rings(path, TOP, [Ring("p", INNER, OUTER)])
    print("garbled GDS raised")


def test_missing_cell_raises(tmp_path):
    path = write(tmp_path / "closed.gds", p_ring())
    with pytest.raises(RingCheckError, match="no cell other_cell"):
        check_rings(path, "other_cell", [Ring("p", INNER, OUTER)])
    print("missing cell raised")


def test_empty_ring_list_raises(tmp_path):
    path = write(tmp_path / "closed.gds", p_ring())
    with pytest.raises(RingCheckError, match="no rings"):
        check_rings(path, TOP, [])
    print("empty ring list raised")


@pytest.mark.parametrize("kind, inner, outer", [
    ("x", INNER, OUTER),
    ("p", INNER, (0, -0.8, 10.8, 8.8)),
    ("p", (10, 0, 0, 8), OUTER),
])
def test_bad_ring_is_refused(kind, inner, outer):
    with pytest.raises(ValueError):
        Ring(kind, inner, outer)
    print(f"refused ring {kind} {inner} {outer}")


def test_ring_of_another_class_is_accepted(tmp_path):
    path = write(tmp_path / "closed.gds", p_ring())
    foreign = types.SimpleNamespace(kind="p", inner=INNER, outer=OUTER)
    problems = check_rings(path, TOP, [foreign])
    print(f"ring given as a plain object: {problems}")
    assert problems == []
    with pytest.raises(RingCheckError, match="not a valid ring"):
        check_rings(path, TOP, [INNER])


def fake_cell(name, rings):
    return types.SimpleNamespace(name=name, rings=lambda: rings)


def test_main_fails_when_nothing_is_checked(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(penvane.cells, "CELLS", {"plain": types.SimpleNamespace(name="plain")})
    code = ring_check.main([str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert code != 0
    assert output.splitlines()[-1] == "rings: 0 checked, 0 problems"


def test_main_fails_on_missing_gds(tmp_path, monkeypatch, capsys):
    cell = fake_cell("unit_array", [Ring("p", INNER, OUTER)])
    monkeypatch.setattr(penvane.cells, "CELLS", {cell.name: cell})
    code = ring_check.main([str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert code != 0
    assert "no GDS" in output


def test_main_reports_each_ring(tmp_path, monkeypatch, capsys):
    good = fake_cell(TOP, [Ring("p", INNER, OUTER)])
    write(tmp_path / f"{TOP}.gds", p_ring())
    monkeypatch.setattr(penvane.cells, "CELLS", {TOP: good})
    code = ring_check.main([str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert output.splitlines() == [f"ring: {TOP} p ring 1 closed", "rings: 1 checked, 0 problems"]


def test_main_says_ring_gap(tmp_path, monkeypatch, capsys):
    cell = fake_cell(TOP, [Ring("p", INNER, OUTER)])
    write(tmp_path / f"{TOP}.gds", p_ring(tap_gaps=[GAPS["bottom"]]))
    monkeypatch.setattr(penvane.cells, "CELLS", {TOP: cell})
    code = ring_check.main([str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert code != 0
    assert "ring gap" in output
    assert output.splitlines()[-1] == "rings: 1 checked, 1 problems"
