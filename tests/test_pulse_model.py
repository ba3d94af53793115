"""The bridge's pulse and the supply charge of the model, against ngspice runs of the same circuits."""

from pathlib import Path

import numpy as np
import pytest

from pyrite_sizer import bench, model, ngspice, pulse, search, spectrum, tables
from pyrite_sizer.kit import corner_lib
from pyrite_sizer.netlist import load_design

TT = {c.name: c for c in tables.read_corners("signoff/uwb_tx.limits.toml")}["tt_1v20_27"]
VCTRL = 0.368


@pytest.fixture(scope="module")
def tt_tables():
    return model.load_tables("build/tables", TT)


@pytest.fixture(scope="module")
def design():
    return load_design("designs/uwb_tx.toml").data


def metered_stacks(cells):
    """The rendered cells with a 0 V source between VDD and each of the bridge's eight PMOS stacks."""
    text = Path(cells).read_text()
    for k in range(1, 9):
        line = f"XMPA{k} pa{k} T{k - 1} VDD VDD "
        if text.count(line) != 1:
            raise AssertionError(f"no single line {line!r} in {cells}")
        text = text.replace(line, f"VSA{k} VDD sa{k} 0\nXMPA{k} pa{k} T{k - 1} sa{k} VDD ")
    Path(cells).write_text(text)


@pytest.fixture(scope="module")
def transmitter_run(tmp_path_factory, design):
    """The schematic transmitter at tt at one VCTRL: its port, its taps' falling crossings and the charge
    that the bridge's PMOS stacks drew from VDD over the run."""
    folder = tmp_path_factory.mktemp("transmitter")
    cells = search.render_cells(design, folder)
    metered_stacks(cells)
    header = folder / "header.spice"
    header.write_text(f"* tt\n.lib {corner_lib()} mos_tt\n.temp 27\n")
    taps = " ".join(f"v(xdut.s{k})" for k in range(9))
    meters = " ".join(f"i(v.xdut.xb.vsa{k})" for k in range(1, 9))
    block = "\n".join([f"alter VCTRL dc = {VCTRL}", bench.short_tran(),
                       "let port = v(OUTP) - v(OUTN)", f"wrdata run.txt port {taps}",
                       "let stacks = " + " + ".join(f"i(v.xdut.xb.vsa{k})" for k in range(1, 9)),
                       f"meas tran stack_charge INTEG stacks FROM=0 TO={bench.SHORT_STOP_NS}n",
                       'echo "RESULT stack_charge = $&stack_charge"'])
    deck = bench.tx_deck(str(header), str(cells), TT.vdd, "bridge against model",
                         f"v(OUTP) v(OUTN) {taps} {meters}", block)
    output = ngspice.run(deck, folder, "run.sp")
    time, port = spectrum.read_waveform(folder / "run.txt", "port", t_fall=bench.EDGE_MIDDLE)
    crossings = []
    for k in range(9):
        t, v = spectrum.read_waveform(folder / "run.txt", f"v(xdut.s{k})")
        crossings.append(bench.falling_crossings(t, v, TT.vdd / 2)[0])
    charge = ngspice.results(output, ["stack_charge"])["stack_charge"]
    return time, port, (crossings[8] - crossings[0]) / 8 * 1e12, charge


def test_bridge_pulse_against_ngspice(tt_tables, design, transmitter_run):
    # the line's own t_stage from the run, so that only the bridge is compared
    time, port, t_stage, _ = transmitter_run
    simulated = spectrum.summary(time, port, bench.EDGE_MIDDLE)
    found = model.transmitter(tt_tables, design, TT.vdd, [VCTRL], energy=False, t_stage_ps=[t_stage])
    vpp = bench.vpp_mv(time, port, bench.EDGE_MIDDLE)
    print(f"bridge at t_stage {t_stage:.1f} ps: fc {found['fc_ghz'][0]:.3f} against {simulated['fc_ghz']:.3f} GHz, "
          f"vpp {found['vpp_mv'][0]:.0f} against {vpp:.0f} mV, psd_gps {found['psd_gps_dbm'][0]:.1f} against "
          f"{simulated['psd_gps_dbm']:.1f} dBm/MHz, psd_uwb {found['psd_uwb_dbm'][0]:.1f} against "
          f"{simulated['psd_uwb_dbm']:.1f} dBm/MHz, bw3 {found['bw3_mhz'][0]:.0f} against {simulated['bw3_mhz']:.0f} MHz")
    assert found["fc_ghz"][0] == pytest.approx(simulated["fc_ghz"], rel=0.02)
    assert found["sub_pulses"][0] == simulated["sub_pulses"] == 8
    # the model's swing ran 8 % high here (614 against 571 mV); a factor of 2 still fails
    assert found["vpp_mv"][0] == pytest.approx(vpp, rel=0.25)
    assert abs(found["psd_gps_dbm"][0] - simulated["psd_gps_dbm"]) < 4
    assert abs(found["psd_uwb_dbm"][0] - simulated["psd_uwb_dbm"]) < 2
    # 1019 against 1009 MHz
    assert found["bw3_mhz"][0] == pytest.approx(simulated["bw3_mhz"], rel=0.1)


def test_bridge_charge_against_ngspice(tt_tables, design, transmitter_run):
    # what the eight PMOS stacks drew from VDD over the short run, at the run's own t_stage
    _, _, t_stage, simulated = transmitter_run
    found = model.transmitter(tt_tables, design, TT.vdd, [VCTRL], energy=False, t_stage_ps=[t_stage])
    drawn = float(found.pulses.bridge_charge[0])
    print(f"bridge charge: model {drawn * 1e12:.3f} pC, ngspice {simulated * 1e12:.3f} pC")
    # the model's stacks draw some 20 % less than ngspice's; a factor of 2 either way fails
    assert drawn == pytest.approx(simulated, rel=0.3, abs=0)


def test_drivers_charge_is_nine_drivers_and_the_stacks_gates(tt_tables, design):
    # hand count: nine drivers on the heaviest T and C loads, and each gate load below the heaviest
    # charged once from VDD. T(k) drives PMOS A of window k + 1 and NMOS B of window k, C(k) PMOS B
    # of window k and NMOS A of window k + 1 (cells/uwb_tx.spice).
    wp, wn = pulse.stack_widths(design["bridge"])
    length = float(design["bridge"]["l"])
    cg_p = pulse.gate_cap(model.device(tt_tables, {"type": "pmos", "w": 1.0, "l": length, "ng": 1}), TT.vdd)
    cg_n = pulse.gate_cap(model.device(tt_tables, {"type": "nmos", "w": 1.0, "l": length, "ng": 1}), TT.vdd)
    t_loads, c_loads = [], []
    for k in range(9):
        t_loads.append((wp[k] * cg_p if k < 8 else 0.0) + (wn[k - 1] * cg_n if k > 0 else 0.0))
        c_loads.append((wp[k - 1] * cg_p if k > 0 else 0.0) + (wn[k] * cg_n if k < 8 else 0.0))
    one = pulse.driver_timing(tt_tables, design["cell"]["uwb_tapdrv"], TT.vdd, max(t_loads), max(c_loads), 40e-12)
    hand = 9 * one.charge + (sum(t_loads) + sum(c_loads) - 9 * (max(t_loads) + max(c_loads))) * TT.vdd

    found = model.transmitter(tt_tables, design, TT.vdd, [VCTRL], energy=False, t_stage_ps=[126.0])
    assert float(found.pulses.drivers.charge) == pytest.approx(hand, rel=1e-6, abs=0)


@pytest.mark.parametrize("vctrl", [0.2, 1.0])
def test_bias_current_against_the_control_cell(tt_tables, design, tt_branches, vctrl):
    # the control cell's four supply branches from a direct .op
    found = model.transmitter(tt_tables, design, TT.vdd, [vctrl], energy=False)
    assert float(found["i_bias_ua"][0]) == pytest.approx(sum(tt_branches(vctrl).values()), rel=0.02)


def driver_deck(design, load_t, load_c):
    vdd = TT.vdd
    return f"""* one tap driver on the bridge's gate load
.lib {corner_lib()} mos_tt
.temp 27
.include {Path('cells/uwb_tx.spice').resolve()}
VDD VDD 0 {vdd}
VS S 0 PULSE({vdd} 0 1n 40p 40p 2n 4n)
XD S T C VDD 0 uwb_tapdrv
CT T 0 {load_t}
CC C 0 {load_c}
.control
set num_threads=1
tran 1p 5n 0 2p
let supply = -i(VDD)
meas tran charge INTEG supply FROM=0.5n TO=4.5n
echo "RESULT charge = $&charge"
.endc
.end
"""


def test_driver_charge_against_ngspice(tt_tables, design, tmp_path):
    # one whole cycle of the tap, both edges; the model counts each node once and no crossover current
    load = 60e-15
    drivers = pulse.driver_timing(tt_tables, design["cell"]["uwb_tapdrv"], TT.vdd, load, load, 40e-12)
    output = ngspice.run(driver_deck(design, load, load), tmp_path, "driver.sp")
    simulated = ngspice.results(output, ["charge"])["charge"]
    print(f"tap driver charge over a cycle: model {drivers.charge * 1e12:.3f} pC, ngspice {simulated * 1e12:.3f} pC")
    assert drivers.charge == pytest.approx(simulated, rel=0.35, abs=0)


def test_energy_adds_its_parts(tt_tables, design):
    found = model.transmitter(tt_tables, design, TT.vdd, [0.3, 0.5])
    line = found.line
    pulses = found.pulses
    leak = (1900 * 4 + 400 * 2) * model.NMOS_GATE_LEAK
    hand = TT.vdd * (line.switched_charge + line.bias_charge + pulses.drivers.charge + pulses.bridge_charge
                     + leak * 1e-6) * 1e12
    assert found["energy_pj"] == pytest.approx(hand, rel=1e-9)
    assert leak == pytest.approx(model.leakage_current(design, 1.2), rel=1e-9, abs=0)


LEAK_DECK = f"""* gate leakage of an NMOS capacitor
.lib {corner_lib()} mos_tt
.temp 27
VG g 0 1.2
XM 0 g 0 0 sg13_lv_nmos w=100u l=2u ng=10 m=1
.control
set num_threads=1
op
let leak = -i(VG)
echo "RESULT leak = $&leak"
.endc
.end
"""


def test_gate_leakage_coefficient_against_ngspice(tmp_path):
    output = ngspice.run(LEAK_DECK, tmp_path, "leak.sp")
    assert model.NMOS_GATE_LEAK * 200 == pytest.approx(ngspice.results(output, ["leak"])["leak"], rel=0.02, abs=0)


def test_a_bad_t_stage_fails(tt_tables, design):
    for value in (0.0, -10.0, float("nan")):
        with pytest.raises(pulse.PulseError):
            pulse.bridge_pulses(tt_tables, design, TT.vdd, [value])


def test_wider_stacks_swing_more(tt_tables, design):
    wide = dict(design, bridge=dict(design["bridge"], unit_wp=120.0, unit_wn=60.0))
    narrow = dict(design, bridge=dict(design["bridge"], unit_wp=40.0, unit_wn=20.0))
    swing = [model.transmitter(tt_tables, d, TT.vdd, [0.4], energy=False)["vpp_mv"][0] for d in (narrow, wide)]
    assert swing[1] > swing[0] * 1.3


@pytest.mark.slow
def test_energy_of_a_short_period_against_ngspice(tt_tables, design, tmp_path):
    # a 100 ns period instead of 1 us keeps the run short; the bias and leakage scale with it in both
    period = 100e-9
    cells = search.render_cells(design, tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {corner_lib()} mos_tt\n.temp 27\n")
    block = f"alter VCTRL dc = {VCTRL}\n" + bench.energy_control("period.txt", period=period)
    deck = bench.tx_deck(str(header), str(cells), TT.vdd, "energy of a short period", "i(VDD) i(VDDL)", block,
                         clock=bench.clock_source(TT.vdd, period=period))
    ngspice.run(deck, tmp_path, "period.sp")
    time, vdd_current = spectrum.read_waveform(tmp_path / "period.txt", "vdd_current")
    _, vddl_current = spectrum.read_waveform(tmp_path / "period.txt", "vddl_current")
    simulated = (bench.supply_energy(time, vdd_current, TT.vdd, stop=period)
                 + bench.supply_energy(time, vddl_current, TT.vdd, stop=period)) * 1e12
    found = model.transmitter(tt_tables, design, TT.vdd, [VCTRL], period=period)
    print(f"energy over {period * 1e9:g} ns: model {found['energy_pj'][0]:.3f} pJ, ngspice {simulated:.3f} pJ")
    assert found["energy_pj"][0] == pytest.approx(simulated, rel=0.25)
