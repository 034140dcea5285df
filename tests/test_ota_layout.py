# ============================================================================
# test_ota_layout.py      OTA placement, routing and drawn views
# ============================================================================
import klayout.db as db
import pytest

from matchcells.blocks.ota import Ota
from matchcells.blocks.ota_layout import (COPIES, LEFT_PORTS, PLACEMENT, PROBED_NETS, RIGHT_PORTS, longest_segment,
                                          part_boxes, place)
from matchcells.checks.ports import gds_labels
from matchcells.tech import get_tech
from matchcells.views.gds import Canvas, read_cell
from matchcells.views.lef import read_pins
from matchcells.views.maze import PITCH, Maze, Pin, RouteError

OTA = Ota()


@pytest.fixture(scope="module")
def written(build):
    """The views that the session's build holds, the OTA's among them."""
    return build


# drawn views
def test_views_written(written):
    assert (written / "netlist" / "ota.spice").read_text() == OTA.netlist()
    assert sorted(read_pins((written / "lef" / "ota.lef").read_text())) == sorted(OTA.ports)
    layout, cell = read_cell(written / "gds" / "ota.gds", "ota")
    labels = set()
    for metal in ("Metal3", "Metal4"):
        index = layout.find_layer(*get_tech().layer(metal, "text"))
        if index is not None:
            labels |= {shape.text.string for shape in cell.shapes(index).each()}
    assert labels == set(OTA.ports) | {"VCMFB"}
    assert gds_labels(written / "gds" / "ota.gds", "ota") == (set(OTA.ports), {"VCMFB"})


# probed inner nets
def test_probed_nets_are_inner_nets():
    assert PROBED_NETS == ("VCMFB",)
    assert not set(PROBED_NETS) & set(OTA.ports)


def test_vcmfb_label_names_its_net(written):
    from matchcells.checks.matching import check

    report = check(written / "gds" / "ota.gds", "ota")
    caps = [line.text for line in report.lines if line.what == "set" and line.text.startswith("cap ")]
    assert len(caps) == 1
    assert "VCMFB/OUTP x4" in caps[0] and "VCMFB/OUTM x4" in caps[0]


def test_longest_segment():
    routes = {"N": {"Metal3": [db.Box(0, 0, 5000, 300), db.Box(0, 1000, 6000, 1300)],
                    "Metal4": [db.Box(0, 0, 300, 6000), db.Box(900, 0, 1200, 5999)]}}
    assert longest_segment(routes, "N") == ("Metal4", db.Box(0, 0, 300, 6000))
    routes["N"]["Metal3"].append(db.Box(0, 2000, 6001, 2300))
    assert longest_segment(routes, "N") == ("Metal3", db.Box(0, 2000, 6001, 2300))


@pytest.mark.parametrize("routes", [{}, {"N": {}}, {"N": {"Metal3": [], "Metal4": []}},
                                    {"N": {"Metal2": [db.Box(0, 0, 5000, 300)]}}],
                         ids=["no net", "no layers", "no boxes", "other metal"])
def test_longest_segment_without_wire(routes):
    with pytest.raises(RouteError, match="no routed Metal3 or Metal4"):
        longest_segment(routes, "N")


def test_every_part_placed_once_a_copy(written):
    layout, cell = read_cell(written / "gds" / "ota.gds", "ota")
    placed = {}
    for instance in cell.each_inst():
        name = instance.cell.name
        placed[name] = placed.get(name, 0) + 1
    for label in ("pair", "folding", "boosters", "sources", "bias", "cmfb_caps"):
        assert placed[getattr(OTA, label).name] == 1
    for label, count in COPIES.items():
        assert placed[getattr(OTA, label).name] == count


def test_ports_at_the_sides(written):
    layout, cell = read_cell(written / "gds" / "ota.gds", "ota")
    width = cell.bbox().width()
    index = layout.find_layer(*get_tech().layer("Metal4", "text"))
    sides = {shape.text.string: shape.text.x for shape in cell.shapes(index).each()}
    assert all(sides[port] < width / 10 for port in LEFT_PORTS)
    assert all(sides[port] > width * 9 / 10 for port in RIGHT_PORTS)


def test_placement_covers_every_part():
    placed, width, height = place(part_boxes(OTA))
    assert sorted(item.label for item in placed) == sorted(label for row in PLACEMENT for label, _, _ in row)


# router on a small canvas
def canvas_with(*boxes):
    canvas = Canvas(get_tech(), "maze")
    for metal, box in boxes:
        canvas.rect(metal, box.left, box.bottom, box.right, box.top)
    return canvas


def test_two_pins_joined():
    left = db.Box(0, 2850, 1200, 3150)
    right = db.Box(9000, 2850, 10200, 3150)
    canvas = canvas_with(("Metal3", left), ("Metal3", right))
    maze = Maze(canvas, db.Box(0, 0, 12000, 12000))
    maze.route("A", [Pin("A", "Metal3", left), Pin("A", "Metal3", right)])
    metal = db.Region(canvas.top.begin_shapes_rec(canvas.index("Metal4"))).merged()
    cuts = db.Region(canvas.top.begin_shapes_rec(canvas.index("Via3")))
    assert cuts.count() >= 2
    assert metal.interacting(db.Region(left)).count() or cuts.interacting(db.Region(left)).count()


def test_second_net_keeps_clear_of_the_first():
    pins = {"A": (db.Box(0, 2850, 1200, 3150), db.Box(9000, 2850, 10200, 3150)),
            "B": (db.Box(0, 8850, 1200, 9150), db.Box(9000, 8850, 10200, 9150))}
    canvas = canvas_with(*[("Metal3", box) for pair in pins.values() for box in pair])
    maze = Maze(canvas, db.Box(0, 0, 12000, 12000))
    nets = {net: [Pin(net, "Metal3", box) for box in boxes] for net, boxes in pins.items()}
    maze.reserve(nets)
    for net in ("A", "B"):
        maze.route(net, nets[net])
    for metal in ("Metal3", "Metal4"):
        region = db.Region(canvas.top.begin_shapes_rec(canvas.index(metal))).merged()
        assert region.space_check(210).is_empty()
        assert region.notch_check(210).is_empty()
    metal3 = db.Region(canvas.top.begin_shapes_rec(canvas.index("Metal3"))).merged()
    metal4 = db.Region(canvas.top.begin_shapes_rec(canvas.index("Metal4"))).merged()
    # the two nets share no Metal3 or Metal4 piece
    for region in (metal3, metal4):
        for polygon in region.each():
            touched = {net for net, boxes in pins.items()
                       if db.Region(polygon).interacting(db.Region(list(boxes))).count()}
            assert len(touched) <= 1


def test_walled_pin_has_no_access():
    pin = db.Box(4000, 4850, 4600, 5150)
    walls = [("Metal4", db.Box(3000, 3000, 6000, 7000))]
    canvas = canvas_with(("Metal3", pin), *walls)
    maze = Maze(canvas, db.Box(0, 0, 12000, 12000))
    other = db.Box(9000, 2850, 10200, 3150)
    canvas.rect("Metal3", other.left, other.bottom, other.right, other.top)
    with pytest.raises(RouteError, match="no free access"):
        maze.route("A", [Pin("A", "Metal3", pin), Pin("A", "Metal3", other)])


def test_enclosed_pin_has_no_path():
    # a Metal4 ring around the pin's landing leaves its access but no way out
    pin = db.Box(5400, 5850, 6600, 6150)
    ring = [db.Box(3600, 3600, 8400, 4200), db.Box(3600, 7800, 8400, 8400), db.Box(3600, 3600, 4200, 8400),
            db.Box(7800, 3600, 8400, 8400)]
    cover = db.Box(3600, 3600, 8400, 8400)
    other = db.Box(10800, 850, 12000, 1150)
    canvas = canvas_with(("Metal3", pin), ("Metal3", other), *[("Metal4", box) for box in ring],
                         ("Metal3", db.Box(3600, 3600, 8400, 5000)), ("Metal3", db.Box(3600, 7000, 8400, 8400)),
                         ("Metal3", db.Box(3600, 5000, 4800, 7000)), ("Metal3", db.Box(7200, 5000, 8400, 7000)))
    maze = Maze(canvas, db.Box(0, 0, 13200, 13200))
    assert cover.contains(pin.center())
    with pytest.raises(RouteError, match="no path"):
        maze.route("A", [Pin("A", "Metal3", pin), Pin("A", "Metal3", other)])


def test_one_pin_is_refused():
    canvas = canvas_with(("Metal3", db.Box(0, 2850, 1200, 3150)))
    maze = Maze(canvas, db.Box(0, 0, 6000, 6000))
    with pytest.raises(RouteError, match="1 pin"):
        maze.route("A", [Pin("A", "Metal3", db.Box(0, 2850, 1200, 3150))])


def test_pitch_keeps_pads_apart():
    pad = get_tech().rule("Vn_a") + 2 * get_tech().rule("Vn_c1")
    assert PITCH - max(pad, 380) >= get_tech().rule("Mn_b")


# The first two pads are one net 0.12 um apart; a third pad of another net sits
# either far off, so the gap is filled, or over the gap, so it is left.
@pytest.mark.parametrize("other, pieces", [(db.Box(1500, 0, 1880, 380), 2), (db.Box(440, 500, 820, 880), 3)],
                         ids=["filled", "left"])
def test_same_net_gap(other, pieces):
    pads = [db.Box(0, 0, 380, 380), db.Box(500, 0, 880, 380)]
    canvas = canvas_with(*[("Metal3", box) for box in pads + [other]])
    maze = Maze(canvas, db.Box(0, 0, 6000, 6000))
    maze._close_gaps({"Metal3": pads})
    region = db.Region(canvas.top.begin_shapes_rec(canvas.index("Metal3"))).merged()
    assert region.count() == pieces
    if pieces == 2:
        assert region.space_check(210).is_empty()


# keep-outs of one layer and the other
def two_pin_net(canvas, y):
    left, right = db.Box(0, y - 150, 1200, y + 150), db.Box(10800, y - 150, 12000, y + 150)
    for box in (left, right):
        canvas.rect("Metal3", box.left, box.bottom, box.right, box.top)
    return [Pin("A", "Metal3", left), Pin("A", "Metal3", right)]


def test_keep_out_by_layer():
    # a Metal3 wall across the straight way leaves the Metal4 layer open: the
    # route crosses the wall on Metal4 and keeps Metal3 out of it
    canvas = Canvas(get_tech(), "maze")
    pins = two_pin_net(canvas, 6000)
    wall = db.Region(db.Box(5400, 0, 6600, 12600))
    maze = Maze(canvas, db.Box(0, 0, 12600, 12600))
    paths = maze.route("A", pins, avoid={"Metal3": wall})
    layers = {layer for path in paths for layer, _, _ in path}
    assert layers == {0, 1}
    crossing = [(i, j) for path in paths for layer, i, j in path if layer == 0 and 5000 <= i * PITCH <= 7000]
    assert not crossing


def test_keep_out_on_both_layers_walls_the_pin_off():
    canvas = Canvas(get_tech(), "maze")
    pins = two_pin_net(canvas, 6000)
    wall = db.Region(db.Box(5400, 0, 6600, 12600))
    maze = Maze(canvas, db.Box(0, 0, 12600, 12600))
    with pytest.raises(RouteError, match="no path"):
        maze.route("A", pins, avoid=wall)


def test_keep_out_on_an_unknown_layer_refused():
    canvas = Canvas(get_tech(), "maze")
    pins = two_pin_net(canvas, 6000)
    maze = Maze(canvas, db.Box(0, 0, 12600, 12600))
    with pytest.raises(RouteError, match="Metal2"):
        maze.route("A", pins, avoid={"Metal2": db.Region(db.Box(0, 0, 600, 600))})


def test_bent_keep_out_leaves_its_inner_corner():
    # an L of two bars, merged into one polygon, blocks the bars only; the grid
    # inside the bend stays free, which the L's bounding box would have covered
    canvas = Canvas(get_tech(), "maze")
    maze = Maze(canvas, db.Box(0, 0, 12000, 12000))
    bent = db.Region([db.Box(0, 0, 12000, 600), db.Box(0, 0, 600, 12000)]).merged()
    assert bent.count() == 1
    grid = maze._blocked(bent)
    assert grid[0, 10] and grid[10, 0]
    assert not grid[10, 10]


@pytest.mark.parametrize("layer, kept", [("Metal3", {"Metal3 along", "Metal3 across", "Metal4 along"}),
                                         ("Metal4", {"Metal4 along", "Metal4 across", "Metal3 across"})])
def test_beside_keeps_shapes_that_run_along(layer, kept):
    # Metal3 runs horizontal and Metal4 vertical, and "along" names a shape that runs
    # horizontal; beside(net, layer) keeps the net's shapes on layer and those on the
    # other layer that run in layer's direction
    maze = Maze(Canvas(get_tech(), "maze"), db.Box(0, 0, 12000, 12000))
    shapes = {"Metal3 along": ("Metal3", db.Box(0, 0, 3000, 300)),
              "Metal3 across": ("Metal3", db.Box(6000, 0, 6300, 3000)),
              "Metal4 along": ("Metal4", db.Box(0, 6000, 3000, 6300)),
              "Metal4 across": ("Metal4", db.Box(6000, 6000, 6300, 9000))}
    maze.drawn["A"] = {}
    for metal, box in shapes.values():
        maze.drawn["A"].setdefault(metal, []).append(box)
    region = maze.beside("A", layer)
    found = {name for name, (_, box) in shapes.items() if region.interacting(db.Region(box)).count()}
    assert found == kept
    assert maze.beside("B", layer).is_empty()


def test_held_access_claims_the_grid_round_its_pads():
    # A's pin lies between two grid rows, so the pads and jog of its access reach past
    # the landing point; every grid point where another net's pad would come closer
    # than the spacing to them is held for A, on the layer of the shape
    canvas = Canvas(get_tech(), "maze")
    # a long pin offers more accesses than are held, so the held ones do not take
    # both grid rows beside the pin at one place
    a_pin = db.Box(1200, 6150, 10800, 6450)
    a_far = db.Box(5700, 11250, 6300, 11550)
    for box in (a_pin, a_far):
        canvas.rect("Metal3", box.left, box.bottom, box.right, box.top)
    maze = Maze(canvas, db.Box(0, 0, 12000, 12000))
    maze.reserve({"A": [Pin("A", "Metal3", a_pin), Pin("A", "Metal3", a_far)]})
    held = maze.reserved["A"][0]
    assert held
    reach = maze.pad_half + maze.spacing
    for (landing, i, j), (_, _, _, boxes) in held.items():
        assert maze.claims[(0, i, j)] == maze.claims[(1, i, j)] == "A"
        for layer, metal in enumerate(("Metal3", "Metal4")):
            for box in boxes.get(metal, []):
                near = box.enlarged(reach - 1, reach - 1)
                for a in range(maze.columns):
                    for b in range(maze.rows):
                        x, y = maze.point(a, b)
                        if near.contains(db.Point(x, y)):
                            assert maze.claims.get((layer, a, b)) == "A", (metal, a, b)


# matched sets of the drawn OTA
def test_matching_on_the_ota(written):
    from matchcells.checks.matching import check

    report = check(written / "gds" / "ota.gds", "ota")
    sets = [line.text for line in report.lines if line.what == "set"]
    assert report.ok, [str(line) for line in report.lines if not line.ok]
    assert any(text.startswith("pmos W=8.75 L=1") and "INP/" in text and "INM/" in text for text in sets)
    assert any(text.startswith("cap ") for text in sets)
    assert not any("PH" in text for text in sets)
