import klayout.db as db
import pytest

from oshen_tile import fill
from oshen_tile.tech import kit

FILLED_LAYERS = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
DRAWN_SPACING = {  # um, filler to drawn shapes of its own layer
    "Activ": "AFil_c1", "GatPoly": "GFil_d", "Metal1": "MFil_c", "Metal2": "MFil_c", "Metal3": "MFil_c",
    "Metal4": "MFil_c", "Metal5": "MFil_c", "TopMetal1": "TM1Fil_c", "TopMetal2": "TM2Fil_c",
}


def um(value):
    return round(value * 1000)


def new_layout(name="tile_test"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def box(layout, cell, name, x0, y0, x1, y1, purpose="drawing"):
    cell.shapes(layout.layer(*kit.layer(name, purpose))).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))


def flat(layout, cell, name, purpose="drawing"):
    index = layout.find_layer(*kit.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def sample(size=60.0):
    """A sparse region with a few devices in and out of an NWell and a little wiring on every metal."""
    layout, top = new_layout()
    box(layout, top, "prBoundary", 0, 0, size, size)
    box(layout, top, "NWell", 6, 32, 26, 48)
    box(layout, top, "pSD", 9, 36, 21, 40)
    for x0, y0 in ((10, 37), (10, 12), (34, 12)):
        box(layout, top, "Activ", x0, y0, x0 + 10, y0 + 2)
        for gate in range(4):
            x = x0 + 1 + 2.4 * gate
            box(layout, top, "GatPoly", x, y0 - 0.2, x + 0.13, y0 + 2.2)
            box(layout, top, "Cont", x + 0.6, y0 + 0.9, x + 0.76, y0 + 1.06)
    for y in (6, 25, 54):
        box(layout, top, "Metal1", 4, y, 56, y + 0.5)
    for x in (14, 30, 46):
        box(layout, top, "Metal2", x, 4, x + 0.4, 56)
    box(layout, top, "Metal3", 4, 30, 56, 30.6)
    box(layout, top, "Metal4", 40, 4, 41, 56)
    box(layout, top, "Metal5", 4, 40, 56, 41)
    box(layout, top, "TopMetal1", 20, 4, 22, 56)
    box(layout, top, "TopMetal2", 4, 20, 56, 22)
    return layout, top


def filler_shapes(layout, top):
    return {name: sorted(str(piece) for piece in flat(layout, top, name, "filler").each()) for name in FILLED_LAYERS}


def too_close(drawn, filler, distance):
    """True when a filler shape comes nearer than distance to a drawn shape."""
    assert not drawn.is_empty() and not filler.is_empty(), "nothing to compare"
    return not drawn.separation_check(filler, um(distance)).is_empty() or not (drawn & filler).is_empty()


# DENSITY
def test_sparse_region_reaches_every_minimum():
    layout, top = sample()
    before = fill.densities(layout, top)
    report = fill.fill(layout, top)
    after = fill.densities(layout, top)

    for name in FILLED_LAYERS:
        plan = fill.plans()[name]
        assert before[name] < plan.minimum, name
        assert after[name] >= plan.minimum, name
        assert plan.maximum is None or after[name] <= plan.maximum, name
        assert report.layers[name].status == "filled"
        assert report.layers[name].final == pytest.approx(after[name])


def test_region_without_fill_stays_short():
    layout, top = sample()
    unfilled = fill.densities(layout, top)
    short = [name for name in FILLED_LAYERS if unfilled[name] < fill.plans()[name].minimum]
    assert short == FILLED_LAYERS


# SPACING
def test_separation_check_sees_a_filler_just_inside_the_spacing():
    drawn = db.Region(db.Box(0, 0, um(2), um(2)))
    inside = db.Region(db.Box(um(2.415), 0, um(4), um(2)))
    outside = db.Region(db.Box(um(2.42), 0, um(4), um(2)))
    assert too_close(drawn, inside, 0.42)
    assert not too_close(drawn, outside, 0.42)


@pytest.mark.parametrize("gap, filled", [(1.85, True), (1.83, False)])
def test_gap_between_drawn_activ_takes_fill_only_when_it_holds_spacing_and_width(gap, filled):
    # 0.42 um to each side plus the 1 um narrowest filler make 1.84 um
    layout, top = new_layout()
    box(layout, top, "prBoundary", 0, 0, 60, 60)
    box(layout, top, "Activ", 10, 20, 50, 22)
    box(layout, top, "Activ", 10, 22 + gap, 50, 24 + gap)
    fill.fill(layout, top)

    drawn = flat(layout, top, "Activ")
    filler = flat(layout, top, "Activ", "filler")
    in_gap = filler & db.Region(db.Box(um(10), um(22), um(50), um(22 + gap)))
    assert in_gap.is_empty() != filled
    assert not too_close(drawn, filler, fill.rule("AFil_c1"))


def test_no_filler_within_the_decks_spacing_of_its_own_layer():
    layout, top = sample()
    fill.fill(layout, top)
    for name in FILLED_LAYERS:
        drawn = flat(layout, top, name)
        filler = flat(layout, top, name, "filler")
        assert not too_close(drawn, filler, fill.rule(DRAWN_SPACING[name])), name


def test_front_end_filler_keeps_clear_of_the_devices():
    layout, top = sample()
    fill.fill(layout, top)
    devices = flat(layout, top, "Activ") + flat(layout, top, "GatPoly") + flat(layout, top, "Cont")
    assert not too_close(flat(layout, top, "GatPoly") + flat(layout, top, "Cont"),
                         flat(layout, top, "Activ", "filler"), fill.rule("AFil_c"))
    assert not too_close(devices + flat(layout, top, "pSD"), flat(layout, top, "GatPoly", "filler"), fill.rule("GFil_d"))
    well = flat(layout, top, "NWell")
    edges = well.sized(um(fill.rule("AFil_d"))) - well.sized(-um(fill.rule("AFil_d")))
    assert (edges & flat(layout, top, "Activ", "filler")).is_empty()


def test_filler_holds_the_filler_rules():
    layout, top = sample()
    fill.fill(layout, top)
    for name in FILLED_LAYERS:
        plan = fill.plans()[name]
        filler = flat(layout, top, name, "filler")
        assert not filler.is_empty(), name
        assert filler.width_check(um(plan.width)).is_empty(), name
        assert filler.space_check(um(plan.space)).is_empty(), name
        assert filler.non_rectilinear().is_empty(), name
    for name in fill.METALS + fill.TOP_METALS:
        largest = max(max(polygon.bbox().width(), polygon.bbox().height())
                      for polygon in flat(layout, top, name, "filler").each())
        assert largest <= um(fill.plans()[name].cell), name

    # GatPoly:filler across Activ:filler keeps its end caps
    activ = flat(layout, top, "Activ", "filler")
    poly = flat(layout, top, "GatPoly", "filler")
    assert not (poly & activ).is_empty()
    assert activ.enclosed_check(poly, um(0.18)).is_empty()


# DENSE REGIONS
@pytest.mark.parametrize("line, filled", [(3.0, False), (1.0, True)])
def test_windows_already_dense_get_no_fill(line, filled):
    # Metal1 lines on a 6 um pitch over the left half, leaving gaps of 3 um or more
    layout, top = new_layout()
    box(layout, top, "prBoundary", 0, 0, 80, 40)
    for index in range(7):
        x = 6 * index
        box(layout, top, "Metal1", x, 0, min(x + line, 40), 40)
    report = fill.fill(layout, top)

    filler = flat(layout, top, "Metal1", "filler")
    left = filler & db.Region(db.Box(0, 0, um(40), um(40)))
    right = filler & db.Region(db.Box(um(40), 0, um(80), um(40)))
    assert left.is_empty() != filled
    assert not right.is_empty()
    assert report.layers["Metal1"].status == "filled"


def test_layer_already_dense_gets_no_fill():
    layout, top = sample()
    for index in range(20):
        box(layout, top, "Metal3", 3 * index, 0, 3 * index + 1.5, 60)
    report = fill.fill(layout, top)
    assert report.layers["Metal3"].status == "dense"
    assert report.layers["Metal3"].shapes == 0
    assert flat(layout, top, "Metal3", "filler").is_empty()


# LAYOUT
def test_drawn_shapes_stay_and_fill_is_one_child():
    layout, top = sample()
    names = [(name, "drawing") for name in FILLED_LAYERS + ["Cont", "NWell", "pSD"]]
    before = {key: flat(layout, top, *key) for key in names}
    report = fill.fill(layout, top)

    for key, region in before.items():
        assert (flat(layout, top, *key) ^ region).is_empty(), key
    children = [instance for instance in top.each_inst()]
    assert len(children) == 1
    child = children[0].cell
    assert child.name == report.cell == "tile_test_fill"
    assert children[0].cell_inst.size() == 1
    purposes = {layout.get_info(index).datatype for index in layout.layer_indexes()
                if not child.shapes(index).is_empty()}
    assert purposes == {kit.layer("Metal1", "filler")[1]}


def test_fill_is_deterministic():
    first, second = sample(), sample()
    fill.fill(*first)
    fill.fill(*second)
    assert filler_shapes(*first) == filler_shapes(*second)


def test_second_fill_is_refused():
    layout, top = sample()
    fill.fill(layout, top)
    with pytest.raises(fill.FillError, match="already holds"):
        fill.fill(layout, top)


# GDS FILES
def test_gds_round_trip(tmp_path):
    layout, top = sample()
    layout.write(str(tmp_path / "in.gds"))
    assert fill.main([str(tmp_path / "in.gds"), str(tmp_path / "out.gds")]) == 0
    written, written_top = fill.load(tmp_path / "out.gds")
    assert all(fill.densities(written, written_top)[name] >= fill.plans()[name].minimum for name in FILLED_LAYERS)


def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(fill.FillError, match="no GDS file"):
        fill.fill_gds(tmp_path / "absent.gds", tmp_path / "out.gds")
    assert fill.main([str(tmp_path / "absent.gds"), str(tmp_path / "out.gds")]) == 2
    assert "no GDS file" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(fill.FillError, match="cannot read"):
        fill.fill_gds(garbled, tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


# KEEP-OUTS
def test_keepout_region_gets_no_fill_on_its_layer():
    layout, top = sample()
    strip = db.Region(db.Box(um(28), 0, um(32), um(60)))
    fill.fill(layout, top, keepouts={"Metal4": strip})
    cell = layout.cell("tile_test_fill")
    metal4 = flat(layout, cell, "Metal4", "filler")
    metal3 = flat(layout, cell, "Metal3", "filler")
    assert not metal4.is_empty()
    assert (metal4 & strip).is_empty()
    assert not (metal3 & strip).is_empty()


def test_keepout_on_a_layer_without_fill_fails():
    layout, top = sample()
    with pytest.raises(fill.FillError, match="no fill is drawn on Metal6"):
        fill.fill(layout, top, keepouts={"Metal6": db.Region()})
