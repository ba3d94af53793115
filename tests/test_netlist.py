import tomllib
from pathlib import Path

import pytest

from pyrite_sizer import cli
from pyrite_sizer.kit import DEVICES
from pyrite_sizer.netlist import DesignError, SpiceError, load_design, parse_spice, read_spice, render_design

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "uwb_tx.toml"
TEMPLATES = ROOT / "templates"

STAGE = """kit = "ihp-sg13g2"

[cell.uwb_stage]
MP = {{ type = "pmos", w = 1.0, l = 0.13, ng = 1 }}
MN = {{ {device} }}
"""


def render(out_dir):
    design = load_design(DESIGN, root=ROOT)
    return render_design(design, out_dir, TEMPLATES)


def write_stage(tmp_path, device, head=None):
    text = STAGE.format(device=device)
    if head is not None:
        text = text.replace('kit = "ihp-sg13g2"', head)
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


# rendered sizes

def test_rendered_netlist_holds_design_sizes(tmp_path):
    written = render(tmp_path)
    assert [path.name for path in written] == ["uwb_tx.spice", "uwb_vcdl.spice"]

    design = tomllib.loads(DESIGN.read_text())
    sizes = design["cell"]
    subcircuits = read_spice(written[0])
    # the decoupling devices sit in the line's own subcircuit, beside its dummy load
    owners = {"uwb_decap": "uwb_vcdl"}
    for cell_name, listed in sizes.items():
        # a device of [chain] is rendered as its segments, each of the listed size
        devices = {}
        for name, size in listed.items():
            count = design["chain"].get(name, 1) if cell_name == "uwb_ctrl" else 1
            devices.update({name: size} if count == 1 else {f"{name}{k}": size for k in range(1, count + 1)})

        # the bridge's window stacks are sized from [bridge]; its own devices are the ones listed
        subcircuit = subcircuits[owners.get(cell_name, cell_name)]
        drawn = {device.name.removeprefix("X"): device for device in subcircuit.devices
                 if device.name.removeprefix("X") in devices or cell_name not in ("uwb_bridge", "uwb_decap")}
        assert len(drawn) == len(devices), cell_name
        assert set(drawn) == set(devices), cell_name
        for name, size in devices.items():
            device = drawn[name]
            assert device.model == DEVICES[size["type"]], name
            assert device.w == pytest.approx(size["w"]), name
            assert device.l == pytest.approx(size["l"]), name
            assert device.ng == size["ng"], name
            assert device.m == 1, name


def test_chains_run_from_drain_to_source(tmp_path):
    chains = tomllib.loads(DESIGN.read_text())["chain"]
    control = {device.name: device for device in read_spice(render(tmp_path)[0])["uwb_ctrl"].devices}
    ends = {"MLB": ("ls", "VDD"), "MNB": ("VBP", "VSS"), "MNT": ("VBP", "VSS"), "MPI": ("VBP", "VDD")}
    for name, count in chains.items():
        inner = [f"{name[1:].lower()}{k}" for k in range(1, count)]
        nodes = [ends[name][0], *inner, ends[name][1]]
        for k in range(1, count + 1):
            drain, _, source, _ = control[f"X{name}{k}"].nets
            assert (drain, source) == (nodes[k - 1], nodes[k]), f"{name}{k}"


def test_dummy_load_on_s8_is_a_stage_input(tmp_path):
    stage = tomllib.loads(DESIGN.read_text())["cell"]["uwb_stage"]
    line = {device.name: device for device in read_spice(render(tmp_path)[1])["uwb_vcdl"].devices}
    for load, switch, rail in (("XMDP", "MP", "VDDL"), ("XMDN", "MN", "VSS")):
        assert line[load].nets == ["x9", "S8", rail, rail]
        size = stage[switch]
        assert (line[load].w, line[load].l, line[load].ng) == (size["w"], size["l"], size["ng"])


def test_bridge_stacks_follow_the_weights(tmp_path):
    design = tomllib.loads(DESIGN.read_text())["bridge"]
    weights = design["weights"] + design["weights"][::-1]
    bridge = {device.name: device for device in read_spice(render(tmp_path)[0])["uwb_bridge"].devices}
    for k, weight in enumerate(weights, 1):
        for name, unit in ((f"XMPA{k}", design["unit_wp"]), (f"XMPB{k}", design["unit_wp"]),
                           (f"XMNA{k}", design["unit_wn"]), (f"XMNB{k}", design["unit_wn"])):
            assert bridge[name].w == pytest.approx(round(unit * weight, 2)), name
            assert bridge[name].l == pytest.approx(design["l"]), name


def test_delay_line_has_eight_stages(tmp_path):
    line = read_spice(render(tmp_path)[1])["uwb_vcdl"]
    stages = [instance for instance in line.instances if instance.subcircuit == "uwb_stage"]
    assert len(stages) == 8
    assert [stage.nets[:2] for stage in stages] == [[f"S{k - 1}", f"S{k}"] for k in range(1, 9)]


def test_rendering_is_repeatable(tmp_path):
    first = render(tmp_path / "first")[0].read_bytes()
    second = render(tmp_path / "second")[0].read_bytes()
    assert first == second


def test_committed_netlist_is_current(tmp_path):
    fresh = render(tmp_path)[0]
    committed = ROOT / "cells" / fresh.name
    assert committed.read_bytes() == fresh.read_bytes(), "cells/ is stale, run pyrite netlist"


def test_netlist_names_its_generator(tmp_path):
    first_line = render(tmp_path)[0].read_text().splitlines()[0]
    assert first_line.startswith("* Generated by pyrite netlist from designs/uwb_tx.toml")


# design checks

def test_missing_design_fails(tmp_path):
    with pytest.raises(DesignError, match="absent.toml: design file not found"):
        load_design(tmp_path / "absent.toml")


def test_garbled_design_fails():
    with pytest.raises(DesignError, match=r"garbled_design.toml: not valid TOML \(.*line 5"):
        load_design(CASES / "garbled_design.toml")


@pytest.mark.parametrize("device, message", [
    ('type = "nmos", l = 0.13, ng = 1', r"device uwb_stage.MN lacks w"),
    ('type = "nmos", w = -0.5, l = 0.13, ng = 1', r"uwb_stage.MN has a non-positive size w = -0.5"),
    ('type = "nmos", w = 0.5, l = 0.0, ng = 1', r"uwb_stage.MN has a non-positive size l = 0.0"),
    ('type = "nmos", w = 0.5, l = 0.13, ng = 0', r"uwb_stage.MN has a non-positive size ng = 0"),
    ('type = "nmos", w = 0.298, l = 0.13, ng = 2', r"finger width w/ng of 0.149 um, under the 0.15 um minimum"),
    ('type = "nmos", w = 0.1499, l = 0.13, ng = 1', r"finger width w/ng of 0.1499 um, under the 0.15 um minimum"),
    ('type = "nmos", w = 0.5, l = 0.129, ng = 1', r"length of 0.129 um, under the 0.13 um minimum"),
    ('type = "nfet", w = 0.5, l = 0.13, ng = 1', r"type 'nfet', not nmos or pmos"),
    ('type = "nmos", w = "wide", l = 0.13, ng = 1', r"w = 'wide', not a number"),
    ('type = "nmos", w = 0.5, l = 0.13, ng = 1.5', r"ng = 1.5, not a whole number"),
    ('type = "nmos", w = 0.5, l = 0.13, ng = 1, nf = 2', r"unknown keys nf"),
])
def test_bad_device_fails(tmp_path, device, message):
    path = write_stage(tmp_path, device)
    with pytest.raises(DesignError, match=message) as caught:
        load_design(path)
    assert str(path) in str(caught.value)


def test_sizes_on_the_limits_pass(tmp_path):
    path = write_stage(tmp_path, 'type = "nmos", w = 0.3, l = 0.13, ng = 2')
    device = load_design(path).cells["uwb_stage"]["MN"]
    assert (device["w"], device["l"], device["ng"]) == (0.3, 0.13, 2)


@pytest.mark.parametrize("chain, message", [
    ("[chain]\nMN = 0\n", r"\[chain\] MN = 0, not a count"),
    ("[chain]\nMN = 2.0\n", r"\[chain\] MN = 2.0, not a count"),
    ("[chain]\nMX = 2\n", r"\[chain\] names MX, which no cell holds"),
    ("chain = 3\n", r"\[chain\] must be a table"),
])
def test_bad_chain_fails(tmp_path, chain, message):
    path = write_stage(tmp_path, 'type = "nmos", w = 0.5, l = 0.13, ng = 1')
    path.write_text(chain + path.read_text() if not chain.startswith("[") else path.read_text() + "\n" + chain)
    with pytest.raises(DesignError, match=message):
        load_design(path)


def test_chain_of_one_segment_passes(tmp_path):
    path = write_stage(tmp_path, 'type = "nmos", w = 0.5, l = 0.13, ng = 1')
    path.write_text(path.read_text() + "\n[chain]\nMN = 1\n")
    assert load_design(path)["chain"] == {"MN": 1}


def test_design_without_kit_fails(tmp_path):
    path = write_stage(tmp_path, 'type = "nmos", w = 0.5, l = 0.13, ng = 1', head="")
    with pytest.raises(DesignError, match="no kit given"):
        load_design(path)


def test_design_of_another_kit_fails(tmp_path):
    path = write_stage(tmp_path, 'type = "nmos", w = 0.5, l = 0.13, ng = 1', head='kit = "nokit"')
    with pytest.raises(DesignError, match="unknown kit 'nokit'"):
        load_design(path)


def test_design_without_template_fails(tmp_path):
    path = write_stage(tmp_path, 'type = "nmos", w = 0.5, l = 0.13, ng = 1')
    with pytest.raises(DesignError, match="no template in .* reads its cells"):
        render_design(load_design(path), tmp_path / "cells", TEMPLATES)


def test_template_of_other_cells_is_left_to_its_design(tmp_path):
    templates = tmp_path / "templates"
    templates.mkdir()
    (templates / "uwb_vcdl.spice.j2").write_bytes((TEMPLATES / "uwb_vcdl.spice.j2").read_bytes())
    (templates / "dll_pfd.spice.j2").write_text(".subckt dll_pfd A\n{{ cell.dll_pfd.MN.w }}\n.ends\n")
    written = render_design(load_design(DESIGN, root=ROOT), tmp_path / "cells", templates)
    assert [path.name for path in written] == ["uwb_vcdl.spice"]


# netlist reader

def test_reader_fails_on_unparsed_line():
    with pytest.raises(SpiceError, match=r"bad_netlist.spice:4: cannot parse 'R1 x OUT 1k'"):
        read_spice(CASES / "bad_netlist.spice")


def test_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="netlist not found"):
        read_spice(tmp_path / "absent.spice")


@pytest.mark.parametrize("body, message", [
    ("XM1 d g s b sg13_lv_nmos w=0.5q l=0.13u ng=1 m=1", r"unparsed value 'w=0.5q'"),
    ("XM1 d g s b sg13_lv_nmos w=0.5u ng=1 m=1", r"XM1 lacks l"),
    ("XM1 d g s sg13_lv_nmos w=0.5u l=0.13u", r"XM1 has 3 nets"),
    ("XM1 d g s b sg13_lv_nmos w=0.5u l=0.13u ng=0", r"unparsed value 'ng=0'"),
    ("XM1 d g s b sg13_lv_nmos w=0.5u l=0.13u nf=2", r"unknown parameter 'nf=2'"),
    ("XM1 d g s b nokit_nmos w=0.5u l=0.13u", r"nokit_nmos is no kit device"),
    ("XS1 a b missing_cell", r"undefined subcircuit missing_cell"),
])
def test_reader_fails_on_garbled_device(body, message):
    with pytest.raises(SpiceError, match=message):
        parse_spice(f".subckt top a b\n{body}\n.ends\n", "case.spice")


def test_reader_fails_on_open_subcircuit():
    with pytest.raises(SpiceError, match="top has no .ends"):
        parse_spice(".subckt top a\nXM1 a a a a sg13_lv_nmos w=1u l=1u\n", "case.spice")


def test_reader_converts_units_to_um():
    device = parse_spice(".subckt top a\nXM1 a a a a sg13_lv_pmos w=150n l=1.3e-07 ng=2 m=3\n.ends\n")["top"].devices[0]
    assert (device.w, device.l, device.ng, device.m) == (pytest.approx(0.15), pytest.approx(0.13), 2, 3)


# command line

def test_cli_error_is_one_line(tmp_path, capsys):
    code = cli.main(["netlist", "--design", str(tmp_path / "absent.toml"), "--out", str(tmp_path)])
    err = capsys.readouterr().err
    assert code == 2
    assert err.count("\n") == 1
    assert "design file not found" in err


def test_cli_renders_netlist(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(["netlist", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "uwb_vcdl.spice").read_bytes() == (ROOT / "cells" / "uwb_vcdl.spice").read_bytes()
