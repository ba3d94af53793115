"""The sizing search: its constraints, its worst-corner pick, its storage, its design file and a short study."""

import math
from pathlib import Path

import numpy as np
import pytest

from pyrite_sizer import netlist, search, tables

LIMITS = "signoff/uwb_tx.limits.toml"
CORNERS = [c.name for c in tables.read_corners(LIMITS)]


@pytest.fixture(scope="module")
def base():
    return netlist.load_design("designs/uwb_tx.toml").data


def figures(**changes):
    """Figures of one corner that meet every margin by a wide step, with some changed."""
    found = {"fc_low_ghz": 3.0, "fc_high_ghz": 5.0, "fc_step_ghz": 0.3, "trim_shortfall_ghz": 0.0,
             "psd_gps_dbm": -85.0, "psd_uwb_dbm": -60.0, "bw3_mhz": 900.0, "vpp_mv": 400.0,
             "sub_pulses": 8.0, "bias_ua": 4.0, "energy_pj": 20.0}
    found.update(changes)
    return found


def corners(**at):
    """Every corner with passing figures, and the named ones with theirs."""
    return {name: at.get(name, figures()) for name in CORNERS}


def stub(data):
    """An evaluation with no model: energy from two widths, and one constraint on a third."""
    energy = data["bridge"]["unit_wp"] / 10 + data["cell"]["uwb_stage"]["MPS"]["w"] / 10
    found = {name: -1.0 for name in search.CONSTRAINTS}
    found["vpp"] = data["bridge"]["unit_wn"] / 10 - 5.0
    return {"corners": {}, "constraints": found, "energy_pj": energy, "area_um2": 1.0, "objective": energy}


def options(tmp_path, **changes):
    values = dict(runs=str(tmp_path / "runs"), trials=8, rounds=1, confirm=0, study="test", seed=3)
    values.update(changes)
    return search.Options(**values)


# margins

NEAR = 1e-3
EDGES = [
    ("fc_low", "fc_low_ghz", 3.5, +1),
    ("fc_high", "fc_high_ghz", 4.3, -1),
    ("fc_step", "fc_step_ghz", 0.05, -1),
    ("trims", "trim_shortfall_ghz", 0.0, +1),
    ("psd_gps", "psd_gps_dbm", -80.0, +1),
    ("sub_pulses", "sub_pulses", 8.0, -1),
    ("vpp", "vpp_mv", 300.0, -1),
]


@pytest.mark.parametrize("name,figure,limit,worse", EDGES)
@pytest.mark.parametrize("corner", ["tt_1v20_27", "ff_1v30_m40"])
def test_a_margin_just_past_fails_and_just_inside_passes(name, figure, limit, worse, corner):
    past = search.constraints(corners(**{corner: figures(**{figure: limit + worse * NEAR})}))
    assert past[name] > 0
    if name == "trims":
        inside = search.constraints(corners(**{corner: figures(**{figure: 0.0})}))
        assert inside[name] <= 0
        return
    inside = search.constraints(corners(**{corner: figures(**{figure: limit - worse * NEAR})}))
    assert inside[name] <= 0
    assert all(value <= 0 for value in inside.values())


def test_vpp_counts_at_its_worst_corner_in_both_orders():
    for low, high in (("ss_1v10_80", "ss_1v10_m40"), ("ss_1v10_m40", "ss_1v10_80")):
        found = corners(**{low: figures(vpp_mv=300 - NEAR), high: figures(vpp_mv=300 + 50)})
        assert search.constraints(found)["vpp"] == pytest.approx(NEAR / 100)
    assert search.constraints(corners(tt_1v20_27=figures(vpp_mv=100.0)))["vpp"] > 0


def test_bias_counts_at_tt():
    assert search.constraints(corners(tt_1v20_27=figures(bias_ua=6 + NEAR)))["bias"] > 0
    assert search.constraints(corners(tt_1v20_27=figures(bias_ua=6 - NEAR)))["bias"] <= 0
    assert search.constraints(corners(ss_1v10_m40=figures(bias_ua=9.0)))["bias"] <= 0


def test_constraints_without_the_energy_corner_fail():
    found = corners()
    del found["tt_1v20_27"]
    with pytest.raises(search.SearchError, match="tt_1v20_27"):
        search.constraints(found)


def test_a_garbled_figure_fails():
    with pytest.raises(search.SearchError, match="not a finite"):
        search.constraints(corners(ff_1v30_80=figures(fc_low_ghz=math.nan)))


# worst corner

@pytest.mark.parametrize("pick,expected", [(max, ("b", 4.0)), (min, ("a", 3.0))])
def test_worst_corner_in_both_orders(pick, expected):
    assert search.worst_corner({"a": 3.0, "b": 4.0}, pick) == expected
    assert search.worst_corner({"b": 4.0, "a": 3.0}, pick) == expected


def test_worst_corner_of_nothing_or_a_wrong_pick_fails():
    with pytest.raises(search.SearchError):
        search.worst_corner({}, max)
    with pytest.raises(search.SearchError):
        search.worst_corner({"a": 1.0}, sorted)


# rows of a confirmed candidate

def confirmed(pulse=None, sweep=None, corner="tt_1v20_27"):
    good_pulse = {"psd_uwb_dbm": -60.0, "psd_gps_dbm": -80.0, "bw3_mhz": 900.0, "vpp_mv": 300.0,
                  "energy_pj": 25.0, "sub_pulses": 8.0}
    good_sweep = {"fc_low_ghz": 3.3, "fc_high_ghz": 4.8, "monotonic": 1.0, "sub_pulses": 8.0, "fc_model_error_pct": 5.0}
    found = {name: {"pulse": dict(good_pulse), "sweep": dict(good_sweep)} for name in ("tt_1v20_27", "ss_1v10_80")}
    found[corner]["pulse"].update(pulse or {})
    found[corner]["sweep"].update(sweep or {})
    return found


@pytest.mark.parametrize("row,bench,figure,past,inside", [
    ("vpp", "pulse", "vpp_mv", 249.9, 250.1),
    ("psd_gps", "pulse", "psd_gps_dbm", -74.9, -75.1),
    ("energy", "pulse", "energy_pj", 30.1, 29.9),
    ("fc_low", "sweep", "fc_low_ghz", 3.61, 3.59),
    ("fc_high", "sweep", "fc_high_ghz", 4.19, 4.21),
    ("fc_prediction", "sweep", "fc_model_error_pct", 10.01, 9.99),
])
def test_row_misses_just_past_and_just_inside(row, bench, figure, past, inside):
    assert row in search.row_misses(confirmed(**{bench: {figure: past}}))
    assert row not in search.row_misses(confirmed(**{bench: {figure: inside}}))


@pytest.mark.parametrize("bench, figure, row", [("pulse", "vpp_mv", "vpp"), ("sweep", "fc_high_ghz", "fc_high"),
                                                 ("pulse", "energy_pj", "energy")])
def test_a_row_without_its_figure_misses(bench, figure, row):
    found = confirmed()
    del found["tt_1v20_27"][bench][figure]
    where, value = search.row_misses(found)[row]
    assert where == "tt_1v20_27" and math.isnan(value)


def test_a_bench_that_never_ran_misses_its_rows():
    found = confirmed()
    del found["ss_1v10_80"]["pulse"]
    misses = search.row_misses(found)
    assert {"vpp", "psd_gps", "psd_uwb", "bw3", "sub_pulses_pulse"} <= set(misses)
    assert "energy" not in misses and "fc_low" not in misses


def test_a_study_corner_that_never_came_back_misses():
    found = confirmed()
    del found["ss_1v10_80"]
    misses = search.row_misses(found, ["tt_1v20_27", "ss_1v10_80"])
    assert misses["corner_missing"][0] == "ss_1v10_80"
    assert "corner_missing" not in search.row_misses(confirmed(), ["tt_1v20_27", "ss_1v10_80"])


def test_an_empty_confirmation_misses():
    assert "nothing_confirmed" in search.row_misses({})
    assert search.row_misses({}, ["tt_1v20_27"])["corner_missing"][0] == "tt_1v20_27"


def test_a_good_confirmation_misses_nothing():
    assert search.row_misses(confirmed(), ["tt_1v20_27", "ss_1v10_80"]) == {}


def test_the_rows_follow_the_limits_file(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "gain"\nfigure = "pulse.gain_db"\nmin = 20\n\n'
                      '[[spec]]\nname = "wide"\nfigure = "sweep.span_ghz"\nmin = 1\nstretch = true\n\n'
                      '[[spec]]\nname = "spread"\nfigure = "spectrum.fc_ghz"\nmax = 1\nsamples = 30\n\n'
                      '[[spec]]\nname = "power"\nfigure = "pulse.power_mw"\nmax = 5\ncorners = ["tt_1v20_27"]\n')
    rows = search.specification_rows(str(limits))
    assert rows["gain"] == ("pulse", "gain_db", min, 20.0, None)
    assert rows["power"] == ("pulse", "power_mw", max, 5.0, ("tt_1v20_27",))
    assert "wide" not in rows and "spread" not in rows
    assert {"sub_pulses_sweep", "sub_pulses_pulse"} <= set(rows)
    found = confirmed(pulse={"gain_db": 19.9, "power_mw": 9.0}, corner="ss_1v10_80")
    found["tt_1v20_27"]["pulse"].update(gain_db=30.0, power_mw=4.0)
    misses = search.row_misses(found, limits=str(limits))
    assert misses["gain"] == ("ss_1v10_80", 19.9) and "power" not in misses


@pytest.mark.parametrize("text, match", [
    ('[[spec]]\nname = "both"\nfigure = "pulse.x"\nmin = 1\nmax = 2\n', "exactly one"),
    ('[[spec]]\nname = "other"\nfigure = "vcdl.x"\nmin = 1\n', "no binding row"),
    ("[[spec]\n", "limits.toml"),
])
def test_a_garbled_limits_file_gives_no_rows(tmp_path, text, match):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(search.SearchError, match=match):
        search.specification_rows(str(limits))


def test_a_missing_limits_file_gives_no_rows(tmp_path):
    with pytest.raises(search.SearchError, match="nothing.toml"):
        search.specification_rows(str(tmp_path / "nothing.toml"))


def test_energy_is_judged_at_tt_only():
    assert "energy" not in search.row_misses(confirmed(pulse={"energy_pj": 40.0}, corner="ss_1v10_80"))


def test_correction_is_the_ratio_of_simulated_to_predicted():
    record = {"confirmed": {"tt_1v20_27": {"sweep": {"fc_1_ghz": 3.0, "fc_model_1_ghz": 4.0,
                                                     "fc_2_ghz": 5.0, "fc_model_2_ghz": 5.0},
                                           "pulse": {"vpp_mv": 300.0, "psd_gps_dbm": -78.0}}},
              "predicted": {"tt_1v20_27": {"trim_vpp_model_mv": [600.0, 400.0, 500.0],
                                           "trim_psd_gps_model_dbm": [-85.0, -82.0, -90.0]}}}
    tt = [c for c in tables.read_corners(LIMITS) if c.name == "tt_1v20_27"]
    found = search.corrections([record], tt)
    assert found.of("fc", "tt_1v20_27") == pytest.approx((0.75 + 1.0) / 2)
    assert found.of("vpp", "tt_1v20_27") == pytest.approx(0.75)
    assert found.of("psd_gps", "tt_1v20_27") == pytest.approx(4.0)
    assert found.of("fc", "ff_1v30_80") == 1.0
    assert found.of("psd_gps", "ff_1v30_80") == 0.0


# parameters and the design file

def test_the_design_lies_on_the_search_grid(base):
    again = search.apply(base, search.values_of(base))
    for cell in ("uwb_stage", "uwb_ctrl", "uwb_decap", "uwb_tapdrv", "uwb_tx"):
        for name, size in base["cell"][cell].items():
            assert again["cell"][cell][name] == pytest.approx(size), f"{cell}.{name}"
    assert again["chain"] == base["chain"]
    assert again["bridge"]["weights"] == pytest.approx(base["bridge"]["weights"])


def test_weights_are_normalised_to_the_widest(base):
    values = dict(search.values_of(base), weight_1=0.2, weight_2=0.4, weight_3=0.5, weight_4=0.4)
    assert search.apply(base, values)["bridge"]["weights"] == [0.4, 0.8, 1.0, 0.8]


def test_written_design_reads_back(base, tmp_path):
    path = search.write_design(base, tmp_path / "design.toml", "pyrite size --trials 8", "test", 3)
    text = path.read_text()
    assert text.splitlines()[0].startswith("# Generated by `pyrite size --trials 8` (study test, seed 3)")
    again = netlist.load_design(path).data
    assert again["cell"] == base["cell"]
    assert again["bridge"] == base["bridge"]
    assert again["chain"] == base["chain"]


# storage, kit and seed

def test_a_missing_storage_folder_fails(tmp_path):
    with pytest.raises(search.SearchError, match="does not exist"):
        search.Search(options(tmp_path, storage=f"sqlite:///{tmp_path}/nowhere/study.db"), evaluator=stub)


def test_a_garbled_storage_fails(tmp_path):
    garbled = tmp_path / "study.db"
    garbled.write_text("this is not a study\n")
    with pytest.raises(search.SearchError, match="not an SQLite database"):
        search.Search(options(tmp_path, storage=f"sqlite:///{garbled}"), evaluator=stub)


def test_an_unknown_storage_url_fails(tmp_path):
    with pytest.raises(search.SearchError, match="cannot be opened"):
        search.Search(options(tmp_path, storage="nosuchdb://host/study"), evaluator=stub)


def test_a_misspelt_corner_fails(tmp_path):
    with pytest.raises(search.SearchError, match="ff_1v3_m40"):
        search.Search(options(tmp_path, corners=("tt_1v20_27", "ff_1v3_m40")), evaluator=stub)


def test_the_kit_nokit_fails(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(Path("designs/uwb_tx.toml").read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(netlist.DesignError, match="nokit"):
        search.Search(options(tmp_path, design=str(design)), evaluator=stub)


def best_of(tmp_path, seed, study):
    found = search.Search(options(tmp_path, seed=seed, study=study), evaluator=stub)
    found.study.enqueue_trial(search.values_of(found.base))
    for _ in range(8):
        found.study.optimize(found.objective, n_trials=1)
    return found.feasible()[0].params


def test_the_same_seed_gives_the_same_best(tmp_path):
    assert best_of(tmp_path, 3, "first") == best_of(tmp_path, 3, "second")


def test_feasible_takes_a_trial_just_inside_and_not_one_just_past(tmp_path, base):
    found = search.Search(options(tmp_path), evaluator=stub)
    inside = dict(search.values_of(base), unit_wn=47.5)
    past = dict(search.values_of(base), unit_wn=52.5)
    for values in (inside, past):
        found.study.enqueue_trial(values)
        found.study.optimize(found.objective, n_trials=1)
    assert [t.params["unit_wn"] for t in found.feasible()] == [47.5]
    assert found.candidates(2, set())[1].params["unit_wn"] == 52.5


def test_no_feasible_candidate_names_the_binding_constraint(tmp_path):
    def never(data):
        result = stub(data)
        result["constraints"]["psd_gps"] = 2.5
        return result

    found = search.Search(options(tmp_path, trials=3), evaluator=never)
    with pytest.raises(search.SearchError, match="psd_gps by 2.5"):
        found.run()


# a short study on the model alone

def test_a_short_model_study(tmp_path):
    found = search.Search(options(tmp_path, trials=2, corners=("tt_1v20_27", "ss_1v10_80")))
    for _ in range(2):
        found.study.optimize(found.objective, n_trials=1)
    trials = found.study.trials
    assert len(trials) == 2
    for trial in trials:
        if "failure" in trial.user_attrs:
            continue
        assert set(trial.user_attrs["constraints"]) == set(search.CONSTRAINTS)
        assert trial.user_attrs["energy_pj"] > 5


# a whole study with stand-ins for the model and ngspice, and its report

def stand_in_confirmation(energy):
    def confirm(data, folder):
        found = {}
        for name in CORNERS:
            pulse = {"psd_uwb_dbm": -60.0, "psd_gps_dbm": -80.0, "bw3_mhz": 900.0, "vpp_mv": 300.0,
                     "energy_pj": energy(data), "sub_pulses": 8.0, "trim2_vctrl_v": 0.4}
            sweep = {"fc_low_ghz": 3.3, "fc_high_ghz": 4.8, "monotonic": 1.0, "sub_pulses": 8.0,
                     "fc_1_ghz": 3.3, "fc_model_1_ghz": 3.0, "fc_model_error_pct": 9.09}
            found[name] = {"pulse": pulse, "sweep": sweep}
        return found
    return confirm


def test_a_study_confirms_each_round_and_picks_the_least_energy(tmp_path, base):
    found = search.Search(options(tmp_path, trials=6, rounds=2, confirm=1), evaluator=stub,
                          confirmer=stand_in_confirmation(lambda data: 30.0 - data["bridge"]["unit_wp"] / 10))
    best = found.run()
    assert len(found.records) == 2
    assert [r["round"] for r in found.records] == [1, 2]
    energies = [r["confirmed"]["tt_1v20_27"]["pulse"]["energy_pj"] for r in found.records]
    assert best["confirmed"]["tt_1v20_27"]["pulse"]["energy_pj"] == min(energies)
    # the second round ran with the first round's factor on fc
    assert found.records[1]["correction"]["fc"]["tt_1v20_27"] == pytest.approx(1.1)


def test_a_study_whose_confirmations_miss_a_row_fails(tmp_path):
    found = search.Search(options(tmp_path, trials=2, rounds=1, confirm=1), evaluator=stub,
                          confirmer=stand_in_confirmation(lambda data: 31.0))
    with pytest.raises(search.SearchError, match="missed: energy"):
        found.run()


def test_report_of_a_study_and_its_ngspice_twin(tmp_path):
    import optuna

    found = search.Search(options(tmp_path, trials=4, rounds=2, confirm=1), evaluator=stub,
                          confirmer=stand_in_confirmation(lambda data: 20.0))
    found.run()
    twin = optuna.create_study(study_name="twin", storage=f"sqlite:///{tmp_path}/twin.db")
    for k, (meets, energy) in enumerate([(False, 19.0), (True, 25.0), (True, 22.0)]):
        trial = twin.ask()
        trial.set_user_attr("constraints", {"vpp": -1.0 if meets else 1.0})
        trial.set_user_attr("figures", {"energy_pj": energy})
        trial.set_user_attr("cpu_s", 60.0)
        trial.set_user_attr("ngspice_runs", 5)
        twin.tell(trial, energy)
    commands = {"report": "report", "study": "study", "baseline": "baseline"}
    text = search.markdown(found.storage_url, "test", f"sqlite:///{tmp_path}/twin.db", "twin", commands)
    assert "| ngspice runs (decks) to the first candidate meeting every row at tt | " in text
    assert "| 10 (trial 1) |" in text
    assert "| CPU time to it (min) |" in text and "| 2.0 |" in text
    assert "| 22.00 |" in text


def test_report_of_a_missing_study_fails(tmp_path):
    found = search.Search(options(tmp_path, trials=1, rounds=1, confirm=0), evaluator=stub)
    with pytest.raises(search.SearchError, match="not in"):
        search.markdown(found.storage_url, "nosuch", found.storage_url, "test", {})


def stopped_at(corner, reason):
    """A stand-in confirmation whose benches stop at one corner."""
    def confirm(data, folder):
        found = stand_in_confirmation(lambda data: 20.0)(data, folder)
        found[corner] = {"failure": reason}
        return found
    return confirm


def test_a_corner_whose_bench_stopped_is_a_miss_and_keeps_the_others(tmp_path):
    confirm = stopped_at("ss_1v10_m40", "the window would cut the pulse")
    found = search.Search(options(tmp_path, trials=2, rounds=1, confirm=1), evaluator=stub, confirmer=confirm)
    with pytest.raises(search.SearchError, match="bench_stopped"):
        found.run()
    record = found.records[0]
    assert record["misses"]["bench_stopped"][0] == "ss_1v10_m40"
    assert "ss_1v10_m40: the window would cut the pulse" in record["failure"]
    assert found.correction.of("fc", "tt_1v20_27") == pytest.approx(1.1)


def test_the_comparison_counts_the_pulse_benchs_rows_only():
    misses = {"tuning_monotonic": ["tt_1v20_27", 0.0], "vpp": ["tt_1v20_27", 240.0], "bench_stopped": ["tt_1v20_27", 0.0]}
    assert set(search.pulse_misses(misses)) == {"vpp", "bench_stopped"}
    assert search.pulse_misses({"fc_low": ["tt_1v20_27", 3.7]}) == {}


def test_report_shortens_run_paths_in_a_stopped_bench(tmp_path):
    confirm = stopped_at("ss_1v10_80", "/somewhere/deep/build/search/trial_0/scan_1.txt: the window would cut the pulse")
    found = search.Search(options(tmp_path, trials=2, rounds=1, confirm=1), evaluator=stub, confirmer=confirm)
    with pytest.raises(search.SearchError):
        found.run()
    commands = {"report": "report", "study": "study", "baseline": "baseline"}
    text = search.markdown(found.storage_url, "test", found.storage_url, "test", commands)
    assert "ss_1v10_80: build/search/trial_0/scan_1.txt: the window would cut the pulse" in text
    assert "/somewhere" not in text


# the model's figures at a corner, on a stand-in for the model

def standin_model(rising):
    """Each figure linear in VCTRL, rising or falling with it, so that the trims differ in both orders."""
    def transmitter(corner_tables, design, vdd, vctrl, energy=False, **_):
        v = np.asarray(vctrl, dtype=float)
        sign = 1.0 if rising else -1.0
        found = {"fc_ghz": 3.0 + 2.0 * v, "psd_gps_dbm": -90.0 + sign * 10 * v, "psd_uwb_dbm": -60.0 + sign * 10 * v,
                 "bw3_mhz": 900.0 + sign * 100 * v, "vpp_mv": 400.0 + sign * 100 * v,
                 "sub_pulses": np.full(v.shape, 8.0), "i_bias_ua": 1.0 + 10 * v, "t_stage_ps": 100.0 - 50 * v}
        if energy:
            found["energy_pj"] = 20.0 + sign * 10 * v
        return found
    return transmitter


TT_CORNER = {c.name: c for c in tables.read_corners(LIMITS)}["tt_1v20_27"]


@pytest.mark.parametrize("rising", [True, False])
def test_corner_figures_take_the_worst_trim_in_both_orders(monkeypatch, rising):
    monkeypatch.setattr(search.model, "transmitter", standin_model(rising))
    found = search.corner_figures({}, {}, TT_CORNER, energy=True)
    # fc = 3 + 2 VCTRL: the trims at 3.6, 3.9 and 4.2 GHz lie at 0.3, 0.45 and 0.6 V
    assert found["trim_vctrl"] == pytest.approx([0.3, 0.45, 0.6])
    assert found["fc_low_ghz"] == pytest.approx(3.4) and found["fc_high_ghz"] == pytest.approx(5.0)
    high, low = (0.6, 0.3) if rising else (0.3, 0.6)
    sign = 1.0 if rising else -1.0
    assert found["psd_gps_dbm"] == pytest.approx(-90.0 + sign * 10 * high)
    assert found["psd_uwb_dbm"] == pytest.approx(-60.0 + sign * 10 * high)
    assert found["energy_pj"] == pytest.approx(20.0 + sign * 10 * high)
    assert found["bw3_mhz"] == pytest.approx(900.0 + sign * 100 * low)
    assert found["vpp_mv"] == pytest.approx(400.0 + sign * 100 * low)
    # the bias at the 4.2 GHz trim
    assert found["bias_ua"] == pytest.approx(7.0)


def test_corner_figures_apply_each_correction(monkeypatch):
    monkeypatch.setattr(search.model, "transmitter", standin_model(True))
    plain = search.corner_figures({}, {}, TT_CORNER)
    correction = search.Correction(fc={"tt_1v20_27": 1.05}, vpp={"tt_1v20_27": 0.5}, psd_gps={"tt_1v20_27": 2.0})
    found = search.corner_figures({}, {}, TT_CORNER, correction)
    assert found["fc_low_ghz"] == pytest.approx(plain["fc_low_ghz"] * 1.05)
    assert found["fc_high_ghz"] == pytest.approx(plain["fc_high_ghz"] * 1.05)
    # the trims move with the corrected fc: 3.6 GHz now lies where the model gives 3.6 / 1.05
    assert found["trim_vctrl"][0] == pytest.approx((3.6 / 1.05 - 3.0) / 2.0)
    assert found["vpp_mv"] == pytest.approx(0.5 * (400.0 + 100 * found["trim_vctrl"][0]))
    assert found["psd_gps_dbm"] == pytest.approx(-90.0 + 10 * found["trim_vctrl"][-1] + 2.0)
    # a correction at another corner changes nothing here
    other = search.corner_figures({}, {}, TT_CORNER, search.Correction(fc={"ss_1v10_80": 2.0}))
    assert other["fc_low_ghz"] == pytest.approx(plain["fc_low_ghz"])


def test_evaluate_takes_the_energy_at_tt_and_adds_the_area(monkeypatch):
    monkeypatch.setattr(search.model, "transmitter", standin_model(True))
    corners = [c for c in tables.read_corners(LIMITS) if c.name in ("tt_1v20_27", "ss_1v10_80")]
    design = netlist.load_design("designs/uwb_tx.toml").data
    found = search.evaluate(design, {c.name: {} for c in corners}, corners)
    tt = found["corners"]["tt_1v20_27"]
    assert found["energy_pj"] == pytest.approx(tt["energy_pj"]) == pytest.approx(26.0)
    assert "energy_pj" not in found["corners"]["ss_1v10_80"]
    assert found["objective"] == pytest.approx(26.0 + search.device_area(design) * 1e-6)


@pytest.mark.parametrize("figure, limit, worse", [
    ("psd_uwb_dbm", -41.3, +1), ("psd_gps_dbm", -75.0, +1), ("bw3_mhz", 450.0, -1), ("vpp_mv", 250.0, -1),
    ("energy_pj", 30.0, +1), ("sub_pulses", 8.0, -1),
])
def test_each_pulse_constraint_just_past_and_just_inside(figure, limit, worse):
    good = {"psd_uwb_dbm": -60.0, "psd_gps_dbm": -80.0, "bw3_mhz": 900.0, "vpp_mv": 300.0, "energy_pj": 25.0,
            "sub_pulses": 8.0}
    past = search.pulse_constraints(dict(good, **{figure: limit + worse * NEAR}))
    inside = search.pulse_constraints(dict(good, **{figure: limit - worse * NEAR}))
    row = {"psd_uwb_dbm": "psd_uwb", "psd_gps_dbm": "psd_gps", "bw3_mhz": "bw3", "vpp_mv": "vpp",
           "energy_pj": "energy", "sub_pulses": "sub_pulses_pulse"}[figure]
    assert past[row] > 0 and inside[row] <= 0
    assert all(value <= 0 for value in inside.values())


def stored_trial(study, number_value, constraints, failure=False):
    import optuna

    attrs = {"constraints": constraints}
    if failure:
        attrs["failure"] = "the line stops"
    study.add_trial(optuna.trial.create_trial(value=number_value, user_attrs=attrs))


def test_feasible_and_candidates_in_order(tmp_path):
    found = search.Search(options(tmp_path, trials=1), evaluator=stub)
    study = found.study
    stored_trial(study, 30.0, {"vpp": -1.0})   # 0: feasible, high energy
    stored_trial(study, 20.0, {"vpp": -1.0})   # 1: feasible, least energy
    stored_trial(study, 10.0, {"vpp": 2.0})    # 2: violates by 2
    stored_trial(study, 15.0, {"vpp": 0.5})    # 3: violates by 0.5
    stored_trial(study, 5.0, {"vpp": 0.1}, failure=True)  # 4: the model failed
    assert [t.number for t in found.feasible()] == [1, 0]
    assert [t.number for t in found.candidates(3, set())] == [1, 0, 3]
    assert [t.number for t in found.candidates(3, {1})] == [0, 3, 2]
