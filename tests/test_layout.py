import json
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from pyrite_sizer.layout import build, mos, vcdl
from pyrite_sizer.layout.readback import DUMMY, ReadbackError, compare, drawn_devices, schematic_devices
from pyrite_sizer.netlist import load_design, render_design

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "uwb_tx.toml"
SCHEMATIC = ROOT / "cells" / "uwb_vcdl.spice"
PORTS = {"CLK", "VCTRL", "VBN", "VBP", "VDDL", "VSS", *(f"S{k}" for k in range(9))}
DECAPS = ("MCN", "MCP", "MCL")
CHAINS = tomllib.loads(DESIGN.read_text())["chain"]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return build(DESIGN, tmp_path_factory.mktemp("gds"))


@pytest.fixture(scope="module")
def drawn(gds):
    return drawn_devices(gds)


@pytest.fixture(scope="module")
def expected():
    return schematic_devices(SCHEMATIC)


def test_build_writes_the_top_cell(gds):
    assert gds.name == "uwb_vcdl.gds"
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == ["uwb_vcdl"]


def test_every_port_is_labelled_in_the_top_cell(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("uwb_vcdl")
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 25:
            labels |= {shape.text.string for shape in top.shapes(index).each(db.Shapes.STexts)}
    assert labels == PORTS


def test_drawn_sizes_equal_the_schematic(expected, drawn):
    assert sum(len(placements) for placements in expected.values()) == 84
    assert compare(expected, drawn) == []


def test_decaps_are_drawn_at_the_design_sizes(expected, drawn):
    sizes = tomllib.loads(DESIGN.read_text())["cell"]["uwb_decap"]
    assert set(sizes) == set(DECAPS)
    for name in DECAPS:
        size = {"w": sizes[name]["w"], "l": sizes[name]["l"], "fingers": sizes[name]["ng"]}
        assert expected[("uwb_vcdl", name)] == [size]
        assert drawn[("uwb_vcdl", name)] == [size]


def test_each_chain_is_drawn_as_its_series_segments(drawn):
    sizes = tomllib.loads(DESIGN.read_text())["cell"]["uwb_ctrl"]
    for name, count in CHAINS.items():
        size = {"w": sizes[name]["w"], "l": sizes[name]["l"], "fingers": 1}
        assert ("uwb_ctrl", name) not in drawn
        assert [drawn[("uwb_ctrl", f"{name}{k}")] for k in range(1, count + 1)] == [[size]] * count
        assert ("uwb_ctrl", f"{name}{count + 1}") not in drawn


def test_the_dummy_load_on_s8_has_the_stage_switch_sizes(drawn):
    sizes = tomllib.loads(DESIGN.read_text())["cell"]["uwb_stage"]
    for load, switch in (("MDP", "MP"), ("MDN", "MN")):
        size = {"w": sizes[switch]["w"], "l": sizes[switch]["l"], "fingers": sizes[switch]["ng"]}
        assert drawn[("uwb_vcdl", load)] == [size]


def test_chain_segments_share_their_inner_diffusion(tmp_path):
    island = mos.chain("p", "MPI", 1.0, 10.0, range(1, 4), "VBP", "VCTRL", "VDD", "VDD")
    assert island.regions == ["VBP", "pi1", "pi2", "VDD"]
    assert [b[0] - a[1] for a, b in zip(island.gates, island.gates[1:])] == [mos.GAT_SPACE] * 2
    assert {(terminal.net, terminal.kind) for terminal in island.terminals} == {("VCTRL", "gate"), ("VBP", "channel")}

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    cell = mos.standalone(layout, island)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    path = tmp_path / "chain.gds"
    layout.write(str(path))
    segment = [{"w": 1.0, "l": 10.0, "fingers": 1}]
    assert drawn_devices(path, top="top") == {("top", f"MPI{k}"): segment for k in (1, 2, 3)}

    # contacts only in the two end regions and the gate bar
    contacts = db.Region(cell.shapes(layout.layer(*mos.CONT)))
    inner = db.Region(db.Box(island.gates[0][1], 0, island.gates[-1][0], island.height))
    assert (contacts & inner).is_empty()
    assert not (contacts & db.Region(db.Box(0, 0, island.gates[0][0], island.height))).is_empty()


def test_a_flipped_chain_part_starts_at_its_source():
    island = mos.chain("p", "MPI", 1.0, 10.0, range(5, 13), "pi4", "VCTRL", "VDD", "VDD", flip=True)
    assert island.regions == ["VDD", *(f"pi{k}" for k in range(11, 4, -1)), "pi4"]
    assert [finger.label for finger in island.fingers] == [f"MPI{k}" for k in range(12, 4, -1)]


def test_mpi_is_split_between_the_control_rows():
    sizes, chains = vcdl.load_sizes(DESIGN)
    rows = vcdl.control_cell(sizes["uwb_ctrl"], chains)
    lower, upper = ([island for island in row.rows["p"] if island.name == "MPI"] for row in rows)
    assert len(lower) == len(upper) == 1
    assert len(lower[0].fingers) + len(upper[0].fingers) == chains["MPI"]

    # the lower part runs from VBP to the split node, the upper one, flipped, from VDD to it
    node = lower[0].regions[-1]
    assert (lower[0].regions[0], upper[0].regions[0], upper[0].regions[-1]) == ("VBP", "VDD", node)
    assert all(node in row.track_of for row in rows)


def test_control_and_decoupling_rows_fit_over_the_line():
    _, summary = vcdl.build_layout(DESIGN)
    line = summary["inbuf_um"] + vcdl.STAGES * summary["stage_um"] + summary["load_um"]
    assert max(summary["ctrl_um"], summary["ctrl_upper_um"], summary["decap_um"]) <= line

    # the guard ring adds under 2 um
    assert summary["width_um"] < line + 2


def test_every_gate_lies_inside_the_guard_ring(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("uwb_vcdl")
    region = lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()  # noqa: E731
    ties = region(mos.ACTIV) & region(mos.PSD) & region(mos.METAL1)
    holes = [db.Polygon(list(polygon.each_point_hole(0))) for polygon in ties.each() if polygon.holes() == 1]
    gates = region(mos.ACTIV) & region(mos.GATPOLY)
    assert len(holes) == 1
    assert gates.count() > 0
    assert (gates - db.Region(holes[0])).is_empty()


def test_dummies_are_drawn_but_not_compared(gds, drawn):
    assert not any(name == DUMMY for _, name in drawn)
    layout = db.Layout()
    layout.read(str(gds))
    texts = db.Texts(layout.top_cell().begin_shapes_rec(layout.find_layer(63, 0)))
    assert sum(1 for text in texts.each() if text.string == DUMMY) == 2


def test_a_wrong_width_is_caught(expected, drawn):
    wrong = {key: [dict(size) for size in sizes] for key, sizes in expected.items()}
    wrong[("uwb_stage", "MNS")][3]["w"] += 0.1
    problems = compare(wrong, drawn)
    assert len(problems) == 1
    assert "uwb_stage/MNS" in problems[0]


def test_a_missing_device_is_caught(expected, drawn):
    fewer = {key: sizes for key, sizes in drawn.items() if key != ("uwb_ctrl", "MPI7")}
    assert compare(expected, fewer) == ["uwb_ctrl/MPI7: 1 in the schematic, 0 drawn"]


def test_a_wrong_decap_length_is_caught(expected, drawn):
    wrong = {key: [dict(size) for size in sizes] for key, sizes in expected.items()}
    wrong[("uwb_vcdl", "MCP")][0]["l"] += 0.5
    problems = compare(wrong, drawn)
    assert len(problems) == 1
    assert "uwb_vcdl/MCP" in problems[0]


def test_a_missing_gds_is_reported(tmp_path):
    with pytest.raises(FileNotFoundError):
        drawn_devices(tmp_path / "uwb_vcdl.gds")


def test_a_gds_without_the_cell_is_reported(tmp_path):
    layout = db.Layout()
    layout.create_cell("other")
    path = tmp_path / "other.gds"
    layout.write(str(path))
    with pytest.raises(ReadbackError):
        drawn_devices(path)


@pytest.mark.parametrize("kind, w, l, ng", [
    ("n", 0.15, 0.13, 1), ("p", 0.4, 0.5, 2), ("n", 0.3, 4.0, 2), ("p", 8.0, 0.5, 4), ("n", 1.0, 0.13, 3),
])
def test_one_device_reads_back_at_its_size(tmp_path, kind, w, l, ng):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    rail = "VDD" if kind == "p" else "VSS"
    island = mos.device(kind, "M1", w, l, ng, "d", "g", rail, rail)
    top.insert(db.CellInstArray(mos.standalone(layout, island).cell_index(), db.Trans()))
    path = tmp_path / "one.gds"
    layout.write(str(path))
    assert compare({("top", "M1"): [{"w": w, "l": l, "fingers": ng}]}, drawn_devices(path, top="top")) == []


def toml_text(data, name=None):
    """A design file again, with each device as an inline table."""
    def value(item):
        if isinstance(item, dict):
            return "{ " + ", ".join(f"{key} = {value(inner)}" for key, inner in item.items()) + " }"
        return json.dumps(item)

    def inline(item):
        return not isinstance(item, dict) or (name is not None and not any(isinstance(x, dict) for x in item.values()))

    lines = [f"[{name}]"] if name and any(inline(item) for item in data.values()) else []
    lines += [f"{key} = {value(item)}" for key, item in data.items() if inline(item)]
    for key, item in data.items():
        if not inline(item):
            lines.append(toml_text(item, f"{name}.{key}" if name else key))
    return "\n".join(lines) + "\n"


def drawn_variant(tmp_path, data):
    """The layout of a changed design, read back, and the sizes of its rendered schematic."""
    design = tmp_path / "designs" / "uwb_tx.toml"
    design.parent.mkdir()
    design.write_text(toml_text(data))
    assert tomllib.loads(design.read_text()) == data

    render_design(load_design(design, root=tmp_path), tmp_path / "cells", ROOT / "templates")
    drawn = drawn_devices(build(design, tmp_path / "gds"))
    return drawn, schematic_devices(tmp_path / "cells" / "uwb_vcdl.spice")


def test_layout_follows_the_design(tmp_path):
    data = tomllib.loads(DESIGN.read_text())
    data["cell"]["uwb_stage"]["MPS"].update(w=6.0, l=0.4, ng=3)
    data["cell"]["uwb_ctrl"]["MREFP"].update(w=6.0, l=3.0, ng=2)
    data["cell"]["uwb_ctrl"]["MCPY"].update(w=3.0, l=3.0)
    data["cell"]["uwb_ctrl"]["MNT"].update(w=2.0)
    data["chain"].update(MPI=6, MNT=1)
    drawn, expected = drawn_variant(tmp_path, data)
    assert compare(expected, drawn) == []
    assert drawn[("uwb_stage", "MPS")][0] == {"w": 6.0, "l": 0.4, "fingers": 3}
    assert drawn[("uwb_ctrl", "MCPY")] == [{"w": 3.0, "l": 3.0, "fingers": 1}]
    assert drawn[("uwb_ctrl", "MNT")] == [{"w": 2.0, "l": 5.0, "fingers": 1}]
    assert ("uwb_ctrl", "MPI6") in drawn and ("uwb_ctrl", "MPI7") not in drawn


# decap resizes: a wider MCL, a short MCN of odd fingers, and long narrow devices on a short row
DECAP_SIZES = [
    {"MCL": (480.0, 2.0, 15)},
    {"MCN": (27.0, 0.5, 9), "MCP": (64.0, 1.0, 16)},
    {"MCN": (6.0, 10.0, 2), "MCP": (4.0, 8.0, 2), "MCL": (12.0, 10.0, 3)},
]


@pytest.mark.parametrize("resize", DECAP_SIZES)
def test_decaps_follow_the_design(tmp_path, resize):
    data = tomllib.loads(DESIGN.read_text())
    for name, (w, l, ng) in resize.items():
        data["cell"]["uwb_decap"][name].update(w=w, l=l, ng=ng)
    drawn, expected = drawn_variant(tmp_path, data)
    assert compare(expected, drawn) == []
    for name, (w, l, ng) in resize.items():
        assert drawn[("uwb_vcdl", name)] == [{"w": w, "l": l, "fingers": ng}]


# stage foldings from even to odd finger counts, with one to three switch fingers
STAGE_FOLDINGS = [
    {"MPS": (16.0, 4), "MP": (1.0, 1), "MN": (1.0, 1), "MNS": (16.0, 4), "MBP": (1.5, 1), "MBN": (1.5, 1)},
    {"MPS": (24.0, 8), "MP": (3.0, 3), "MN": (3.0, 3), "MNS": (24.0, 8), "MBP": (4.0, 2), "MBN": (4.0, 2)},
    {"MPS": (22.0, 7), "MP": (3.0, 1), "MN": (1.0, 2), "MNS": (17.0, 5), "MBP": (4.0, 3), "MBN": (2.0, 2)},
]


@pytest.mark.parametrize("folding", STAGE_FOLDINGS)
def test_stage_takes_any_folding(tmp_path, folding):
    data = tomllib.loads(DESIGN.read_text())
    for name, (w, ng) in folding.items():
        data["cell"]["uwb_stage"][name].update(w=w, ng=ng)
    drawn, expected = drawn_variant(tmp_path, data)
    assert compare(expected, drawn) == []
    assert drawn[("uwb_stage", "MPS")][0]["fingers"] == folding["MPS"][1]


def test_stage_runs_only_the_signal_and_the_bias_on_metal3(gds):
    layout = db.Layout()
    layout.read(str(gds))
    stage = layout.cell("uwb_stage")
    tracks = db.Region(stage.begin_shapes_rec(layout.find_layer(*mos.METAL3))).merged()
    heights = sorted(polygon.bbox().center().y for polygon in tracks.each())
    assert len(heights) == 4
    assert heights[1] == heights[2]


def test_drain_straps_end_above_the_source_straps():
    island = mos.device("p", "M1", 4.0, 0.13, 2, "d", "g", "s", "VDD")
    island.plan({"d": 0, "s": mos.SLOTS - 1})
    island.short_nets, island.low_nets = ("d",), ("s",)
    drains = [index for index, net in enumerate(island.regions) if net == "d"]
    sources = [index for index, net in enumerate(island.regions) if net == "s"]
    gap = min(island.strap_bottom(index) for index in drains) - max(island.strap_top(index) for index in sources)
    assert gap >= mos.M1_SPACE
