"""The stage-delay model: its inputs, its failures, and its figures against ngspice."""

import os
from pathlib import Path

import numpy as np
import pytest

from pyrite_sizer import bench, kit, model, ngspice, spectrum, tables
from pyrite_sizer.kit import corner_lib
from pyrite_sizer.netlist import load_design

CELLS = Path("cells/uwb_vcdl.spice").resolve()
TT = {c.name: c for c in tables.read_corners("signoff/uwb_tx.limits.toml")}["tt_1v20_27"]


@pytest.fixture(scope="module")
def tt_tables(tmp_path_factory):
    """The tt tables of build/tables when they are current, else a fresh sweep of tt alone."""
    try:
        return model.load_tables("build/tables", TT)
    except tables.TableError:
        folder = tmp_path_factory.mktemp("tables")
        tables.build_tables([TT], folder / "tables", folder / "runs", jobs=os.cpu_count() or 2,
                            widths=tables.WIDTHS)
        return model.load_tables(folder / "tables", TT)


@pytest.fixture(scope="module")
def design():
    return load_design("designs/uwb_tx.toml")


# bias

@pytest.mark.parametrize("vctrl", [0.2, 1.0])
def test_bias_charge_against_hand_calculation(tt_tables, design, tt_branches, vctrl):
    # hand calculation: the bias charge over one 1 us period is the sum of the static branch currents times 1 us
    hand_pc = sum(tt_branches(vctrl).values()) * 1e-6 * 1e-6 * 1e12
    found = model.line(tt_tables, design, TT.vdd, np.array([vctrl]))
    assert float(found.bias_charge[0]) * 1e12 == pytest.approx(hand_pc, rel=0.02)


def stages_deck(vdd, vctrl, design):
    """The eight stages on a supply of their own, driven by the input buffer and biased by the control cell."""
    stages = "\n".join(f"XS{k} S{k - 1} S{k} VBN VBP VDD 0 uwb_stage" for k in range(1, 9))
    return f"""* eight stages on their own supply
.lib {corner_lib()} mos_tt
.temp 27
.include {CELLS}
VDD VDD 0 {vdd}
VDDC VDDC 0 {vdd}
VTAP vtap 0 {vdd}
VCTRL VCTRL 0 {vctrl}
VCLK CLK 0 {bench.clock_source(vdd)}
XIB CLK S0 VDDC 0 uwb_inbuf
XCTL VCTRL VBN VBP VDDC 0 uwb_ctrl
{stages}
{bench.tap_loads(design["tap_load"])}
.control
set num_threads=1
set wr_vecnames
set numdgt=12
{bench.energy_control("supply.txt", supplies=("VDD",))}
.endc
.end
"""


@pytest.mark.parametrize("vctrl", [0.2, 1.0])
def test_switched_charge_against_ngspice(tt_tables, design, tmp_path, vctrl):
    # the stages' own supply over one whole 1 us period: both clock edges, and leakage of a few fC
    ngspice.run(stages_deck(TT.vdd, vctrl, design), tmp_path, "stages.sp")
    time, current = spectrum.read_waveform(tmp_path / "supply.txt", "vdd_current")
    simulated_pc = bench.supply_energy(time, current, 1.0) * 1e12
    found = model.line(tt_tables, design, TT.vdd, np.array([vctrl]))
    assert float(found.switched_charge[0]) * 1e12 == pytest.approx(simulated_pc, rel=0.10)
    assert float(found.charge_per_period[0]) == pytest.approx(float(found.switched_charge[0] + found.bias_charge[0]),
                                                             rel=1e-9, abs=0)


def test_bias_rises_with_vctrl(tt_tables, design):
    bias = model.control_cell(tt_tables, design["cell"]["uwb_ctrl"], design.get("chain", {}), TT.vdd, np.linspace(0.2, 1.0, 9))
    assert np.all(np.diff(bias.i_ref) > 0)


# stage delay against ngspice

def test_stage_delay_against_the_schematic(tt_tables, design, tt_sweep):
    found = model.line(tt_tables, design, TT.vdd, np.array([TT.vdd - 0.2]))
    assert float(found.t_stage_ps[0]) == pytest.approx(tt_sweep[f"t_stage_{bench.LINE_POINTS}_ps"], rel=0.05)


def test_rising_stage_delay_against_the_schematic(tt_tables, design, tt_sweep):
    found = model.line(tt_tables, design, TT.vdd, np.array([TT.vdd - 0.2]))
    assert float(found.t_stage_rise_ps[0]) == pytest.approx(tt_sweep[f"t_stage_rise_{bench.LINE_POINTS}_ps"], rel=0.05)


def test_rising_stage_delay_at_the_slow_end(tt_tables, design, tt_sweep):
    found = model.line(tt_tables, design, TT.vdd, np.array([0.2]))
    assert float(found.t_stage_rise_ps[0]) == pytest.approx(tt_sweep["t_stage_rise_1_ps"], rel=0.10)


def test_stage_delay_at_the_slow_end(tt_tables, design, tt_sweep):
    found = model.line(tt_tables, design, TT.vdd, np.array([0.2]))
    assert float(found.t_stage_ps[0]) == pytest.approx(tt_sweep["t_stage_1_ps"], rel=0.10)


def test_delay_alone_stops_early_with_the_same_delay(tt_tables, design):
    bias = model.control_cell(tt_tables, design["cell"]["uwb_ctrl"], design.get("chain", {}), TT.vdd, np.array([0.2, 1.0]))
    edges = [model.stage_edge(tt_tables, design["cell"]["uwb_stage"], design["tap_load"], TT.vdd, bias.vbp, bias.vbn,
                              model.Loads(), True, charge=charge) for charge in (True, False)]
    assert np.array_equal(edges[0].t_stage, edges[1].t_stage)
    assert np.all(np.isfinite(edges[0].charge)) and np.all(np.isnan(edges[1].charge))


def test_unsettled_nodes_fail(tt_tables, design, monkeypatch):
    # at 0.2 V the second output crosses VDD/2 after about 450 ps, and the nodes need far longer to settle
    monkeypatch.setattr(model, "SETTLE_LIMIT_PS", 800.0)
    bias = model.control_cell(tt_tables, design["cell"]["uwb_ctrl"], design.get("chain", {}), TT.vdd, np.array([0.2]))
    with pytest.raises(model.ModelError, match="did not settle"):
        model.stage_edge(tt_tables, design["cell"]["uwb_stage"], design["tap_load"], TT.vdd, bias.vbp, bias.vbn,
                         model.Loads(), True)


def test_starved_line_stops(tt_tables, design):
    # a narrow starver, so the charge np shares with x cannot switch the buffer on its own
    stage = design["cell"]["uwb_stage"]
    with pytest.raises(model.ModelError, match="did not switch"):
        model.stage_edge(tt_tables, stage, design["tap_load"], TT.vdd, np.array([TT.vdd]), np.array([0.0]),
                         model.Loads(), widths={"MPS": np.array([0.15]), "MNS": np.array([0.15])})


def test_bias_lines_speed_the_slow_edge(tt_tables, design):
    # the starvers' pull on VBP raises their current while the edge runs; a 1 F bias line holds still
    cells = design["cell"]
    bias = model.control_cell(tt_tables, cells["uwb_ctrl"], design.get("chain", {}), TT.vdd, np.array([0.2]))
    held = model.bias_capacitance(tt_tables, design, TT.vdd, bias)
    edges = [model.stage_edge(tt_tables, cells["uwb_stage"], design["tap_load"], TT.vdd, bias.vbp, bias.vbn,
                              model.Loads(), True, charge=False, bias_capacitance=c) for c in (None, held, (1.0, 1.0))]
    assert float(edges[1].t_stage[0]) < 0.97 * float(edges[0].t_stage[0])
    assert float(edges[2].t_stage[0]) == pytest.approx(float(edges[0].t_stage[0]), abs=0.01)


def test_bias_capacitance_without_decoupling_fails(tt_tables, design):
    cells = dict(design["cell"])
    cells["uwb_decap"] = {name: size for name, size in cells["uwb_decap"].items() if name != "MCP"}
    bias = model.control_cell(tt_tables, cells["uwb_ctrl"], design.get("chain", {}), TT.vdd, np.array([0.5]))
    with pytest.raises(model.ModelError, match="no MCP"):
        model.bias_capacitance(tt_tables, {"cell": cells}, TT.vdd, bias)


@pytest.mark.parametrize("past, sign", [(0.01, -1), (-0.01, 1)])
def test_buffer_pulls_back_a_drain_just_past_its_rail(tt_tables, design, past, sign):
    # the output kicked 10 mV over VDD through the buffer's gate-drain capacitance comes back through MBP
    buffer = model.device(tt_tables, design["cell"]["uwb_stage"]["MBP"])
    current = buffer.rail_operating(np.array(0.3), np.array(TT.vdd + past), TT.vdd)[0]
    assert np.sign(float(current)) == sign and abs(float(current)) > 1e-6


@pytest.mark.parametrize("past", [-0.05, 0.05])
def test_node_junctions_just_past_the_rails(tt_tables, design, past):
    junctions = model.NodeJunctions(tt_tables, design["cell"]["uwb_stage"], TT.vdd)
    rail = 0.0 if past < 0 else TT.vdd
    assert float(junctions("x", np.array(rail + past))) == pytest.approx(float(junctions("x", np.array(rail))),
                                                                  rel=1e-9, abs=0)


def device_deck(kind, size, vgs, vds):
    """One device at a fixed bias with its drain and source on the body's rail side, for its capacitances."""
    sign = -1 if kind == "pmos" else 1
    name = f"@n.xm0.n{kit.DEVICES[kind]}"
    probes = ("cgg", "cgsol", "cgdol", "cgd")
    lets = "\n".join(f'let {p} = {name}[{p}]\necho "RESULT {p} = $&{p}"' for p in probes)
    return f"""* one device
.lib {corner_lib()} mos_tt
.temp 27
VG g 0 {sign * vgs}
VD d 0 {sign * vds}
XM0 d g 0 0 {kit.DEVICES[kind]} w={size['w']}u l={size['l']}u ng={size['ng']} m=1
.control
set num_threads=1
op
{lets}
.endc
.end
"""


@pytest.mark.parametrize("name", ["MN", "MBN", "MP", "MPS"])
def test_gate_capacitances_against_the_kit(tt_tables, design, tmp_path, name):
    # one finger (MN) and two, three and twelve fingers; the tables hold one finger, whose gate fringe
    # the kit divides among a device's fingers
    size = design["cell"]["uwb_stage"][name]
    vgs, vds = 0.7, 0.6
    found = ngspice.results(ngspice.run(device_deck(size["type"], size, vgs, vds), tmp_path, "device.sp"),
                            ["cgg", "cgsol", "cgdol", "cgd"])
    nmos = size["type"] == "nmos"
    gate, drain = (vgs, vds) if nmos else (TT.vdd - vgs, TT.vdd - vds)
    _, cgg, cgd, _ = model.device(tt_tables, size).rail_operating(np.array(gate), np.array(drain), 0.0 if nmos else TT.vdd)
    assert float(cgg) == pytest.approx(found["cgg"] + found["cgsol"] + found["cgdol"], rel=0.02, abs=0)
    assert float(cgd) == pytest.approx(found["cgd"] + found["cgdol"], rel=0.02, abs=0)


def test_fringe_of_the_kit():
    assert kit.fringe("nmos") > 0 and kit.fringe("pmos") > 0


def test_garbled_fringe_fails(tmp_path):
    card = tmp_path / "parm.lib"
    card.write_text(".model sg13g2_lv_nmos_psp psp103va type = +1\n+ cfrw = 'two / ng'\n")
    with pytest.raises(kit.KitError, match="cfrw"):
        kit.fringe("nmos", card)


def test_unknown_device_kind_fails():
    with pytest.raises(kit.KitError, match="unknown device kind"):
        kit.fringe("bjt")


def test_length_outside_the_tables(tt_tables):
    with pytest.raises(model.ModelError, match="outside"):
        model.device(tt_tables, {"type": "nmos", "w": 1.0, "l": 12.0, "ng": 1})


# wiring

def test_net_capacitance(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text("* x\nCw0 a__1 b 1e-15\nCw1 a__2 0 2f\nX0 a b c d sg13_lv_nmos w=1u l=0.13u\n")
    totals = model.net_capacitance(netlist)
    assert totals["a"] == pytest.approx(3e-15, rel=1e-9, abs=0)
    assert totals["b"] == pytest.approx(1e-15, rel=1e-9, abs=0)


def test_garbled_capacitor_fails(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text("Cw0 a b one\n")
    with pytest.raises(model.ModelError, match="unparsed"):
        model.net_capacitance(netlist)


def test_netlist_without_capacitors_fails(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(model.ModelError, match="no capacitors"):
        model.net_capacitance(netlist)


def test_net_couplings(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text("* x\nCw0 a__1 b 1e-15\nCw1 a__2 0 2f\nCw2 b a 1f\nCw3 a__1 a__2 5f\n")
    pairs = model.net_couplings(netlist)
    assert pairs == {("a", "b"): pytest.approx(2e-15, rel=1e-9, abs=0), ("0", "a"): pytest.approx(2e-15, rel=1e-9, abs=0)}


def test_stage_loads_take_the_couplings_out_of_the_totals():
    totals = {"xs2_x": 3e-15, "xs2_np": 2e-15, "xs2_nn": 1e-15, "S2": 4e-15}
    couplings = {("S1", "xs2_x"): 0.5e-15, ("S2", "xs2_x"): 0.25e-15, ("S1", "xs2_np"): 0.1e-15,
                 ("S1", "xs2_nn"): 0.2e-15}
    loads = model.stage_loads(totals, stages=[2], couplings=couplings)
    assert (loads.x_in, loads.x_out, loads.np_in, loads.nn_in) == pytest.approx((0.5e-15, 0.25e-15, 0.1e-15, 0.2e-15),
                                                                                     rel=1e-9, abs=0)
    assert (loads.x, loads.np, loads.nn, loads.tap) == pytest.approx((2.25e-15, 1.9e-15, 0.8e-15, 2.95e-15),
                                                                              rel=1e-9, abs=0)
    assert loads.fingers_apart


def test_extracted_fingers_keep_their_fringe(tt_tables, design):
    size = design["cell"]["uwb_stage"]["MPS"]
    assert float(model.device(tt_tables, size).fringe) > 0
    assert float(model.device(tt_tables, size, fingers_apart=True).fringe) == 0


def test_missing_stage_net_fails():
    with pytest.raises(model.ModelError, match="xs2_x"):
        model.stage_loads({"xs3_x": 1e-15})


# comparison

def comparison(corner, errors):
    measured = np.full(len(errors), 100.0)
    return model.Comparison(corner, np.linspace(0.2, 1.0, len(errors)), measured * (1 + np.array(errors) / 100),
                            measured, 1.0, 1.0)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_error_in_both_orders(order):
    results = [comparison("a", [1.0, -3.0, 2.0]), comparison("b", [0.5, 4.0, -1.0])]
    corner, vctrl, error = model.largest_error(results[::-1] if order else results)
    assert corner == "b" and error == pytest.approx(4.0) and vctrl == pytest.approx(0.6)


def test_negative_error_counts_by_magnitude():
    corner, _, error = model.largest_error([comparison("a", [3.0]), comparison("b", [-5.0])])
    assert (corner, round(error, 6)) == ("b", -5.0)


def test_nothing_compared_fails():
    with pytest.raises(model.ModelError):
        model.largest_error([])


def test_missing_bench_run_fails(tt_tables, design, tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.compare_with_bench({TT.name: tt_tables}, design, [TT], tmp_path)


def test_garbled_bench_log_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("t_stage_1_ps = 12\nt_stage_2_ps = twelve\n")
    with pytest.raises(model.ModelError, match="unparsed"):
        model.bench_figures(log)


# junctions

def test_kit_junctions_by_hand():
    # one finger: area w Z1 and perimeter 2 (w + Z1); two fingers share the drain: area w Z2 / 2, perimeter (w/2 + Z2) 2
    single = model.kit_junctions(1.0, 1)
    assert single["drain"] == pytest.approx((0.34, 2.68))
    double = model.kit_junctions(4.0, 2)
    assert double["drain"] == pytest.approx((0.76, 4.76))
    assert double["source"] == pytest.approx((2 * 0.34 * 2, 2 * (2 * 2 + 2 * 0.34)))


def test_net_junctions(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text(
        "X0 a__1 g b VSS sg13_lv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=1u l=0.13u\n"
        "X1 a g VDD VDD sg13_lv_pmos ad=0.25p pd=2u as=0.1p ps=1.5u w=1u l=0.13u\n")
    found = model.net_junctions(netlist)
    assert found[("a", "nmos")] == pytest.approx((0.5, 3.0))
    assert found[("a", "pmos")] == pytest.approx((0.25, 2.0))
    assert found[("b", "nmos")] == pytest.approx((0.2, 1.0))


def test_device_without_junctions_fails(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text("X0 a g b VSS sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(model.ModelError, match="without"):
        model.net_junctions(netlist)


# chains of the control cell

@pytest.mark.parametrize("count, length, width", [(1, 5.0, 1.0), (2, 10.0, 1.0), (3, 10.0, 10.0 / 15.0)])
def test_chain_as_one_device(count, length, width):
    # up to the tables' 10 um the chain is one device of the summed length; past it the width shrinks as 1/L
    size, scaled = model.chained({"type": "nmos", "w": 1.0, "l": 5.0, "ng": 1}, count)
    assert size["l"] == pytest.approx(length)
    assert scaled == pytest.approx(width)
    assert size["w"] == 1.0


def test_chain_just_past_the_longest_table(tt_tables):
    # 10.01 um of chain conducts a hair less than the 10 um device, not twice or half as much
    base, _ = model.chained({"type": "nmos", "w": 1.0, "l": 5.0, "ng": 1}, 2)
    past, width = model.chained({"type": "nmos", "w": 1.0, "l": 5.005, "ng": 1}, 2)
    at = model.device(tt_tables, base, 1.0).current(0.8, 0.6, 0.0, 0.0)
    beyond = model.device(tt_tables, past, width).current(0.8, 0.6, 0.0, 0.0)
    assert float(beyond) == pytest.approx(float(at) * 10.0 / 10.01, rel=1e-6, abs=0)


def test_control_cell_without_a_device_fails(tt_tables, design):
    cell = dict(design["cell"]["uwb_ctrl"])
    del cell["MLS"]
    with pytest.raises(model.ModelError, match="no MLS"):
        model.control_cell(tt_tables, cell, design.get("chain", {}), TT.vdd, np.array([0.5]))


def test_control_cell_with_an_empty_chain_fails(tt_tables, design):
    with pytest.raises(model.ModelError, match="a chain of 0 segments"):
        model.control_cell(tt_tables, design["cell"]["uwb_ctrl"], {"MNT": 0}, TT.vdd, np.array([0.5]))


# the line as extracted

@pytest.fixture(scope="module")
def extracted_line(tmp_path_factory):
    """The line that signoff extracts from build/gds (drawn by `make layout` before the tests), and the bench
    vcdl's one-shot runs on it at tt."""
    import subprocess

    result = subprocess.run(["signoff", "extract", "signoff/uwb_tx.toml", "uwb_vcdl"], capture_output=True, text=True)
    netlist = Path("build/extracted/uwb_vcdl.spice").resolve()
    assert result.returncode == 0 and netlist.is_file(), result.stdout + result.stderr
    folder = tmp_path_factory.mktemp("extracted")
    header = folder / "header.spice"
    header.write_text(f"* tt\n.lib {corner_lib()} mos_tt\n.temp 27\n")
    found = bench.line_sweep({"SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                              "SIGNOFF_NETLIST": str(netlist)})
    return netlist, found


def test_extracted_line_against_the_bench(design, extracted_line):
    # the extracted tables and the extraction's wiring; the schematic tables and no wiring read about
    # 25 % off at 0.2 V, so a mix-up of the two fails
    netlist, found = extracted_line
    loads = model.stage_loads(model.net_capacitance(netlist), junctions=model.net_junctions(netlist),
                              couplings=model.net_couplings(netlist))
    points = bench.sweep_points(TT.vdd, bench.LINE_POINTS)
    built = model.line(model.load_tables("build/tables", TT, extracted=True), design, TT.vdd, points, loads)
    drawn = model.line(model.load_tables("build/tables", TT), design, TT.vdd, points)
    simulated = [found["t_stage_low_ps"], found["t_stage_high_ps"]]
    print(f"extracted line at tt: ngspice {simulated[0]:.1f} and {simulated[1]:.1f} ps, model as built "
          f"{built.t_stage_ps[0]:.1f} and {built.t_stage_ps[-1]:.1f} ps, on the schematic tables "
          f"{drawn.t_stage_ps[0]:.1f} and {drawn.t_stage_ps[-1]:.1f} ps")
    assert float(built.t_stage_ps[0]) == pytest.approx(simulated[0], rel=0.05)
    assert float(built.t_stage_ps[-1]) == pytest.approx(simulated[1], rel=0.08)
    assert abs(float(drawn.t_stage_ps[0]) / simulated[0] - 1) > 0.15
