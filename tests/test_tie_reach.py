import klayout.db as db

import odec_core

ACTIV, PSD, NSD_BLOCK, NWELL = (odec_core.LAYERS[name] for name in ("Activ", "pSD", "nSDBlock", "NWell"))


def layout_with(boxes):
    """A one-cell layout of (layer, x0, y0, x1, y1) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, *box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    return layout, top


def tie(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


def test_active_within_reach_of_a_tie_passes():
    layout, top = layout_with(tie(0, 0, 1, 10) + [(ACTIV, 5, 2, 20, 4)])
    assert odec_core.beyond_tie_reach(layout, top) == []


def test_the_far_part_of_a_long_active_is_found_though_its_near_end_is_within_reach():
    layout, top = layout_with(tie(0, 0, 1, 10) + [(ACTIV, 5, 2, 30, 4)])
    far = odec_core.beyond_tie_reach(layout, top)
    assert len(far) == 1
    assert abs(far[0].left - 21.0) < 0.01 and abs(far[0].right - 30.0) < 0.01


def test_active_between_two_ties_more_than_twice_the_reach_apart_is_found():
    layout, top = layout_with(tie(0, 0, 1, 10) + tie(42.2, 0, 43.2, 10) + [(ACTIV, 20.6, 3, 22.6, 8)])
    far = odec_core.beyond_tie_reach(layout, top)
    assert len(far) == 1
    assert abs(far[0].left - 21.0) < 0.01 and abs(far[0].right - 22.2) < 0.01


def test_p_active_and_active_in_nwell_or_under_the_n_block_are_not_n_active():
    boxes = tie(0, 0, 1, 10) + [(ACTIV, 30, 0, 32, 2), (PSD, 29.9, -0.1, 32.1, 2.1),
                                (ACTIV, 40, 0, 42, 2), (NWELL, 39, -1, 43, 3),
                                (ACTIV, 50, 0, 52, 2), (NSD_BLOCK, 49.9, -0.1, 52.1, 2.1)]
    layout, top = layout_with(boxes)
    assert odec_core.beyond_tie_reach(layout, top) == []


def test_a_tie_in_nwell_ties_nothing():
    boxes = tie(0, 0, 1, 10) + [(NWELL, -1, -1, 2, 11), (ACTIV, 5, 2, 8, 4)]
    layout, top = layout_with(boxes)
    assert len(odec_core.beyond_tie_reach(layout, top)) == 1
