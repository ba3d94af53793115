"""The runs/vcdl.md report: its inputs must be whole, and it names the binding corners."""

import pytest

from pyrite_sizer import report

TWO_CORNERS = """
[[corner]]
name = "slow"
vdd = 1.1
[[corner]]
name = "fast"
vdd = 1.3
"""


def figures(low, high, steps=1, drift=0.5):
    last = report.LINE_POINTS
    values = {f"t_stage_{k}_ps": low - (low - high) * (k - 1) / (last - 1) for k in range(1, last + 1)}
    values.update({"t_stage_rise_1_ps": low, f"t_stage_rise_{last}_ps": high, "falling_steps": steps, "i_bias_ua": 9.5,
                   "clocked_vctrl_v": 0.44, "clocked_edges": 12})
    if drift is None:
        values["clocked_edges"] = 9
    else:
        values.update({"t_stage_first_ps": 136.0, "t_stage_last_ps": 136.0 * (1 + drift / 100),
                       "t_stage_drift_pct": drift})
    return values


def write_runs(tmp_path, corner_figures):
    limits = tmp_path / "limits.toml"
    limits.write_text(TWO_CORNERS)
    for name, values in corner_figures.items():
        folder = tmp_path / "runs" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"{k} = {v:.6g}\n" for k, v in values.items()))
    return tmp_path / "runs", limits


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_binding_corners_in_both_orders(tmp_path, order):
    given = {"slow": figures(200, 110), "fast": figures(150, 60)}
    runs, limits = write_runs(tmp_path, {name: given[name] for name in order})
    rows = report.vcdl_rows(runs, limits)
    rows = rows if order[0] == "slow" else rows[::-1]
    assert report.slowest_low(rows)[0] == "fast"
    assert report.slowest_high(rows)[0] == "slow"


@pytest.mark.parametrize("low, word", [(139.0, "met"), (138.9, "missed")])
def test_low_target_just_past(tmp_path, low, word):
    runs, limits = write_runs(tmp_path, {"slow": figures(200, 110), "fast": figures(low, 60)})
    text = report.vcdl_markdown(report.vcdl_rows(runs, limits), "cmd", (139.0, 116.5))
    assert f"target at least 139 ps, {word})" in text


@pytest.mark.parametrize("high, word", [(116.5, "met"), (116.6, "missed")])
def test_high_target_just_past(tmp_path, high, word):
    runs, limits = write_runs(tmp_path, {"slow": figures(200, high), "fast": figures(150, 60)})
    text = report.vcdl_markdown(report.vcdl_rows(runs, limits), "cmd", (139.0, 116.5))
    assert f"target at most 116.5 ps, {word})" in text


def test_a_corner_without_runs_fails(tmp_path):
    runs, limits = write_runs(tmp_path, {"slow": figures(200, 110)})
    with pytest.raises(report.ReportError, match="fast"):
        report.vcdl_rows(runs, limits)


def test_garbled_line_fails(tmp_path):
    runs, limits = write_runs(tmp_path, {"slow": figures(200, 110), "fast": figures(150, 60)})
    with open(runs / "fast" / "command.log", "a") as log:
        log.write("t_stage_low_ps = fast\n")
    with pytest.raises(report.ReportError, match="unparsed"):
        report.vcdl_rows(runs, limits)


def test_missing_figure_fails(tmp_path):
    values = figures(150, 60)
    del values[f"t_stage_{report.LINE_POINTS}_ps"]
    runs, limits = write_runs(tmp_path, {"slow": figures(200, 110), "fast": values})
    with pytest.raises(report.ReportError, match=f"t_stage_{report.LINE_POINTS}_ps"):
        report.vcdl_rows(runs, limits)


def test_targets_read_from_the_configuration():
    assert report.stage_targets() == (139.0, 116.5)


def test_unreadable_configuration_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.stage_targets(tmp_path / "absent.toml")


# transmitter rows

VALUES_HEADER = "row,where,value,unit,netlist\n"
ROWS = {
    "vpp": {"name": "vpp", "figure": "pulse.vpp_mv", "min": 250, "unit": "mV"},
    "psd_gps": {"name": "psd_gps", "figure": "pulse.psd_gps_dbm", "max": -75, "unit": "dBm/MHz"},
}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_both_orders(order):
    found = [("a", 300.0), ("b", 260.0)]
    found = found[::-1] if order else found
    assert report.worst(ROWS["vpp"], found) == ("b", 260.0)
    high = [("a", -80.0), ("b", -76.0)]
    high = high[::-1] if order else high
    assert report.worst(ROWS["psd_gps"], high) == ("b", -76.0)


@pytest.mark.parametrize("netlist", ["layout", "schematic"])
@pytest.mark.parametrize("value, word", [(250.0, "met"), (249.9, "missed")])
def test_vpp_just_past_the_limit(tmp_path, value, word, netlist):
    values = tmp_path / "values.csv"
    values.write_text(VALUES_HEADER + f"vpp,tt_1v20_27,{value},mV,{netlist}\n")
    text = report.rows_markdown(report.read_values(values), ROWS, "cmd", netlist)
    assert f"| {value:g} | tt_1v20_27 | {word} |" in text


@pytest.mark.parametrize("measured, reported", [("layout", "schematic"), ("schematic", "layout")])
def test_values_of_one_netlist_are_not_the_others(tmp_path, measured, reported):
    values = tmp_path / "values.csv"
    values.write_text(VALUES_HEADER + f"vpp,tt_1v20_27,100,mV,{measured}\n")
    text = report.rows_markdown(report.read_values(values), ROWS, "cmd", reported)
    assert "not measured" in text


def test_a_report_of_an_unknown_netlist_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES_HEADER + "vpp,tt_1v20_27,100,mV,layout\n")
    with pytest.raises(report.ReportError, match="unknown"):
        report.rows_markdown(report.read_values(values), ROWS, "cmd", "unknown")


def test_garbled_values_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES_HEADER + "vpp,tt_1v20_27,many,mV,schematic\n")
    with pytest.raises(report.ReportError, match="unparsed"):
        report.read_values(values)


def test_values_without_header_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("vpp,tt_1v20_27,300,mV,schematic\n")
    with pytest.raises(report.ReportError, match="header"):
        report.read_values(values)


def test_missing_values_fail(tmp_path):
    with pytest.raises(report.ReportError, match="no values"):
        report.read_values(tmp_path / "values.csv")


def test_row_with_two_bounds_has_no_worst():
    with pytest.raises(report.ReportError):
        report.worst({"name": "x", "min": 1, "max": 2}, [("a", 1.5)])


def test_quoted_where_is_read(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES_HEADER + 'fc_sigma,"tt_1v20_27, sigma of 30 samples",0.187,GHz,schematic\n')
    assert report.read_values(values)[0][1] == "tt_1v20_27, sigma of 30 samples"


# sweep figures by corner

def write_sweep(tmp_path, logs):
    limits = tmp_path / "limits.toml"
    limits.write_text(TWO_CORNERS)
    for name, text in logs.items():
        folder = tmp_path / "sweep" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path / "sweep", limits


FULL_SWEEP = "fc_low_ghz = 2.1\nfc_high_ghz = 7.0\nmonotonic = 1\nsub_pulses = 7\nfc_model_error_pct = 7.1\n"


def test_sweep_lines_show_a_stopped_corner(tmp_path):
    runs, limits = write_sweep(tmp_path, {"slow": FULL_SWEEP, "fast": "bench sweep: x.txt: data end at 2 ns\n"})
    lines = report.sweep_lines(runs, limits)
    assert "| slow | 2.1 | 7 | 1 | 7 | 7.1 |" in lines
    assert any(line.startswith("| fast | stopped: data end at 2 ns") for line in lines)


def test_pulse_lines_show_each_corner_and_a_stopped_one(tmp_path):
    names = ("vpp_mv", "psd_gps_dbm")
    runs, limits = write_sweep(tmp_path, {"slow": "vpp_mv = 203\npsd_gps_dbm = -88.9\n",
                                          "fast": "bench pulse: fc = 3.6 GHz is out of reach: gives 4.3 GHz\n"})
    lines = report.bench_lines(runs, "pulse", names, limits)
    assert "| slow | 203 | -88.9 |" in lines
    assert any(line.startswith("| fast | stopped: gives 4.3 GHz") for line in lines)

    # a sweep bench's stop line is not the pulse bench's reason
    (tmp_path / "other").mkdir()
    runs, limits = write_sweep(tmp_path / "other", {"slow": "vpp_mv = 203\npsd_gps_dbm = -88.9\n",
                                                    "fast": "bench sweep: x.txt: data end at 2 ns\n"})
    with pytest.raises(report.ReportError, match="neither"):
        report.bench_lines(runs, "pulse", names, limits)


def test_sweep_log_without_figures_or_reason_fails(tmp_path):
    runs, limits = write_sweep(tmp_path, {"slow": FULL_SWEEP, "fast": "something else\n"})
    with pytest.raises(report.ReportError, match="neither"):
        report.sweep_lines(runs, limits)


def test_sweep_corner_without_a_run_fails(tmp_path):
    runs, limits = write_sweep(tmp_path, {"slow": FULL_SWEEP})
    with pytest.raises(report.ReportError, match="fast"):
        report.sweep_lines(runs, limits)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_greatest_drift_in_both_orders(tmp_path, order):
    given = {"slow": figures(200, 110, drift=0.4), "fast": figures(150, 60, drift=0.9)}
    runs, limits = write_runs(tmp_path, {name: given[name] for name in order})
    text = report.vcdl_markdown(report.vcdl_rows(runs, limits), "signoff run x", (139, 116.5))
    assert "The clocked line changes most at fast, by 0.90 %." in text
    assert "| slow | 0.4400 | 136.0 | 136.5 | 0.40 |" in text


def test_a_corner_that_lost_clocked_edges_is_named(tmp_path):
    runs, limits = write_runs(tmp_path, {"slow": figures(200, 110, drift=0.4), "fast": figures(150, 60, drift=None)})
    text = report.vcdl_markdown(report.vcdl_rows(runs, limits), "signoff run x", (139, 116.5))
    assert "| fast | 0.4400 | | | only 9 of 12 edges came through |" in text
    assert "changes most at slow, by 0.40 %. The clocked line lost edges at fast." in text


def test_a_whole_clocked_run_without_its_drift_fails(tmp_path):
    values = figures(200, 110)
    del values["t_stage_drift_pct"]
    runs, limits = write_runs(tmp_path, {"slow": values, "fast": figures(150, 60)})
    with pytest.raises(report.ReportError, match="t_stage_drift_pct"):
        report.vcdl_rows(runs, limits)


# the model's fc against the sweep bench

def sweep_logs(tmp_path, per_corner):
    limits = tmp_path / "limits.toml"
    limits.write_text("".join(f'[[corner]]\nname = "{name}"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n' for name in per_corner))
    for name, pairs in per_corner.items():
        folder = tmp_path / "sweep" / name
        folder.mkdir(parents=True)
        folder.joinpath("command.log").write_text("".join(
            f"fc_{k}_ghz = {simulated}\nfc_model_{k}_ghz = {predicted}\n" for k, (simulated, predicted) in enumerate(pairs, 1)))
    return tmp_path / "sweep", limits


def test_sweep_model_error_by_hand(tmp_path):
    runs, limits = sweep_logs(tmp_path, {"a": [(4.0, 4.36), (5.0, 4.6)]})
    text = "\n".join(report.sweep_model_lines(runs, limits, points=2))
    assert "| a | +9.0 | -8.0 |" in text
    assert "0 of 2 points lie over 10 %" in text


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_sweep_model_worst_in_both_orders(tmp_path, order):
    given = {"a": [(4.0, 4.0), (4.0, 4.404)], "b": [(4.0, 3.5), (4.0, 4.0)]}
    runs, limits = sweep_logs(tmp_path, {name: given[name] for name in order})
    text = "\n".join(report.sweep_model_lines(runs, limits, points=2))
    assert "Largest error: -12.5 % at b p1. 2 of 4 points lie over 10 %." in text


def test_sweep_model_without_a_figure_fails(tmp_path):
    runs, limits = sweep_logs(tmp_path, {"a": [(4.0, 4.4)]})
    with pytest.raises(report.ReportError, match="fc_2_ghz"):
        report.sweep_model_lines(runs, limits, points=2)
