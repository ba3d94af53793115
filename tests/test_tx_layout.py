import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from pyrite_sizer.layout import mos, tx, vcdl
from pyrite_sizer.layout.readback import compare, drawn_devices, schematic_devices
from pyrite_sizer.layout.row import Row, frame_for

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "uwb_tx.toml"
SCHEMATIC = ROOT / "cells" / "uwb_tx.spice"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path, summary = tx.write(DESIGN, tmp_path_factory.mktemp("gds"))
    layout = db.Layout()
    layout.read(str(path))
    return path, summary, layout


def flat(layout, layer, cell="uwb_tx"):
    return db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*layer))).merged()


def test_the_top_cell_holds_the_line_as_a_cell(built):
    _, _, layout = built
    assert [cell.name for cell in layout.top_cells()] == ["uwb_tx"]
    children = {layout.cell(index).name for index in layout.cell("uwb_tx").each_child_cell()}
    assert {"uwb_vcdl", "uwb_tapdrv", "uwb_bridge"} <= children


def test_every_port_is_labelled_on_metal_in_the_top_cell(built):
    _, _, layout = built
    top = layout.cell("uwb_tx")
    labels = {}
    for level, layer in tx.LABEL.items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        metal = flat(layout, tx.METAL[level])
        for shape in top.shapes(index).each(db.Shapes.STexts):
            point = shape.text.trans * db.Point()
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not metal.interacting(probe).is_empty(), f"{shape.text.string} lies on no Metal{level}"
            labels.setdefault(shape.text.string, []).append(level)
    assert set(labels) == set(tx.PORTS)


def test_drawn_sizes_equal_the_schematic(built):
    path, _, _ = built
    expected = schematic_devices(SCHEMATIC, top="uwb_tx")
    drawn = drawn_devices(path, top="uwb_tx")
    assert compare(expected, drawn) == []
    assert len(drawn[("uwb_tapdrv", "MPT")]) == tx.TAPS
    assert drawn[("uwb_tx", "MCDD")] == [{"w": 1900.0, "l": 4.0, "fingers": 100}]


def test_every_tap_reaches_its_driver_by_one_path(built):
    _, summary, layout = built
    taps = summary["line"]["taps_nm"]
    metal4 = flat(layout, mos.METAL4)
    shapes = []
    for x in taps:
        window = db.Region(db.Box(x - 300, tx.DRIVER_TOP - tx.TAP_VIA - 500, x + 300, 0))
        shapes.append((metal4 & window).moved(-x, 0))
    assert all((shape ^ shapes[0]).is_empty() for shape in shapes[1:])
    assert shapes[0].area() > 0

    # one driver under each tap, each at the same offset from its tap
    driver = layout.cell("uwb_tapdrv").cell_index()
    offsets = sorted(instance.trans.disp.x for instance in layout.cell("uwb_tx").each_inst()
                     if instance.cell_index == driver)
    assert len(offsets) == tx.TAPS
    assert len({offset - x for offset, x in zip(offsets, taps)}) == 1


def test_bridge_windows_alternate_between_the_legs():
    data = tomllib.loads(DESIGN.read_text())
    bridge = tx.bridge_row(data)
    bridge.route(frame_for([bridge]))
    for k, (p, n) in enumerate(bridge.groups, 1):
        high, low = ("OUTP", "OUTN") if k % 2 else ("OUTN", "OUTP")
        pull_up = [island for island in p if island.name == f"MPB{k}"][0]
        pull_down = [island for island in n if island.name == f"MNA{k}"][0]
        assert high in pull_up.regions and low in pull_down.regions
    starts = [bridge.offsets["p"][2 * k] for k in range(tx.WINDOWS)]
    assert starts == sorted(starts)
    names = [island.name for island in bridge.rows["n"]]
    assert names[0] == "MDP" and names[-1] == "MDN"


def inverter(tracks, name="inv"):
    p = mos.device("p", "MP", 1.0, 0.13, 1, "Y", "A", "VDD", "VDD")
    n = mos.device("n", "MN", 0.5, 0.13, 1, "Y", "A", "VSS", "VSS")
    return Row(name, [([p], [n])], tracks, left={"A"}, right={"Y"})


def test_the_row_router_joins_a_net_on_a_small_grid():
    row = inverter(["A", "Y"])
    row.route(frame_for([row]))
    for net in ("A", "Y"):
        columns = [column for column in row.columns if column.net == net]
        assert len(columns) == 1
        assert {side for side, _, _ in columns[0].terminals} == {"p", "n"}
        x0, x1 = row.spans[net]
        assert x0 <= columns[0].x <= x1
    assert row.spans["A"][0] <= 0 and row.spans["Y"][1] >= row.width


def test_two_nets_never_share_a_track():
    row = inverter([("A", "Y")])
    with pytest.raises(RuntimeError, match="overlap on track"):
        row.route(frame_for([row]))

    # the routed transmitter cells: nets that share a track keep M3.b apart
    data = tomllib.loads(DESIGN.read_text())
    for built_row in (tx.bridge_row(data), tx.driver_row(data["cell"]["uwb_tapdrv"])):
        built_row.route(frame_for([built_row]))
        spans = sorted((built_row.track_of[net], x0, x1) for net, (x0, x1) in built_row.spans.items())
        for (track_a, _, end), (track_b, start, _) in zip(spans, spans[1:]):
            if track_a == track_b:
                assert start >= end + mos.M3_SPACE


def test_a_net_without_a_track_is_refused():
    with pytest.raises(ValueError, match="net Y of MP has no track"):
        inverter(["A"])


def test_a_blocked_strap_fails_with_the_place(tmp_path, monkeypatch):
    monkeypatch.setattr(tx, "STRAP", 12_000)
    with pytest.raises(ValueError, match="no room for a (VSS|VDD) strap between any two taps"):
        tx.write(DESIGN, tmp_path)


def test_a_design_without_the_bridge_fails(tmp_path):
    text = DESIGN.read_text()
    design = tmp_path / "uwb_tx.toml"
    design.write_text(text.replace("[bridge]", "[not_bridge]"))
    with pytest.raises(ValueError, match="no \\[bridge\\] table"):
        tx.write(design, tmp_path)


def test_the_tap_stubs_keep_clear_of_the_line_straps():
    layout, summary = vcdl.build_layout(DESIGN)
    top = layout.cell("uwb_vcdl")
    metal4 = db.Region(top.begin_shapes_rec(layout.layer(*mos.METAL4))).merged()
    for x in summary["taps_nm"]:
        stub = db.Region(db.Box(x - 1, summary["tap_bottom_nm"], x + 1, summary["tap_bottom_nm"] + 10))
        touching = metal4.interacting(stub)
        assert touching.count() == 1
        assert touching.bbox().width() == mos.M4_WIDTH


def test_the_stacks_join_their_inner_nodes_over_their_own_islands():
    data = tomllib.loads(DESIGN.read_text())
    bridge = tx.bridge_row(data)
    assert not any(net.startswith(("pa", "na")) for net in bridge.track_of)
    assert sorted(net for *_, net in bridge.links) == sorted([f"pa{k}" for k in range(1, 9)] +
                                                             [f"na{k}" for k in range(1, 9)])
    for side, first, second, net in bridge.links:
        assert first.slot_of[net] == second.slot_of[net] == tx.LINK_SLOT
        assert first.height == second.height
        assert not any(terminal.net == net for island in (first, second) for terminal in island.terminals)

    # the bars are drawn in Metal2 and Metal3 over both islands of each stack
    layout = db.Layout()
    layout.dbu = 0.001
    bridge.route(frame_for([bridge]))
    cell = bridge.draw(layout)
    metal3 = db.Region(cell.begin_shapes_rec(layout.layer(*mos.METAL3))).merged()
    for side, first, second, net in bridge.links:
        xs = [bridge.offsets[side][bridge.rows[side].index(island)] + x
              for island in (first, second) for x, region in zip(island.centres, island.regions) if region == net]
        assert not metal3.interacting(db.Region(db.Box(min(xs), -10**7, max(xs), 10**7))).is_empty()


def test_every_driver_has_a_vss_strap_over_its_rail(built):
    _, summary, layout = built
    metal4 = flat(layout, mos.METAL4)
    driver = layout.cell("uwb_tapdrv").cell_index()
    origins = [instance.trans.disp.x for instance in layout.cell("uwb_tx").each_inst()
               if instance.cell_index == driver]
    for x in origins:
        probe = db.Region(db.Box(x - 1, tx.DRIVER_TOP - 20_000, x + 1, tx.DRIVER_TOP - 19_000))
        strap = metal4.interacting(probe)
        assert strap.count() == 1
        assert strap.bbox().width() >= tx.STRAP
