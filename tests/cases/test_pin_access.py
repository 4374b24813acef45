"""Pin access (issue 7): a block router (OpenROAD) lands on a li1 pin with an mcon and its met1
pad on one of its met1 tracks; racmp.route keeps one such landing free of in-cell met1 on every
pin. The model is checked both ways: every cell of the library passes, and a met1 wire laid
over a pin takes its access away."""
import pytest

from racmp import route, sizing
from racmp import template as TP
from racmp.build import build_gds
from racmp.cells import CELLS

TABLE, _ = sizing.load_table(sizing.TABLE)
LOGIC = [n for n, s in CELLS.items() if s.kind not in ("tap", "fill")]


@pytest.mark.parametrize("name", LOGIC)
def test_every_pin_has_an_access_point(name):
    _, info = build_gds(CELLS[name], TABLE[name])
    assert info["pins_without_access"] == [], (
        f"{name}: pins {info['pins_without_access']} have no block-router access point")


def two_lane_router():
    """Pin A on one gate lane (full li1 height), net N on two diffusion lanes either side."""
    r = route.ChannelRouter([0.5, 1.0, 1.5], TP.MET1_TRACKS, TP.MET1_ACCESS_TRACKS)
    r.add("N", 0, 0.3, 0.9)
    r.add("A", 1, 1.08, 1.25)
    r.add("N", 2, 0.3, 0.9)
    return r


def test_clean_pin_has_access():
    r = two_lane_router()
    r.route(pins={"A"})
    assert r.access_points("A", r.out.met1)
    assert r.pins_without_access({"A"}) == []


def test_wires_over_a_pin_take_its_access():
    r = two_lane_router()
    r.route(pins={"A"})
    x = r.x[1]
    # foreign met1 at every in-cell track over the pin lane: no block track is left clear
    wires = [("Q", x - 1, x + 1, y) for y in TP.MET1_TRACKS]
    assert r.access_points("A", r.out.met1 + wires) == []
    # a wire 0.385 um (via1 pad half 0.13 + m1.2 0.14 + wire half 0.115) from a block track
    # leaves that track usable; 0.38 um does not
    g = TP.BLOCK_MET1_Y[2]
    ok = [("Q", x - 1, x + 1, round(g + 0.385, 3))]
    near = [("Q", x - 1, x + 1, round(g + 0.38, 3))]
    assert (x, g) in r.access_points("A", r.out.met1 + ok)
    assert (x, g) not in r.access_points("A", r.out.met1 + near)
