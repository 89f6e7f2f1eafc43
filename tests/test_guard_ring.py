# Guard ring and tap strips
import re

import pytest

from penvane.build import write_layout
from penvane.checks.ring import check_rings
from penvane.primitives.base import ParameterError
from penvane.primitives.geometry import Ring
from penvane.primitives.guard_ring import MIN_WIDTH, TAP_DISTANCE, GuardRing


def ring(**changes):
    return GuardRing(name="ring_case", **changes)


def band_bottom(guard):
    """Top edge of the ring's own tap below the box."""
    return guard.bottom - guard.spacing


def test_defaults_draw():
    guard = ring()
    print(guard.title())
    assert guard.ports == ("vss",)
    assert guard.strip_centres() == []
    assert MIN_WIDTH == pytest.approx(0.41)


@pytest.mark.parametrize("changes, message", [
    ({"kind": "x"}, "kind='x'"),
    ({"kind": "P"}, "kind='P'"),
    ({"right": 0.0}, "box is empty"),
    ({"top": -1.0}, "box is empty"),
    ({"width": 0.4}, "width=0.4"),
    ({"spacing": -0.01}, "spacing=-0.01"),
    ({"right": 10.005}, "right=10.005 um is off"),
    ({"width": 0.415}, "width=0.415 um is off"),
    ({"spacing": 0.305}, "spacing=0.305 um is off"),
    ({"strip_pitch": 5.005}, "strip_pitch=5.005 um is off"),
    ({"strip_pitch": 5.0, "strip_offset": 0.005}, "strip_offset=0.005 um is off"),
    ({"strip_pitch": -5.0}, "positive pitch"),
    ({"strip_pitch": 5.0, "strip_offset": 10.0}, "start inside the box"),
    ({"strip_pitch": 5.0, "strip_offset": -0.5}, "start inside the box"),
])
def test_bad_parameters_refused(changes, message):
    with pytest.raises(ParameterError, match=re.escape(message)):
        ring(**changes)


def test_minimum_width_accepted():
    assert ring(width=0.41).outer == (-0.71, -0.71, 10.71, 10.71)


def test_wide_box_without_strips_refused():
    with pytest.raises(ParameterError, match=f"from a tap, more than {TAP_DISTANCE:g} um"):
        ring(right=40.0, top=40.0)


def test_wide_box_with_strips_accepted():
    guard = ring(right=40.0, top=40.0, strip_pitch=20.0, strip_offset=10.0)
    print(f"strips at {guard.strip_centres()}")
    assert guard.strip_centres() == [10.0, 30.0]


# The farthest point lies halfway across the widest gap between the ring sides and the strip
# centres, or halfway across the box plus the spacing, whichever is nearer
@pytest.mark.parametrize("changes, accepted", [
    ({"strip_offset": 0.5, "strip_pitch": 30.0}, True),
    ({"strip_offset": 0.5, "strip_pitch": 30.02}, False),
    ({"top": 60.0, "strip_offset": 0.5, "strip_pitch": 30.0}, True),
    ({"top": 60.0, "strip_offset": 0.2, "strip_pitch": 30.0}, False),
])
def test_latch_up_limit_of_the_strip_pitch(changes, accepted):
    changes = {"right": 40.0, "top": 40.0} | changes
    print(f"{changes}: {'accepted' if accepted else 'refused'}")
    if accepted:
        ring(**changes)
    else:
        with pytest.raises(ParameterError, match="from a tap"):
            ring(**changes)


@pytest.mark.parametrize("right, top, accepted", [
    (29.4, 29.4, True),
    (30.02, 30.02, False),
    (29.4, 100.0, True),
    (100.0, 29.4, True),
    (30.02, 100.0, False),
    (100.0, 30.02, False),
])
def test_latch_up_limit_of_the_box(right, top, accepted):
    print(f"{right} x {top} um box without strips: {'accepted' if accepted else 'refused'}")
    if accepted:
        ring(right=right, top=top)
    else:
        with pytest.raises(ParameterError, match="from a tap"):
            ring(right=right, top=top)


def test_latch_up_counts_the_spacing_on_a_square_box():
    with pytest.raises(ParameterError, match="from a tap"):
        ring(right=30.0, top=30.0, spacing=0.3)


def test_latch_up_counts_the_strip_offset():
    with pytest.raises(ParameterError, match="from a tap"):
        ring(right=40.0, top=40.0, strip_pitch=20.0, strip_offset=39.5)


@pytest.mark.parametrize("pitch, offset, centres", [
    (20.0, 10.0, [10.0, 30.0]),
    (20.0, 5.0, [5.0, 25.0]),
    (10.0, 1.0, [1.0, 11.0, 21.0, 31.0]),
    (3.3, 0.6, [round(0.6 + 3.3 * index, 3) for index in range(12)]),
    (20.0, 19.79, [19.79, 39.79]),
])
def test_strip_centres_follow_pitch_and_offset(pitch, offset, centres):
    guard = ring(right=40.0, top=40.0, strip_pitch=pitch, strip_offset=offset)
    found = guard.strip_centres()
    print(f"pitch {pitch}, offset {offset}: {found}")
    assert found == pytest.approx(centres)

    # Check every strip tap sits inside the box, clear of the ring band
    half = guard.width / 2
    for centre in found:
        assert guard.bottom <= centre - half and centre + half <= guard.top + 1e-9


def test_strip_past_the_top_is_dropped():
    guard = ring(right=20.0, top=40.0, strip_pitch=20.0, strip_offset=39.8)
    assert guard.strip_centres() == []


def test_strip_at_the_bottom_edge_stays_out_of_the_ring():
    try:
        guard = ring(right=40.0, top=40.0, spacing=0.0, strip_pitch=20.0, strip_offset=0.0)
    except ParameterError:
        return
    half = guard.width / 2
    assert all(centre - half >= band_bottom(guard) for centre in guard.strip_centres())


@pytest.mark.parametrize("kind", ["p", "n"])
def test_rings_give_inner_and_outer_boxes(kind):
    guard = ring(kind=kind, left=1.0, bottom=2.0, right=21.0, top=12.0, width=0.5, spacing=0.4)
    assert guard.rings() == [Ring(kind, (1.0, 2.0, 21.0, 12.0), (0.1, 1.1, 21.9, 12.9))]


def test_n_ring_sits_in_a_well_and_ties_vdda():
    guard = ring(kind="n")
    assert guard.ports == ("vdda",)
    left, bottom, right, top = guard.outer
    wells = guard.drawing.wells
    assert len(wells) == 1
    well = wells[0]
    assert well.layer == "nwell"
    assert well.left < left and well.bottom < bottom and well.right > right and well.top > top

    # Check the taps are n+
    layers = {shape.layer for _, shapes in guard.drawing.groups for shape in shapes}
    assert {"nsd", "nsc"} <= layers and not {"psd", "psc"} & layers


def test_p_ring_has_no_well():
    guard = ring(kind="p", right=40.0, top=40.0, strip_pitch=20.0, strip_offset=10.0)
    assert guard.drawing.wells == []
    layers = {shape.layer for _, shapes in guard.drawing.groups for shape in shapes}
    assert {"psd", "psc"} <= layers and not {"nsd", "nsc"} & layers


@pytest.mark.parametrize("kind, port, use", [("p", "vss", "ground"), ("n", "vdda", "power")])
def test_tcl_labels_the_one_port(kind, port, use):
    script = ring(kind=kind).tcl()
    labels = re.findall(r"^label (\S+) .*\nport make (\d+)\nport use (\S+)", script, re.M)
    assert labels == [(port, "1", use)]
    assert script.count("port make") == 1


def test_p_ring_drawing_passes_the_net_checks():
    guard = ring(right=40.0, top=40.0, strip_pitch=20.0, strip_offset=10.0)
    guard.drawing.check_nets()
    guard.drawing.check_islands()
    nets = {shape.net for shape in guard.drawing.shapes() if shape.net}
    assert nets == {"vss"}


@pytest.mark.parametrize("changes", [
    {"kind": "p", "right": 40.0, "top": 40.0, "strip_pitch": 20.0, "strip_offset": 10.0},
    {"kind": "n", "right": 12.0, "top": 8.0},
])
def test_magic_layout_passes_the_ring_check(tmp_path, changes):
    guard = GuardRing(name=f"ring_{changes['kind']}", **changes)
    gds = write_layout(guard, tmp_path)
    problems = check_rings(gds, guard.name, guard.rings())
    print(f"{guard.name}: {gds.stat().st_size} bytes of GDS, problems {problems}")
    assert problems == []
