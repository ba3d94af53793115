"""The model's generalization study: candidates, errors, the table and its failures."""

from pathlib import Path

import numpy as np
import pytest

from pyrite_sizer import bench, generalize, model, search, spectrum, tables
from pyrite_sizer.generalize import GeneralizeError, Point

CORNERS = {corner.name: corner for corner in tables.read_corners(bench.LIMITS)}


def point(corner, fc_error_pct, state="both", candidate=1, vctrl=0.6):
    simulated = {"fc": 4.0, "vpp": 400.0, "psd_gps": -80.0, "pulse": 1000.0}
    predicted = dict(simulated, fc=4.0 * (1 + fc_error_pct / 100))
    return Point(candidate, corner, vctrl, state, simulated if state == "both" else {},
                 predicted if state == "both" else {})


# candidates

def test_the_draw_is_fixed_by_its_seed_and_lies_on_the_grid():
    first = generalize.draw(12, 16)
    assert first == generalize.draw(12, 16)
    assert first != generalize.draw(12, 17)
    assert len(first) == 12
    for values in first:
        generalize.check_on_grid(values)


def test_values_at_the_grid_ends_pass():
    generalize.check_on_grid({p.name: p.low for p in search.PARAMETERS})
    generalize.check_on_grid({p.name: p.high for p in search.PARAMETERS})


@pytest.mark.parametrize("change, match", [
    ({"unit_wp": 120.0 + 5.0}, "off the search's grid"),
    ({"unit_wp": 40.0 - 5.0}, "off the search's grid"),
    ({"unit_wp": 42.5}, "off the search's grid"),
    ({"supply_decap_width": 1950}, "off the search's grid"),
    ({"rogue": 1.0}, "parameters that the search lacks"),
])
def test_a_candidate_off_the_grid_fails(change, match):
    values = dict({p.name: p.low for p in search.PARAMETERS}, **change)
    with pytest.raises(GeneralizeError, match=match):
        generalize.check_on_grid(values)


def test_a_candidate_without_a_parameter_fails():
    values = {p.name: p.low for p in search.PARAMETERS}
    del values["weight_3"]
    with pytest.raises(GeneralizeError, match="no weight_3"):
        generalize.check_on_grid(values)


def test_the_top_point_stays_under_vdd_less_the_margin():
    assert generalize.vctrl_points(1.2) == [0.2, 0.6, 1.0]
    assert generalize.vctrl_points(1.1) == [0.2, 0.6, 0.9]
    assert generalize.vctrl_points(1.3) == [0.2, 0.6, 1.0]


# the pulse's length

def test_energy_span_of_a_square_pulse_by_hand():
    # 1 V from 1 to 2 ns: 99 % of its energy lies within 0.99 ns
    time = np.linspace(0, 3e-9, 30001)
    voltage = np.where((time >= 1e-9) & (time <= 2e-9), 1.0, 0.0)
    assert generalize.energy_span_ps(time, voltage) == pytest.approx(990.0, abs=0.5)


def test_energy_span_of_a_decaying_pulse_by_hand():
    # v = exp(-t / tau): the energy falls as exp(-2 t / tau), so its middle 99 % runs from
    # tau / 2 ln(1 / 0.995) to tau / 2 ln(1 / 0.005)
    tau = 100e-12
    time = np.linspace(0, 5e-9, 200001)
    expected = tau / 2 * (np.log(1 / 0.005) - np.log(1 / 0.995)) * 1e12
    assert generalize.energy_span_ps(time, np.exp(-time / tau)) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("time, voltage, match", [
    ([0.0, 1e-9, 1e-9], [0.0, 1.0, 0.0], "rising time"),
    ([0.0], [1.0], "two samples"),
    ([0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0], "no energy"),
])
def test_a_garbled_pulse_has_no_energy_span(time, voltage, match):
    with pytest.raises(GeneralizeError, match=match):
        generalize.energy_span_ps(np.array(time), np.array(voltage))


# errors and the table

def test_errors_are_relative_or_in_db():
    assert generalize.error("fc", 4.0, 4.4) == pytest.approx(10.0)
    assert generalize.error("fc", 4.4, 4.0) == pytest.approx(9.0909, rel=1e-4)
    assert generalize.error("psd_gps", -80.0, -78.5) == pytest.approx(1.5)
    assert generalize.error("psd_gps", -78.5, -80.0) == pytest.approx(1.5)
    with pytest.raises(GeneralizeError, match="is 0"):
        generalize.error("vpp", 0.0, 10.0)


@pytest.mark.parametrize("values", [[1.0, 7.0, 3.0], [7.0, 3.0, 1.0], [3.0, 1.0, 7.0]])
def test_median_and_largest_in_any_order(values):
    assert generalize.median_and_largest(values) == (3.0, 7.0)


def test_median_of_two_unequal_in_both_orders():
    assert generalize.median_and_largest([2.0, 5.0]) == (3.5, 5.0)
    assert generalize.median_and_largest([5.0, 2.0]) == (3.5, 5.0)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_no_median_of_nothing_or_of_nan(values):
    with pytest.raises(GeneralizeError):
        generalize.median_and_largest(values)


def test_summary_counts_points_just_past_the_limit_and_leaves_cut_ones_out():
    points = [point("tt_1v20_27", 9.98), point("tt_1v20_27", 10.02), point("ss_1v10_80", 2.0),
              point("ss_1v10_80", 40.0, state="cut: ngspice"),
              point("ss_1v10_80", 50.0, state="no model value: a stage did not switch")]
    rows = {(row.figure, row.corner): row for row in generalize.summarize(points)}
    tt, ss, whole = rows[("fc", "tt_1v20_27")], rows[("fc", "ss_1v10_80")], rows[("fc", "all")]
    assert (tt.points, tt.over) == (2, 1)
    assert tt.largest == pytest.approx(10.02)
    assert (ss.points, ss.over, ss.largest) == (1, 0, pytest.approx(2.0))
    assert (whole.points, whole.over) == (3, 1)
    assert whole.median == pytest.approx(9.98)
    # the other figures are exact in these points
    assert rows[("vpp", "all")].largest == 0.0
    assert ("fc", "ff_1v30_m40") not in rows


def test_the_table_names_its_command_and_the_cut_points():
    points = [point("tt_1v20_27", 3.0), point("ss_1v10_m40", 0.0, state="cut: ngspice and model", vctrl=0.2),
              point("ss_1v10_m40", 0.0, state="no model value: a stage did not switch", candidate=2, vctrl=0.2)]
    text = generalize.markdown(generalize.summarize(points), points, "python3 -m pyrite_sizer.generalize", 1, 16)
    assert text.startswith(generalize.BEGIN) and text.rstrip().endswith(generalize.END)
    assert "generated by `python3 -m pyrite_sizer.generalize`" in text
    assert "| fc | tt_1v20_27 | 1 | 3.0 % | 3.0 % | 0 |" in text
    assert "1 of 3 points had a pulse that the window cut: candidate 1 at ss_1v10_m40, 0.2 V (ngspice and model)" in text
    assert ("At 1 of 3 points the model gave no value, a miss of every figure: candidate 2 at ss_1v10_m40, 0.2 V "
            "(a stage did not switch)") in text


def test_the_point_states():
    figures = {"fc": 4.0}
    assert generalize.point_state(figures, figures) == "both"
    assert generalize.point_state(None, figures) == "cut: ngspice"
    assert generalize.point_state(figures, None) == "cut: model"
    assert generalize.point_state(None, None) == "cut: ngspice and model"
    assert generalize.point_state(None, model.ModelError("stuck")) == "no model value: stuck"


def test_a_deck_runs_again_only_when_its_deck_or_cells_change(monkeypatch, tmp_path):
    runs = []

    def fake_run(deck, folder, name, tolerate=None):
        runs.append(name)
        for k in (1, 2, 3):
            (Path(folder) / f"point_{k}.txt").write_text("results\n")
        return ""

    monkeypatch.setattr(generalize.ngspice, "run", fake_run)
    monkeypatch.setattr(generalize, "simulated_point", lambda path: {"fc": 4.0, "vpp": 1.0, "psd_gps": -80.0,
                                                                      "pulse": 900.0})
    monkeypatch.setattr(generalize, "predicted_point", lambda *args: {"fc": 4.1, "vpp": 1.0, "psd_gps": -80.0,
                                                                       "pulse": 900.0})
    design = bench.read_design()
    values = generalize.draw(1, 16)[0]
    corner = CORNERS["tt_1v20_27"]
    generalize.run_corner(1, values, corner, {}, tmp_path, design)
    generalize.run_corner(1, values, corner, {}, tmp_path, design)
    assert len(runs) == 1
    generalize.run_corner(1, dict(values, unit_wp=values["unit_wp"] + 5), corner, {}, tmp_path, design)
    assert len(runs) == 2
    found = generalize.run_corner(1, dict(values, unit_wp=values["unit_wp"] + 5), corner, {}, tmp_path, design,
                                  rerun=True)
    assert len(runs) == 3 and [point.state for point in found] == ["both"] * 3


def test_the_section_is_appended_then_replaced(tmp_path):
    report = tmp_path / "model.md"
    report.write_text("# Model\n\ntext\n")
    first = f"{generalize.BEGIN}\nold table\n{generalize.END}\n"
    generalize.write_section(report, first)
    assert report.read_text() == "# Model\n\ntext\n\n" + first
    report.write_text(report.read_text() + "\nafter\n")
    generalize.write_section(report, f"{generalize.BEGIN}\nnew table\n{generalize.END}\n")
    assert report.read_text() == f"# Model\n\ntext\n\n{generalize.BEGIN}\nnew table\n{generalize.END}\n\nafter\n"


@pytest.mark.parametrize("text", [f"a\n{generalize.BEGIN}\nb\n", f"{generalize.BEGIN}\n{generalize.END}\n{generalize.BEGIN}\n"])
def test_broken_markers_fail(tmp_path, text):
    report = tmp_path / "model.md"
    report.write_text(text)
    with pytest.raises(GeneralizeError, match="markers"):
        generalize.write_section(report, f"{generalize.BEGIN}\nx\n{generalize.END}\n")


# failures of the command

def test_a_missing_table_fails_before_any_run(tmp_path, capsys):
    report = tmp_path / "model.md"
    report.write_text("# Model\n")
    code = generalize.main(["--candidates", "1", "--tables", str(tmp_path / "none"), "--out", str(tmp_path / "out"),
                            "--report", str(report)])
    assert code == 1
    assert "no table" in capsys.readouterr().err
    assert report.read_text() == "# Model\n" and not (tmp_path / "out").exists()


def test_a_candidate_off_the_grid_fails_before_any_run(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "load_tables", lambda folder, corner: {})
    ran = []
    monkeypatch.setattr(generalize, "run_corner", lambda *args: ran.append(args) or [])
    values = dict(generalize.draw(1, 16)[0], unit_wn=21.0)
    with pytest.raises(GeneralizeError, match="unit_wn"):
        generalize.run([values], [CORNERS["tt_1v20_27"]], "build/tables", tmp_path, 1, {})
    assert not ran


def test_a_missing_ngspice_result_fails_and_is_no_cut(tmp_path):
    with pytest.raises(spectrum.SpectrumError) as raised:
        generalize.simulated_point(tmp_path / "point_1.txt")
    assert not isinstance(raised.value, spectrum.WindowCutError)


def test_a_cut_pulse_is_counted_apart(tmp_path):
    # a pulse that starts at the window's start puts its energy in the taper
    path = tmp_path / "point_1.txt"
    time = np.arange(0, 5.2e-9, 2e-12)
    start, _ = spectrum.window_bounds(bench.EDGE_MIDDLE)
    port = np.where(time < start + 0.3e-9, 0.3 * np.sin(2 * np.pi * 4e9 * time), 0.0)
    np.savetxt(path, np.column_stack([time, port]), header="time port", comments=" ")
    assert generalize.simulated_point(path) is None


@pytest.mark.slow
def test_one_candidate_at_one_corner(tmp_path):
    corner = CORNERS["tt_1v20_27"]
    values = generalize.draw(1, 16)[0]
    found = generalize.run_corner(1, values, corner, model.load_tables(bench.TABLES, corner), tmp_path,
                                  bench.read_design())
    assert [point.vctrl for point in found] == [0.2, 0.6, 1.0]
    judged = [point for point in found if point.state == "both"]
    assert judged
    for point in judged:
        assert point.predicted["fc"] == pytest.approx(point.simulated["fc"], rel=0.3)
        assert point.predicted["pulse"] == pytest.approx(point.simulated["pulse"], rel=0.5)
    assert (Path(tmp_path) / "candidate_1" / corner.name / "points.sp").is_file()
