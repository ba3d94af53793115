import re
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

from pyrite_sizer import cli, kit
from pyrite_sizer.layout import build, mos, vcdl
from pyrite_sizer.layout.row import frame_for
from pyrite_sizer.views import PORTS, Port, ViewError, lef_text, write_lef
from pyrite_sizer.views.lef import METALS

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "uwb_tx.toml"
CELL = "uwb_vcdl"
DBU = Decimal("0.001")
DRAWING = {name: drawing for name, drawing, _ in METALS}


def nm(word, dbu=DBU):
    value = Decimal(word) / dbu
    assert value == value.to_integral_value(), f"{word} um is off the {dbu} um grid"
    return int(value)


def parse(text, dbu=DBU):
    """A LEF macro read back, in database units of dbu um.

    {"origin", "size", "names": pins in order, "pins": {name: {direction, use, ports: [{layer: Region}]}},
    "obs": {layer: Region}}
    """
    macro = {"pins": {}, "obs": {}, "names": []}
    pin = port = target = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "ORIGIN":
            macro["origin"] = db.Vector(nm(words[1], dbu), nm(words[2], dbu))
        elif key == "SIZE":
            macro["size"] = (nm(words[1], dbu), nm(words[3], dbu))
        elif key == "PIN":
            macro["names"].append(words[1])
            pin = macro["pins"].setdefault(words[1], {"ports": []})
        elif key in ("DIRECTION", "USE"):
            pin[key.lower()] = words[1]
        elif key == "PORT":
            port = {}
            pin["ports"].append(port)
            target = port
        elif key == "OBS":
            target = macro["obs"]
        elif key == "LAYER":
            layer = words[1]
            target.setdefault(layer, db.Region())
        elif key in ("RECT", "POLYGON"):
            values = [nm(word, dbu) for word in words[1:-1]]
            if key == "RECT":
                target[layer].insert(db.Box(*values))
            else:
                target[layer].insert(db.Polygon([db.Point(x, y) for x, y in zip(values[::2], values[1::2])]))
        elif key == "END" and len(words) == 1:
            port = target = None
        elif key == "END" and pin is not None and words[1] in macro["pins"]:
            pin = None
    return macro


def placed(region, macro):
    """A LEF region at the placement of the macro at 0 0."""
    return region.moved(macro["origin"])


def pin_region(macro, name, layer):
    region = db.Region()
    for port in macro["pins"][name]["ports"]:
        region += port.get(layer, db.Region())
    return placed(region, macro)


def obs_region(macro, layer):
    return placed(macro["obs"].get(layer, db.Region()), macro)


def read(gds, cell=CELL):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(cell)


def metal(layout, top, drawing):
    """The flattened metal of one layer, moved so that the cell's bounding box starts at 0 0."""
    index = layout.find_layer(*drawing)
    region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    box = top.bbox()
    return region.merged().moved(-box.left, -box.bottom)


def labels(layout, top):
    """[(port, LEF layer, point at placement)] of the labels in the top cell."""
    box = top.bbox()
    found = []
    for name, _, label in METALS:
        index = layout.find_layer(*label)
        if index is not None:
            for shape in top.shapes(index).each(db.Shapes.STexts):
                found.append((shape.text.string, name, db.Point(shape.text.x - box.left, shape.text.y - box.bottom)))
    return found


def edited(gds, path, edit):
    """A copy of gds at path, changed by edit(layout, top)."""
    layout, top = read(gds)
    edit(layout, top)
    layout.write(str(path))
    return path


def label_shape(layout, top, name):
    for _, _, label in METALS:
        index = layout.find_layer(*label)
        if index is not None:
            for shape in top.shapes(index).each(db.Shapes.STexts):
                if shape.text.string == name:
                    return shape
    raise AssertionError(f"no label {name}")


def move_label(name, x, y):
    def edit(layout, top):
        shape = label_shape(layout, top, name)
        shape.text = db.Text(name, db.Trans(x, y))
    return edit


def track_of(gds, name):
    """The GDS box of the merged Metal3 shape under a label."""
    layout, top = read(gds)
    point = label_shape(layout, top, name).text
    region = db.Region(top.begin_shapes_rec(layout.find_layer(*mos.METAL3))).merged()
    hits = [polygon for polygon in region.each() if polygon.inside(db.Point(point.x, point.y))]
    assert len(hits) == 1 and hits[0].is_box()
    return hits[0].bbox()


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return build(DESIGN, tmp_path_factory.mktemp("gds"))


@pytest.fixture(scope="module")
def text(gds):
    return lef_text(gds, CELL, PORTS[CELL])


@pytest.fixture(scope="module")
def macro(text):
    return parse(text)


def test_every_port_is_one_pin_on_the_metal_of_its_label(gds, text, macro):
    names = [port.name for port in PORTS[CELL]]
    assert macro["names"] == names
    assert all(len(re.findall(rf"^  PIN {name}$", text, re.M)) == 1 for name in names)

    layout, top = read(gds)
    found = labels(layout, top)
    assert sorted(name for name, _, _ in found) == sorted(names)
    for name, layer, point in found:
        shape = db.Region([polygon for polygon in metal(layout, top, DRAWING[layer]).each() if polygon.inside(point)])
        assert not shape.is_empty(), f"{name}: no {layer} under the label"
        pins = pin_region(macro, name, layer)
        assert any(polygon.inside(point) for polygon in pins.merged().each())
        assert (pins ^ shape).is_empty(), f"{name}: the pin is not the {layer} shape under its label"
        assert set(pin for port in macro["pins"][name]["ports"] for pin in port) == {layer}


def test_directions_and_uses_follow_the_port_table(macro):
    pins = macro["pins"]
    for name in ("CLK", "VCTRL"):
        assert (pins[name]["direction"], pins[name]["use"]) == ("INPUT", "SIGNAL")
    for name in [f"S{k}" for k in range(9)] + ["VBN", "VBP"]:
        assert (pins[name]["direction"], pins[name]["use"]) == ("OUTPUT", "SIGNAL")
    assert (pins["VDDL"]["direction"], pins["VDDL"]["use"]) == ("INOUT", "POWER")
    assert (pins["VSS"]["direction"], pins["VSS"]["use"]) == ("INOUT", "GROUND")


def test_the_transmitter_table_has_its_nine_ports():
    table = {port.name: (port.direction, port.use) for port in PORTS["uwb_tx"]}
    assert list(table) == ["CLK", "VCTRL", "OUTP", "OUTN", "VBN", "VBP", "VDDL", "VDD", "VSS"]
    assert table["VDD"] == table["VDDL"] == ("INOUT", "POWER")
    assert table["VSS"] == ("INOUT", "GROUND")
    assert {table[name] for name in ("OUTP", "OUTN", "VBN", "VBP")} == {("OUTPUT", "SIGNAL")}


def test_size_and_origin_are_the_bounding_box(gds, text, macro):
    layout, top = read(gds)
    box = top.bbox()
    assert layout.dbu == pytest.approx(0.001)
    assert macro["size"] == (box.width(), box.height())
    assert macro["origin"] == db.Vector(-box.left, -box.bottom)
    assert "  CLASS BLOCK ;" in text.splitlines()


def test_all_metal_is_under_a_pin_or_an_obstruction(gds, macro):
    layout, top = read(gds)
    for layer, drawing in DRAWING.items():
        drawn = metal(layout, top, drawing)
        pins = db.Region()
        for name in macro["pins"]:
            pins += pin_region(macro, name, layer)
        obs = obs_region(macro, layer)
        assert (drawn - (pins + obs)).is_empty(), f"{layer}: metal outside every PIN and OBS"
        assert ((pins + obs) - drawn).is_empty(), f"{layer}: a PIN or OBS where there is no metal"
        assert (pins & obs).is_empty(), f"{layer}: an obstruction over a pin"
    assert all(not metal(layout, top, DRAWING[layer]).is_empty() for layer in ("Metal1", "Metal2", "Metal3", "Metal4"))
    assert not obs_region(macro, "Metal4").is_empty()


def test_the_vctrl_pin_is_its_metal3_track(gds, macro, monkeypatch):
    rows = []
    original = vcdl.control_cell
    monkeypatch.setattr(vcdl, "control_cell", lambda *args: rows.append(original(*args)) or rows[-1])
    vcdl.build_layout(DESIGN)
    ctrl, _ = rows[0]

    # the lower control row is mirrored about the line's VDDL rail, the track runs to its right edge
    sizes, _ = vcdl.load_sizes(DESIGN)
    frame = frame_for([vcdl.inbuf_row(sizes["uwb_inbuf"]), vcdl.stage_row(sizes["uwb_stage"]),
                       vcdl.load_row(sizes["uwb_stage"])])
    mirror = frame.vdd + ctrl.frame.vdd
    y = mirror - ctrl.track_height("VCTRL")
    x0, x1 = ctrl.spans["VCTRL"]
    assert x1 == ctrl.width

    layout, top = read(gds)
    box = top.bbox()
    expected = [(x0 - box.left) / 1000, (y - mos.M3_WIDTH / 2 - box.bottom) / 1000,
                (x1 - box.left) / 1000, (y + mos.M3_WIDTH / 2 - box.bottom) / 1000]
    ports = macro["pins"]["VCTRL"]["ports"]
    assert len(ports) == 1 and list(ports[0]) == ["Metal3"] and ports[0]["Metal3"].count() == 1
    rect = placed(ports[0]["Metal3"], macro).bbox()
    got = [rect.left / 1000, rect.bottom / 1000, rect.right / 1000, rect.top / 1000]
    assert got == pytest.approx(expected, abs=1e-9)
    assert expected[2] - expected[0] > 50 and expected[3] - expected[1] == pytest.approx(0.2)


def test_two_builds_give_the_same_text(gds, text, tmp_path):
    again = build(DESIGN, tmp_path / "gds")
    first = write_lef(gds, CELL, PORTS[CELL], tmp_path / "a")
    second = write_lef(again, CELL, PORTS[CELL], tmp_path / "b")
    assert first.name == "uwb_vcdl.lef"
    assert first.read_bytes() == second.read_bytes() == text.encode()
    assert text.splitlines()[0] == "# Generated by pyrite views from cell uwb_vcdl of uwb_vcdl.gds"


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(ViewError, match="not found"):
        lef_text(tmp_path / "uwb_vcdl.gds", CELL, PORTS[CELL])


def test_a_garbled_gds_fails(tmp_path):
    path = tmp_path / "uwb_vcdl.gds"
    path.write_text("no stream data\n")
    with pytest.raises(ViewError, match="cannot be read"):
        lef_text(path, CELL, PORTS[CELL])


def test_a_missing_cell_fails(gds):
    with pytest.raises(ViewError, match="no cell uwb_tx"):
        lef_text(gds, "uwb_tx", PORTS["uwb_tx"])


def test_a_port_without_a_label_fails(gds, tmp_path):
    with pytest.raises(ViewError, match="no label of VREF"):
        lef_text(gds, CELL, PORTS[CELL] + (Port("VREF", "INPUT"),))

    path = edited(gds, tmp_path / "unlabelled.gds", lambda layout, top: label_shape(layout, top, "VBN").delete())
    with pytest.raises(ViewError, match="no label of VBN"):
        lef_text(path, CELL, PORTS[CELL])


def test_a_label_just_past_its_track_touches_no_metal(gds, tmp_path):
    track = track_of(gds, "VCTRL")
    y = track.center().y
    on_edge = edited(gds, tmp_path / "edge.gds", move_label("VCTRL", track.right, y))
    assert "VCTRL" in parse(lef_text(on_edge, CELL, PORTS[CELL]))["pins"]

    past = edited(gds, tmp_path / "past.gds", move_label("VCTRL", track.right + 1, y))
    with pytest.raises(ViewError, match="label VCTRL at .* touches no Metal3"):
        lef_text(past, CELL, PORTS[CELL])


def test_two_ports_on_one_shape_fail(gds, tmp_path):
    track = track_of(gds, "S0")
    path = edited(gds, tmp_path / "short.gds", move_label("S1", track.center().x, track.center().y))
    with pytest.raises(ViewError, match="labels S0 and S1 lie on one Metal3 shape"):
        lef_text(path, CELL, PORTS[CELL])


def test_a_label_of_no_port_fails(gds, tmp_path):
    def edit(layout, top):
        top.shapes(layout.layer(*mos.METAL1_TEXT)).insert(db.Text("NOPE", db.Trans(0, 0)))
    path = edited(gds, tmp_path / "extra.gds", edit)
    with pytest.raises(ViewError, match="label NOPE on Metal1 names no port"):
        lef_text(path, CELL, PORTS[CELL])


def test_a_port_listed_twice_fails(gds):
    with pytest.raises(ViewError, match="listed twice"):
        lef_text(gds, CELL, PORTS[CELL] + (Port("CLK", "INPUT"),))


def test_a_ring_and_a_slanted_shape_at_a_coarse_unit(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("ring")
    metal2 = top.shapes(layout.layer(10, 0))
    ring = db.Region(db.Box(0, 0, 400, 400)) - db.Region(db.Box(100, 100, 300, 300))
    metal2.insert(ring)
    metal2.insert(db.Polygon([db.Point(600, 0), db.Point(800, 0), db.Point(700, 100)]))
    top.shapes(layout.layer(8, 0)).insert(db.Box(100, 100, 300, 300))
    top.shapes(layout.layer(10, 25)).insert(db.Text("VSS", db.Trans(0, 200)))
    top.shapes(layout.layer(10, 25)).insert(db.Text("A", db.Trans(700, 50)))
    path = tmp_path / "ring.gds"
    layout.write(str(path))

    text = lef_text(path, "ring", (Port("A", "OUTPUT"), Port("VSS", "INOUT", "GROUND")))
    dbu = Decimal("0.005")
    macro = parse(text, dbu)
    assert macro["size"] == (800, 400)
    assert "        POLYGON 3 0 3.5 0.5 4 0 ;" in text.splitlines()
    assert (pin_region(macro, "VSS", "Metal2") ^ ring).is_empty()
    assert not any(polygon.holes() for polygon in pin_region(macro, "VSS", "Metal2").each())
    assert (obs_region(macro, "Metal1") ^ db.Region(db.Box(100, 100, 300, 300))).is_empty()
    assert "Metal2" not in macro["obs"]


def test_metal_layers_are_the_kits():
    lef = (kit.folder() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef").read_text()
    routing = re.findall(r"^LAYER (\S+)\s+TYPE\s+ROUTING", lef, re.M)
    assert routing == [name for name, _, _ in METALS]

    layer_map = (kit.folder() / "libs.tech" / "klayout" / "tech" / "sg13g2.map").read_text()
    pairs = {}
    for line in layer_map.splitlines():
        words = line.split()
        if len(words) == 4 and words[1].startswith("NET"):
            pairs[words[0]] = (int(words[2]), int(words[3]))
        elif len(words) == 4 and words[0] == "NAME" and words[1].endswith("/PIN"):
            pairs[words[1]] = (int(words[2]), int(words[3]))
    for name, drawing, label in METALS:
        assert pairs[name] == drawing
        assert pairs[f"{name}/PIN"] == label


def test_command_writes_the_lef(gds, text, tmp_path, capsys):
    assert cli.main(["views", "--gds", str(gds), "--cell", CELL, "--out", str(tmp_path)]) == 0
    assert (tmp_path / "uwb_vcdl.lef").read_text() == text
    assert f"wrote {tmp_path / 'uwb_vcdl.lef'}" in capsys.readouterr().out


@pytest.mark.parametrize("cell, gds_name, message", [
    ("uwb_vcdl", "absent.gds", "absent.gds: GDS file not found"),
    ("uwb_tx", None, "no cell uwb_tx"),
    ("nocell", None, "nocell: no port table"),
])
def test_command_fails_in_one_line(gds, tmp_path, capsys, cell, gds_name, message):
    path = tmp_path / gds_name if gds_name else gds
    assert cli.main(["views", "--gds", str(path), "--cell", cell, "--out", str(tmp_path / "views")]) == 2
    err = capsys.readouterr().err
    assert err.startswith("pyrite views: ") and message in err and err.count("\n") == 1
    assert not (tmp_path / "views").exists()
