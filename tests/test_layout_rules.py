from pathlib import Path

import klayout.db as db
import pytest

LAYOUTS = Path(__file__).parents[1] / "build" / "layout"
CELLS = ["tp_comparator", "tp_opamp", "tp_bias", "tp_bpf_network", "tp_trim"]

HVI = (75, 20)
DIFF = (65, 20)
TAP = (65, 44)


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


# thin-oxide diffusion or tap keeps 0.18 um from the 5 V marker (the kit's rule diff/tap.23). the sign-off's
# DRC does not flag it, so each drawn block is checked for it here.
def hvi_spacing_faults(layout, cell, spacing=0.18):
    hvi = region(layout, cell, HVI)
    unmarked = (region(layout, cell, DIFF) + region(layout, cell, TAP)) - hvi
    return hvi.separation_check(unmarked, round(spacing / layout.dbu))


def one_cell(hvi_to_tap):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("example")
    cell.shapes(layout.layer(*HVI)).insert(db.Box(0, 0, 1000, 4000))
    x = 1000 + round(hvi_to_tap * 1000)
    cell.shapes(layout.layer(*TAP)).insert(db.Box(x, 0, x + 410, 4000))
    return layout, cell


@pytest.mark.parametrize("hvi_to_tap, faults", [(0.17, 1), (0.27, 0)])
def test_hvi_spacing_rule_on_a_drawn_example(hvi_to_tap, faults):
    layout, cell = one_cell(hvi_to_tap)
    assert hvi_spacing_faults(layout, cell).count() == faults


@pytest.mark.parametrize("name", CELLS)
def test_thin_oxide_diffusion_clear_of_hvi(name):
    path = LAYOUTS / f"{name}.gds"
    assert path.is_file(), f"{path} is missing: make layout draws it"
    layout = db.Layout()
    layout.read(str(path))
    faults = hvi_spacing_faults(layout, layout.top_cell())
    places = [f"({pair.bbox().center().x * layout.dbu:.3f}, {pair.bbox().center().y * layout.dbu:.3f})" for pair in faults.each()]
    assert not places, f"{name}: {len(places)} thin-oxide diffusion or tap under 0.18 um from hvi at {', '.join(places)}"
