"""The vcdl bench: its figures, its failures, and its stage delay against a second simulation."""

from pathlib import Path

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
    figures = bench.vcdl_figures(found(FALLING))
    assert figures["t_stage_low_ps"] == 200
    assert figures["t_stage_high_ps"] == 95
    assert figures["falling_steps"] == 1


@pytest.mark.parametrize("step", [0, 7])
def test_a_rising_step_is_not_falling(step):
    values = list(FALLING)
    values[step], values[step + 1] = values[step + 1], values[step]
    assert bench.vcdl_figures(found(values))["falling_steps"] == 0


def test_a_flat_step_is_not_falling():
    values = list(FALLING)
    values[4] = values[3]
    assert bench.vcdl_figures(found(values))["falling_steps"] == 0


def test_rising_edge_kept_apart():
    rise = [v - 30 for v in FALLING]
    figures = bench.vcdl_figures(found(FALLING, rise))
    assert figures["t_stage_rise_1_ps"] == 170
    assert figures["t_stage_low_ps"] == 200


def test_missing_point_fails():
    values = found(FALLING)
    del values["t_stage_fall_5"]
    with pytest.raises(KeyError):
        bench.vcdl_figures(values)


def test_sweep_points():
    points = bench.sweep_points(1.1)
    assert len(points) == 9
    assert points[0] == pytest.approx(0.2)
    assert points[-1] == pytest.approx(0.9)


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
VDD VDD 0 {vdd}
VDDL vddl 0 {vdd}
VCTRL VCTRL 0 {vctrl}
VCLK CLK 0 PULSE({vdd} 0 0.5n 1n 1n 5n 1u)
XDUT CLK VCTRL S0 S1 S2 S3 S4 S5 S6 S7 S8 VDD 0 uwb_vcdl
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


@pytest.mark.parametrize("point, vctrl", [(1, 0.2), (9, 1.0)])
def test_falling_stage_delay_against_one_stage(tt_sweep, one_stage, point, vctrl):
    assert tt_sweep[f"t_stage_{point}_ps"] == pytest.approx(one_stage[vctrl]["fall"], rel=0.03)


@pytest.mark.parametrize("point, vctrl", [(1, 0.2), (9, 1.0)])
def test_rising_stage_delay_against_one_stage(tt_sweep, one_stage, point, vctrl):
    assert tt_sweep[f"t_stage_rise_{point}_ps"] == pytest.approx(one_stage[vctrl]["rise"], rel=0.03)


def test_edges_differ_at_the_slow_end(tt_sweep):
    # at VCTRL = 0.2 V the two edges of the schematic line differ by more than 3 %, so a swapped edge shows
    assert abs(tt_sweep["t_stage_rise_1_ps"] / tt_sweep["t_stage_1_ps"] - 1) > 0.03


def test_bias_current_against_the_branches(tt_sweep, tt_branches):
    # the bench's supply current at VCTRL = 1.0 V is the control cell's four branches; the line leaks pA
    assert tt_sweep["i_bias_ua"] == pytest.approx(sum(tt_branches(1.0).values()), rel=0.02)
