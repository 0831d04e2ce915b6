import pytest

from gomsa.layout.vias import CUT_RULES, MIN_AREA_NM2, cut_array, stack


def _extent(rect):
    (left, bottom), (right, top) = rect.xy
    return left, bottom, right, top


@pytest.mark.parametrize("cut", sorted(CUT_RULES))
@pytest.mark.parametrize("columns, rows", [(1, 1), (2, 1), (1, 3)])
def test_pads_enclose_cuts_and_meet_min_area(cut, columns, rows):
    rule = CUT_RULES[cut]
    rects = cut_array(rule, columns, rows)
    cuts = [_extent(rect) for name, rect in rects.items() if name.startswith("cut_")]
    assert len(cuts) == columns * rows
    left = min(c[0] for c in cuts)
    bottom = min(c[1] for c in cuts)
    right = max(c[2] for c in cuts)
    top = max(c[3] for c in cuts)
    for side, metal, enclosure in (("bottom", rule.bottom, rule.bottom_enclosure), ("top", rule.top, rule.top_enclosure)):
        pad = _extent(rects[side])
        assert pad[0] <= left - enclosure and pad[1] <= bottom - enclosure
        assert pad[2] >= right + enclosure and pad[3] >= top + enclosure
        assert (pad[2] - pad[0]) * (pad[3] - pad[1]) >= MIN_AREA_NM2[metal]
        assert all(value % 5 == 0 for value in pad)


def test_cuts_keep_their_spacing():
    rule = CUT_RULES["via"]
    rects = cut_array(rule, 2, 1)
    first, second = sorted(_extent(rects[name]) for name in rects if name.startswith("cut_"))
    assert second[0] - first[2] == rule.space


def test_no_cut_fails():
    with pytest.raises(ValueError, match="at least one cut"):
        cut_array(CUT_RULES["mcon"], 0, 1)


def test_stack_goes_up_in_order():
    assert [t.name for t in stack("li1", "met4")] == ["mcon_1x1", "via_1x1", "via2_1x1", "via3_1x1"]
    assert [t.name for t in stack("met2", "met3")] == ["via2_1x1"]


def test_stack_downwards_fails():
    with pytest.raises(ValueError, match="no via stack"):
        stack("met3", "met1")
