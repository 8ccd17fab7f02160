import pytest

from sawkit import tech
from sawkit.draw.contacts import CUTS, cut_array, via_stack, via_size
from sawkit.draw.mos import centroid_order
from sawkit.draw.shapes import Rect, Shapes

BELOW = {"mcon": ("li", 0), "via": ("met1", "via.5a"), "via2": ("met2", "via2.5")}
ABOVE = {"mcon": ("met1", "m1.5"), "via": ("met2", "m2.5"), "via2": ("met3", "via2.5")}


def enclosure(inner, outer):
    return min(inner.x0 - outer.x0, inner.y0 - outer.y0, outer.x1 - inner.x1, outer.y1 - inner.y1)


def nm(rule):
    return rule if isinstance(rule, int) else tech.rule_nm(rule)


@pytest.mark.parametrize("size", [via_size("via2"), 1000, 2345])
def test_via_stack_to_met3_keeps_sizes_spaces_and_enclosures(size):
    shapes = Shapes()
    box = Rect(0, 0, size - size % 5, size - size % 5)
    via_stack(shapes, box, "li", "met3")
    for cut in ("mcon", "via", "via2"):
        layer, size_rule, space_rule = CUTS[cut]
        cuts = shapes.rects[layer]
        assert cuts, f"no {cut}"
        for rect in cuts:
            assert rect.width == rect.height == tech.rule_nm(size_rule)
            for metal, rule in (BELOW[cut], ABOVE[cut]):
                assert any(enclosure(rect, outer) >= nm(rule) for outer in shapes.rects[metal])
        for first in cuts:
            for second in cuts:
                if first != second:
                    gap = max(second.x0 - first.x1, first.x0 - second.x1, second.y0 - first.y1, first.y0 - second.y1)
                    assert gap >= tech.rule_nm(space_rule)


def test_cut_array_refuses_a_box_too_small():
    with pytest.raises(ValueError, match="no room"):
        cut_array(Rect(0, 0, 200, 200), "via2", 85)


def test_rectangles_stay_on_the_grid():
    with pytest.raises(ValueError, match="grid"):
        Rect(0, 0, 102, 100)
    with pytest.raises(ValueError, match="empty"):
        Rect(0, 0, 0, 100)


@pytest.mark.parametrize("counts", [(2, 2), (4, 4), (2, 2, 2), (1, 2, 2)])
def test_centroid_order_is_mirrored(counts):
    order = centroid_order(counts)
    assert sorted(order) == sorted(device for device, count in enumerate(counts) for _ in range(count))
    middle = (len(order) - 1) / 2
    for device in range(len(counts)):
        places = [index for index, item in enumerate(order) if item == device]
        assert sum(places) / len(places) == pytest.approx(middle)


def test_two_odd_counts_miss_the_centroid_by_half_a_unit_at_most():
    # one unit of A beside three of B has no common centroid in one row
    order = centroid_order((1, 3))
    middle = (len(order) - 1) / 2
    for device in (0, 1):
        places = [index for index, item in enumerate(order) if item == device]
        assert abs(sum(places) / len(places) - middle) <= 0.5
