"""The vcdl bench: its figures, its failures, and its stage delay against a second simulation."""

from pathlib import Path

import numpy as np
import pytest

from pyrite_sizer import bench, ngspice
from pyrite_sizer.kit import corner_lib
from pyrite_sizer.netlist import load_design

CELLS = Path("cells/uwb_vcdl.spice").resolve()


def found(fall, rise=None, bias=5.0):
    rise = rise or fall
    values = {f"t_stage_fall_{k}": v for k, v in enumerate(fall, 1)}
    values.update({f"t_stage_rise_{k}": v for k, v in enumerate(rise, 1)})
    values["i_bias_ua"] = bias
    return values


FALLING = [200, 180, 160, 140, 130, 120, 110, 100, 95]


# figures

def test_ends_of_the_sweep():
    figures = bench.vcdl_figures(found(FALLING), len(FALLING))
    assert figures["t_stage_low_ps"] == 200
    assert figures["t_stage_high_ps"] == 95
    assert figures["falling_steps"] == 1


@pytest.mark.parametrize("step", [0, 7])
def test_a_rising_step_is_not_falling(step):
    values = list(FALLING)
    values[step], values[step + 1] = values[step + 1], values[step]
    assert bench.vcdl_figures(found(values), len(FALLING))["falling_steps"] == 0


def test_a_flat_step_is_not_falling():
    values = list(FALLING)
    values[4] = values[3]
    assert bench.vcdl_figures(found(values), len(FALLING))["falling_steps"] == 0


def test_rising_edge_kept_apart():
    rise = [v - 30 for v in FALLING]
    figures = bench.vcdl_figures(found(FALLING, rise), len(FALLING))
    assert figures["t_stage_rise_1_ps"] == 170
    assert figures["t_stage_low_ps"] == 200


def test_missing_point_fails():
    values = found(FALLING)
    del values["t_stage_fall_5"]
    with pytest.raises(KeyError):
        bench.vcdl_figures(values, len(FALLING))


def test_sweep_points():
    points = bench.sweep_points(1.1)
    assert len(points) == 9
    assert points[0] == pytest.approx(0.2)
    assert points[-1] == pytest.approx(0.9)


# the clocked line

def fake_transmitter(monkeypatch, fc_of):
    """simulate_pulses answered by an fc law of VCTRL; the calls are kept as (label, points, netlist)."""
    calls = []

    def pulses(env, vdd, points, folder, label, step_limit_ps=bench.SHORT_STEP_LIMIT_PS):
        calls.append((label, list(points), env["SIGNOFF_NETLIST"]))
        return [{"fc_ghz": fc_of(v)} for v in points]

    monkeypatch.setattr(bench, "simulate_pulses", pulses)
    return calls


def test_transmitter_trim_on_a_straight_line(monkeypatch, tmp_path):
    # fc = 2.5 + 2.5 VCTRL GHz puts 3.6 GHz at 0.44 V; the scan spans the control range of the schematic
    calls = fake_transmitter(monkeypatch, lambda v: 2.5 + 2.5 * v)
    vctrl = bench.transmitter_trim({"SIGNOFF_VDD": "1.2"}, 1.2, 3.6, tmp_path)
    assert vctrl == pytest.approx(0.44)
    assert [label for label, _, _ in calls] == ["scan", "check"]
    assert calls[0][1] == pytest.approx([0.2, 0.4, 0.6, 0.8, 1.0])
    assert all(netlist == str(Path(bench.TX_CELLS).resolve()) for _, _, netlist in calls)


def test_transmitter_trim_takes_a_secant_step(monkeypatch, tmp_path):
    # on fc = 10 VCTRL^2 GHz, 3.6 GHz lies at 0.6 V; the chord from 0.4 to 0.6 V lands at 0.58 V, where fc is
    # 3.364 GHz, and the secant through (0.58, 3.364) and (0.6, 3.6) gives 0.6 V
    fake_transmitter(monkeypatch, lambda v: 10 * v * v)
    vctrl = bench.transmitter_trim({"SIGNOFF_VDD": "1.2"}, 1.2, 3.6, tmp_path)
    assert vctrl == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("target", [2.999, 5.501])
def test_transmitter_trim_out_of_reach_fails(monkeypatch, tmp_path, target):
    fake_transmitter(monkeypatch, lambda v: 2.5 + 2.5 * v)
    with pytest.raises(bench.BenchError, match="out of reach"):
        bench.transmitter_trim({"SIGNOFF_VDD": "1.2"}, 1.2, target, tmp_path)


@pytest.mark.parametrize("first, last", [(100.0, 101.0), (101.0, 100.0)])
def test_drift_is_a_magnitude_in_both_directions(first, last):
    figures = bench.clocked_figures([first] + [100.5] * 10 + [last], 0.4)
    assert figures["t_stage_drift_pct"] == pytest.approx(abs(last - first) / first * 100)
    assert figures["t_stage_first_ps"] == first and figures["t_stage_last_ps"] == last
    assert figures["clocked_vctrl_v"] == 0.4 and figures["clocked_edges"] == 12


def test_a_line_that_loses_an_edge_reports_the_count_and_no_drift():
    figures = bench.clocked_figures([100.0] * 11, 0.4)
    assert figures["clocked_edges"] == 11
    assert "t_stage_drift_pct" not in figures


@pytest.mark.parametrize("t_stage", [[100.0, 0.0], [100.0, float("nan")], [-5.0, 100.0]])
def test_garbled_clocked_run_fails(t_stage):
    with pytest.raises(bench.BenchError):
        bench.clocked_figures(t_stage, 0.4)


def write_clocked(path, lost=None):
    """S0 falling every 1 ns from 1 ns, and S8 falling 800 ps later, or never after the edge numbered lost."""
    time = np.arange(0.0, 16e-9, 5e-12)
    phase = np.mod(time, 1e-9)
    s0 = np.where(phase < 0.5e-9, 0.0, 1.2)
    s0[time < 1e-9] = 1.2
    s8 = np.interp(time - 0.8e-9, time, s0, left=1.2)
    if lost is not None:
        s8[time > 1e-9 * lost + 0.8e-9] = 0.0
    path.write_text(" time v(S0) v(S8)\n" + "".join(f" {t:.12e} {a:.6e} {b:.6e}\n" for t, a, b in zip(time, s0, s8)))


def test_clocked_edges_by_hand(tmp_path):
    # S8 falls 800 ps after S0, so t_stage is 100 ps at every edge
    write_clocked(tmp_path / "clocked.txt")
    found = bench.clocked_edges(tmp_path / "clocked.txt", 1.2)
    assert len(found) == 12 and found == pytest.approx([100.0] * 12, abs=1.0)


def test_clocked_edges_after_a_lost_one_are_not_paired(tmp_path):
    write_clocked(tmp_path / "clocked.txt", lost=5)
    assert len(bench.clocked_edges(tmp_path / "clocked.txt", 1.2)) == 5


def test_clocked_file_without_s8_fails(tmp_path):
    path = tmp_path / "clocked.txt"
    path.write_text(" time v(S0)\n 0 1.2\n 1e-9 0\n")
    with pytest.raises(bench.BenchError, match="v\\(S8\\)"):
        bench.clocked_edges(path, 1.2)


def test_clocked_source_has_twelve_falling_edges_and_stays_low():
    values = bench.clocked_source(1.2, 1 / 0.9e9)[4:-1].split()
    levels = [float(v) for v in values[1::2]]
    falls = sum(1 for a, b in zip(levels, levels[1:]) if a > b)
    assert falls == 12 and levels[-1] == 0


def test_clocked_deck_runs_at_0_9_ghz_and_writes_both_ends():
    deck = bench.clocked_deck("h.spice", str(CELLS), 1.2, load_design("designs/uwb_tx.toml"), 0.45)
    assert "VCLK CLK 0 PWL(0.000p 1.2 500.000p 1.2 550.000p 0 1055.556p 0 1105.556p 1.2 1611.111p 1.2" in deck
    assert "wrdata clocked.txt v(S0) v(S8)" in deck
    assert "alter VCTRL dc = 0.450000" in deck


def test_only_an_extracted_line_runs_on_klu(tmp_path):
    design = load_design("designs/uwb_tx.toml")
    extracted = tmp_path / "cells.spice"
    extracted.write_text(".subckt uwb_vcdl CLK VSS\nRw0 CLK CLK__a_1 2.5\n.ends\n")
    for make in (lambda netlist: bench.clocked_deck("h.spice", netlist, 1.2, design, 0.45),
                 lambda netlist: bench.vcdl_deck("h.spice", netlist, 1.2, design)):
        assert bench.EXTRACTED_OPTIONS in make(str(extracted)).splitlines()
        assert "klu" not in make(str(CELLS)).lower()


def test_a_missing_line_netlist_fails():
    with pytest.raises(OSError):
        bench.vcdl_deck("h.spice", "missing/cells.spice", 1.2, load_design("designs/uwb_tx.toml"))


# result lines

def test_results_parse():
    text = "noise\nRESULT a = 1.5\nRESULT b = -2e-3\n"
    assert ngspice.results(text, ["a", "b"]) == {"a": 1.5, "b": -0.002}


def test_results_missing_name_fails():
    with pytest.raises(ngspice.SimulationError, match="missing.*b"):
        ngspice.results("RESULT a = 1\n", ["a", "b"])


@pytest.mark.parametrize("line", ["RESULT a = ", "RESULT a = 1.2.3", "RESULT = 4", "RESULT a 1"])
def test_results_garbled_line_fails(line):
    with pytest.raises(ngspice.SimulationError, match="unparsed"):
        ngspice.results(line + "\n", ["a"])


def test_results_twice_fails():
    with pytest.raises(ngspice.SimulationError, match="twice"):
        ngspice.results("RESULT a = 1\nRESULT a = 2\n", ["a"])


def test_ngspice_error_fails(tmp_path):
    deck = "* broken\n.include nothing_here.spice\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path)


def test_failed_measure_fails(tmp_path):
    deck = (
        "* a measure that never triggers\nV1 a 0 0\nR1 a 0 1k\n.control\nset num_threads=1\n"
        "tran 1n 10n\nmeas tran t WHEN v(a)=0.5 RISE=1\n.endc\n.end\n"
    )
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path)


# command line

def test_unknown_bench(capsys):
    assert bench.main(["nobench"]) == 2


def test_missing_environment(monkeypatch, capsys):
    for key in ("SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert bench.main(["vcdl"]) == 2
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_missing_netlist_exits_non_zero(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {corner_lib()} mos_tt\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert bench.main(["vcdl"]) == 1


# second simulation

def one_stage_deck(vdd, vctrl):
    """Delay of the fourth stage alone on both clock edges, measured tap to tap."""
    return f"""* one stage of the line, both edges
.lib {corner_lib()} mos_tt
.temp 27
.include {CELLS}
VDDL VDDL 0 {vdd}
VTAP vtap 0 {vdd}
VCTRL VCTRL 0 {vctrl}
VCLK CLK 0 PULSE({vdd} 0 0.5n 1n 1n 5n 1u)
XDUT CLK VCTRL S0 S1 S2 S3 S4 S5 S6 S7 S8 VBN VBP VDDL 0 uwb_vcdl
{bench.tap_loads(load_design("designs/uwb_tx.toml")["tap_load"])}
.control
set num_threads=1
tran 1p {bench.STOP_NS}n 0 2p
meas tran f3 WHEN v(S3)={vdd / 2} FALL=1
meas tran f4 WHEN v(S4)={vdd / 2} FALL=1
meas tran r3 WHEN v(S3)={vdd / 2} RISE=1
meas tran r4 WHEN v(S4)={vdd / 2} RISE=1
let fall = (f4 - f3) * 1e12
let rise = (r4 - r3) * 1e12
echo "RESULT fall = $&fall"
echo "RESULT rise = $&rise"
.endc
.end
"""


@pytest.fixture(scope="module")
def one_stage(tmp_path_factory):
    found = {}
    for vctrl in (0.2, 1.0):
        folder = tmp_path_factory.mktemp("stage")
        found[vctrl] = ngspice.results(ngspice.run(one_stage_deck(1.2, vctrl), folder, "stage.sp"), ["fall", "rise"])
    return found


@pytest.mark.parametrize("point, vctrl", [(1, 0.2), (bench.LINE_POINTS, 1.0)])
def test_falling_stage_delay_against_one_stage(tt_sweep, one_stage, point, vctrl):
    assert tt_sweep[f"t_stage_{point}_ps"] == pytest.approx(one_stage[vctrl]["fall"], rel=0.03)


@pytest.mark.parametrize("point, vctrl", [(1, 0.2), (bench.LINE_POINTS, 1.0)])
def test_rising_stage_delay_against_one_stage(tt_sweep, one_stage, point, vctrl):
    assert tt_sweep[f"t_stage_rise_{point}_ps"] == pytest.approx(one_stage[vctrl]["rise"], rel=0.03)


def test_edges_differ_at_the_fast_end(tt_sweep):
    # at VCTRL = 1.0 V the two edges of the schematic line differ by more than twice the 3 % of the
    # comparisons above (9 %), so an edge swapped in the bench's deck shows there; at 0.2 V they differ by 2 %
    last = bench.LINE_POINTS
    assert abs(tt_sweep[f"t_stage_rise_{last}_ps"] / tt_sweep[f"t_stage_{last}_ps"] - 1) > 0.06


def test_bias_current_against_the_branches(tt_sweep, tt_branches):
    # the bench's supply current at VCTRL = 1.0 V is the control cell's four branches and the leakage of the
    # line and its MOS capacitors, which came to 0.36 uA (2.4 %) at tt; a doubled or lost figure falls outside
    branches = sum(tt_branches(1.0).values())
    assert branches <= tt_sweep["i_bias_ua"] <= 1.05 * branches
