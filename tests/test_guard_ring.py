import klayout.db as db
import pytest

from puddle import kit
from puddle.primitives import guard_ring
from puddle.draw import Canvas, rule_nm


def shapes(canvas, layer):
    return db.Region(canvas.top.begin_shapes_rec(canvas.index(layer)))


@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_ring_is_closed_with_contacts_on_every_side(kind):
    canvas = Canvas("ring")
    inner = db.Box(0, 0, 6000, 4000)
    outer = guard_ring.draw(canvas, inner, kind, label="b")
    active = shapes(canvas, "Activ.drawing").merged()
    assert active.count() == 1
    assert next(active.each()).holes() == 1
    assert db.Region(inner).inside(active).is_empty()
    assert (db.Region(outer) - active - db.Region(inner)).is_empty()

    contacts = shapes(canvas, "Cont.drawing")
    width = outer.right - inner.right
    sides = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom), db.Box(outer.left, inner.top, outer.right, outer.top),
             db.Box(outer.left, outer.bottom, inner.left, outer.top), db.Box(inner.right, outer.bottom, outer.right, outer.top)]
    for side in sides:
        assert contacts.interacting(db.Region(side)).count() >= 2
    assert width >= guard_ring.ring_width_nm(kind)


def test_ntap_ring_is_at_least_one_micron_wide():
    assert guard_ring.ring_width_nm("ntap") >= 1000


def test_ring_just_inside_latch_up_reach():
    reach = rule_nm("LU_b")
    guard_ring.draw(Canvas("wide"), db.Box(0, 0, 2 * reach, 2 * reach))


def test_ring_just_past_latch_up_reach():
    reach = rule_nm("LU_b")
    with pytest.raises(guard_ring.RingError, match="LU.b"):
        guard_ring.draw(Canvas("wide"), db.Box(0, 0, 2 * reach + 10, 2 * reach + 10))


def test_ring_around_no_devices_has_no_reach_limit():
    reach = rule_nm("LU_b")
    outer = guard_ring.draw(Canvas("wide"), db.Box(0, 0, 5 * reach, 5 * reach), devices_inside=False)
    assert outer.width() > 5 * reach


def test_unknown_kind_fails():
    with pytest.raises(guard_ring.RingError, match="kind"):
        guard_ring.draw(Canvas("ring"), db.Box(0, 0, 1000, 1000), "deep")


def test_narrow_ring_fails():
    least = guard_ring.ring_width_nm("ptap")
    with pytest.raises(guard_ring.RingError, match="under"):
        guard_ring.draw(Canvas("ring"), db.Box(0, 0, 1000, 1000), width=least - 5)


def test_empty_inner_box_fails():
    with pytest.raises(guard_ring.RingError, match="positive"):
        guard_ring.draw(Canvas("ring"), db.Box(0, 0, 0, 1000))


def test_layers_are_the_kits():
    canvas = Canvas("ring")
    guard_ring.draw(canvas, db.Box(0, 0, 2000, 2000))
    assert canvas.layout.get_info(canvas.index("pSD.drawing")).layer == kit.layer("pSD.drawing")[0]
