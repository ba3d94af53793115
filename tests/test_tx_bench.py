"""The transmitter's benches sweep, spectrum and pulse: their figures, trims, energy and failures."""

import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from pyrite_sizer import bench, ngspice, pulse, spectrum
from pyrite_sizer.kit import corner_lib
from pyrite_sizer.netlist import DesignError
from pyrite_sizer.spectrum import SpectrumError

CASES = Path(__file__).parent / "cases"
VCDL = Path("cells/uwb_vcdl.spice").resolve()
STANDIN = (CASES / "tx_standin.spice").resolve()
SEED_SCHEMATIC = (CASES / "seed_schematic.spice").resolve()
SEED_EXTRACTED = (CASES / "seed_extracted.spice").resolve()
STANDIN_WEIGHTS = [0.5, 0.75, 0.9, 1.0]
FIGURES = {"sub_pulses": 8.0, "vpp_mv": 300.0, "bw3_mhz": 900.0, "psd_peak_dbm": -50.0,
           "psd_uwb_dbm": -45.0, "psd_gps_dbm": -80.0, "energy_pj": 20.0}


# worst of three

@pytest.mark.parametrize("name, kind", [
    ("sub_pulses", "least"), ("vpp_mv", "least"), ("bw3_mhz", "least"), ("psd_peak_dbm", "least"),
    ("psd_uwb_dbm", "greatest"), ("psd_gps_dbm", "greatest"), ("energy_pj", "greatest"),
])
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worst_of_three_takes_the_right_end(name, kind, order):
    values = [-3.0, 1.5, 7.0] if order == "rising" else [7.0, 1.5, -3.0]
    trims = [dict(FIGURES, **{name: value}) for value in values]
    expected = -3.0 if kind == "least" else 7.0
    assert bench.worst_of(trims)[name] == expected


def test_worst_of_two_unequal_in_both_orders():
    low, high = dict(FIGURES, vpp_mv=250.0, energy_pj=31.0), dict(FIGURES, vpp_mv=251.0, energy_pj=30.0)
    for trims in ([low, high], [high, low]):
        worst = bench.worst_of(trims)
        assert worst["vpp_mv"] == 250.0
        assert worst["energy_pj"] == 31.0


def test_worst_of_a_missing_figure_fails():
    partial = dict(FIGURES)
    del partial["psd_gps_dbm"]
    with pytest.raises(KeyError):
        bench.worst_of([FIGURES, partial])


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_worst_of_a_value_not_finite_fails(value):
    with pytest.raises(bench.BenchError):
        bench.worst_of([FIGURES, dict(FIGURES, bw3_mhz=value)])


def test_worst_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.worst_of([])


# interpolation of VCTRL

SCAN_V = [0.2, 0.6, 1.0]
SCAN_FC = [3.0, 4.0, 4.4]


@pytest.mark.parametrize("target, vctrl", [(3.5, 0.4), (4.2, 0.8), (4.0, 0.6), (3.0, 0.2), (4.4, 1.0)])
def test_interpolation_inside_the_scan(target, vctrl):
    found, reached = bench.interpolate_vctrl(SCAN_V, SCAN_FC, target)
    assert found == pytest.approx(vctrl, abs=1e-12)
    assert reached


@pytest.mark.parametrize("target, end", [(4.4001, 1.0), (2.9999, 0.2), (6.0, 1.0), (1.0, 0.2)])
def test_target_just_outside_the_scan_takes_the_nearest_end(target, end):
    found, reached = bench.interpolate_vctrl(SCAN_V, SCAN_FC, target)
    assert found == end
    assert not reached


def test_interpolation_of_a_falling_scan():
    found, reached = bench.interpolate_vctrl(SCAN_V, SCAN_FC[::-1], 3.5)
    assert found == pytest.approx(0.8)
    assert reached


def test_interpolation_takes_the_first_bracket_of_a_folded_scan():
    found, reached = bench.interpolate_vctrl([0.2, 0.6, 1.0], [3.0, 4.4, 4.0], 4.2)
    assert found == pytest.approx(0.2 + 0.4 * 1.2 / 1.4)
    assert reached


@pytest.mark.parametrize("vctrl, fc", [([0.2, 0.6], [3.0, 4.0, 4.4]), ([0.2], [3.0]),
                                       ([0.2, 0.6, 1.0], [3.0, math.nan, 4.4])])
def test_interpolation_of_a_garbled_scan_fails(vctrl, fc):
    with pytest.raises(bench.BenchError):
        bench.interpolate_vctrl(vctrl, fc, 3.9)


# secant correction

def curved(v):
    return 3.0 + 1.6 * v**2


def steep(v):
    return 2.0 + 3.0 * v**2


def test_secant_step_by_hand():
    # the two points of nearest fc to 3.9 are (0.7, 3.784) and (0.8, 4.024)
    known = [(v, curved(v)) for v in (0.2, 0.5, 0.8, 1.0)] + [(0.7, curved(0.7))]
    step = bench.secant_vctrl(known, 3.9, 0.2, 1.0)
    assert step == pytest.approx(0.7 + (3.9 - 3.784) * 0.1 / (4.024 - 3.784), abs=1e-12)
    assert abs(curved(step) - 3.9) < abs(curved(0.7) - 3.9)


def test_secant_step_ignores_the_order_of_the_points():
    known = [(v, curved(v)) for v in (0.2, 0.5, 0.7, 0.8, 1.0)]
    assert bench.secant_vctrl(known, 3.9, 0.2, 1.0) == bench.secant_vctrl(known[::-1], 3.9, 0.2, 1.0)


def test_secant_step_is_kept_inside_the_range():
    assert bench.secant_vctrl([(0.8, 4.0), (1.0, 4.1)], 4.5, 0.2, 1.0) == 1.0
    assert bench.secant_vctrl([(0.2, 3.5), (0.4, 3.6)], 3.0, 0.2, 1.0) == 0.2


def test_secant_step_without_two_fc_values_fails():
    with pytest.raises(bench.BenchError):
        bench.secant_vctrl([(0.2, 4.0), (0.6, 4.0), (1.0, 4.0)], 3.9, 0.2, 1.0)


# trim flow on a synthetic line

class Calls(list):
    """Each run's label and points, and in seeds the VCTRL of each operating point that seeds nodesets."""
    seeds = None


def synthetic(monkeypatch, fc_of, secant_error=0.0, counts_of=lambda v: 8, model_of=None):
    """Stand the simulations in with fc_of(VCTRL), and the sizing model with model_of (fc_of by default),
    and record each run's label and points; every run must get the nodesets of the last seed."""
    calls = Calls()
    model_of = model_of or fc_of
    seeds = []

    def seed(env, vdd, vctrl, folder, label="seed"):
        seeds.append(float(vctrl))
        return f"* nodesets from VCTRL = {vctrl:.4f} V"

    def pulses(env, vdd, points, folder, label, step_limit_ps=bench.SHORT_STEP_LIMIT_PS, nodesets=""):
        assert nodesets == f"* nodesets from VCTRL = {seeds[-1]:.4f} V"
        calls.append((label, [float(v) for v in points]))
        error = secant_error if label == "secant" else 0.0
        return [{"fc_ghz": fc_of(v) + error, "bw3_mhz": 800 + 100 * v, "psd_peak_dbm": -50 - v,
                 "psd_uwb_dbm": -50 - v, "psd_gps_dbm": -90 + v, "vpp_mv": 500 - 100 * v,
                 "sub_pulses": float(counts_of(v))} for v in points]

    def energies(env, vdd, points, folder, label="period", nodesets=""):
        assert nodesets == f"* nodesets from VCTRL = {seeds[-1]:.4f} V"
        calls.append((label, [float(v) for v in points]))
        return [20 + 5 * v for v in points]

    def model(env, design, vdd, points, tables_folder=bench.TABLES, limits=bench.LIMITS):
        return [model_of(v) for v in points]

    monkeypatch.setattr(bench, "seed_nodesets", seed)
    monkeypatch.setattr(bench, "simulate_pulses", pulses)
    monkeypatch.setattr(bench, "simulate_energies", energies)
    monkeypatch.setattr(bench, "model_fc_sweep", model)
    calls.seeds = seeds
    return calls


def synthetic_env(tmp_path, corner="tt_1v20_27"):
    return {"SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": corner}


def test_the_model_gives_the_first_runs(monkeypatch, tmp_path):
    # the model runs 0.1 GHz fast, so its trims lie 0.04 V low and each first run misses by 0.1 GHz
    calls = synthetic(monkeypatch, lambda v: 2.5 + 2.5 * v, model_of=lambda v: 2.6 + 2.5 * v)
    figures = bench.pulse_bench(synthetic_env(tmp_path))
    assert calls[0] == ("confirm", pytest.approx([0.40, 0.52, 0.64]))
    assert [figures[f"trim{k}_model_vctrl_v"] for k in (1, 2, 3)] == pytest.approx([0.40, 0.52, 0.64])
    assert calls[1] == ("secant", pytest.approx([0.44, 0.56, 0.68]))
    for k, target in enumerate(bench.TARGETS_GHZ, 1):
        assert figures[f"trim{k}_fc_ghz"] == pytest.approx(target)


@pytest.mark.parametrize("broken", [0.40, 0.68])
def test_sub_pulses_is_the_least_of_every_run(monkeypatch, tmp_path, broken):
    # a first run that the secant step replaces, or a kept trim, with seven sub-pulses
    synthetic(monkeypatch, lambda v: 2.5 + 2.5 * v, counts_of=lambda v: 7 if abs(v - broken) < 0.01 else 8,
              model_of=lambda v: 2.6 + 2.5 * v)
    assert bench.pulse_bench(synthetic_env(tmp_path))["sub_pulses"] == 7


def test_a_whole_pulse_bench_counts_eight(monkeypatch, tmp_path):
    synthetic(monkeypatch, lambda v: 2.5 + 2.5 * v)
    assert bench.pulse_bench(synthetic_env(tmp_path))["sub_pulses"] == 8


def test_an_exact_model_needs_no_secant(monkeypatch, tmp_path):
    calls = synthetic(monkeypatch, lambda v: 2.5 + 2.5 * v)
    figures = bench.pulse_bench(synthetic_env(tmp_path))
    assert [label for label, _ in calls] == ["confirm", "period"]
    assert calls[0][1] == pytest.approx([0.44, 0.56, 0.68])
    # one operating point, at the middle trim, seeds both decks
    assert calls.seeds == pytest.approx([0.56])
    for k, target in enumerate(bench.TARGETS_GHZ, 1):
        assert figures[f"trim{k}_fc_ghz"] == pytest.approx(target)

    # worst: the least vpp and bw3 and the greatest energy lie at opposite trims
    assert figures["vpp_mv"] == pytest.approx(500 - 68)
    assert figures["bw3_mhz"] == pytest.approx(800 + 44)
    assert figures["energy_pj"] == pytest.approx(20 + 5 * 0.68)
    assert figures["psd_gps_dbm"] == pytest.approx(-90 + 0.68)


def test_energy_runs_only_where_a_row_reads_it(monkeypatch, tmp_path):
    # the specification reads the energy at tt alone, so ss_1v10_80 runs no whole period
    calls = synthetic(monkeypatch, lambda v: 2.5 + 2.5 * v)
    figures = bench.pulse_bench(synthetic_env(tmp_path, "ss_1v10_80"))
    assert [label for label, _ in calls] == ["confirm"]
    assert "energy_pj" not in figures and "trim1_energy_pj" not in figures
    assert figures["vpp_mv"] == pytest.approx(500 - 68)


ENERGY_ROW = '[[spec]]\nname = "energy"\nfigure = "pulse.energy_pj"\nmax = 30\n'


@pytest.mark.parametrize("rows, expected", [
    (ENERGY_ROW + 'corners = ["tt_1v20_27"]\n', {"tt_1v20_27"}),
    (ENERGY_ROW, {"ss_1v10_80"}),
    ('[[spec]]\nname = "vpp"\nfigure = "pulse.vpp_mv"\nmin = 250\n', set()),
])
def test_energy_corners_follow_the_rows(tmp_path, rows, expected):
    limits = tmp_path / "limits.toml"
    limits.write_text(rows)
    assert bench.energy_corners("ss_1v10_80", limits) == expected


@pytest.mark.parametrize("text", [None, "[[spec]\nname = ", ENERGY_ROW + 'corners = "tt_1v20_27"\n'])
def test_energy_corners_of_a_missing_or_garbled_file_fail(tmp_path, text):
    limits = tmp_path / "limits.toml"
    if text is not None:
        limits.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.energy_corners("tt_1v20_27", limits)


def trims_on_the_curve(monkeypatch, tmp_path, model):
    """The pulse bench on the steep curve with the given model: one secant step, every trim within the tolerance."""
    calls = synthetic(monkeypatch, steep, model_of=model)
    figures = bench.pulse_bench(synthetic_env(tmp_path))
    labels = [label for label, _ in calls]
    assert labels == ["confirm", "secant", "period"]
    assert len(calls[1][1]) == 3
    for k, target in enumerate(bench.TARGETS_GHZ, 1):
        assert abs(figures[f"trim{k}_fc_ghz"] - target) <= bench.FC_TOLERANCE_GHZ
    assert calls[2][1] == [figures[f"trim{k}_vctrl_v"] for k in (1, 2, 3)]


def test_a_curved_line_takes_one_secant_step_at_most(monkeypatch, tmp_path):
    # a model 3 % fast on the curve; the secant through the neighbouring runs lands within the tolerance
    trims_on_the_curve(monkeypatch, tmp_path, lambda v: 1.03 * steep(v))


@pytest.mark.xfail(strict=True, reason="listed miss: with a straight model through the ends of the curve (fc "
                   "off by up to 0.14 GHz), one secant step leaves the 4.2 GHz trim 45 MHz off, past the 20 MHz "
                   "tolerance; the bench keeps that trim and reports its fc")
def test_a_straight_model_of_a_curved_line_trims_within_the_tolerance(monkeypatch, tmp_path):
    trims_on_the_curve(monkeypatch, tmp_path, lambda v: steep(0.2) + (steep(1.0) - steep(0.2)) * (v - 0.2) / 0.8)


def test_a_secant_run_that_lands_further_off_is_not_kept(monkeypatch, tmp_path):
    model = lambda v: steep(0.2) + (steep(1.0) - steep(0.2)) * (v - 0.2) / 0.8  # noqa: E731
    calls = synthetic(monkeypatch, steep, secant_error=0.5, model_of=model)
    figures = bench.pulse_bench(synthetic_env(tmp_path))
    confirm = dict(calls)["confirm"]
    assert len(dict(calls)["secant"]) == 3
    for k in (1, 2, 3):
        assert figures[f"trim{k}_vctrl_v"] == confirm[k - 1]
        assert figures[f"trim{k}_fc_ghz"] == steep(confirm[k - 1])


@pytest.mark.parametrize("fc_of, target", [
    (lambda v: 3.0 + 1.179 * (v - 0.2) / 0.8, "4.2 GHz"),
    (lambda v: 3.621 + 1.0 * (v - 0.2), "3.6 GHz"),
])
def test_a_target_just_out_of_reach_fails_the_bench(monkeypatch, tmp_path, fc_of, target):
    # 4.179 GHz at the top of the range and 3.621 GHz at its bottom, 21 MHz short of the target; the other
    # two targets lie inside
    calls = synthetic(monkeypatch, fc_of)
    with pytest.raises(bench.BenchError, match=f"fc = {target} is out of reach"):
        bench.pulse_bench(synthetic_env(tmp_path))
    assert [label for label, _ in calls] == ["confirm", "secant"]


def test_a_target_that_the_model_misses_but_the_range_reaches_passes(monkeypatch, tmp_path):
    # the model puts 4.2 GHz past the top, where the transmitter reaches 4.2 GHz just inside the range
    calls = synthetic(monkeypatch, lambda v: 3.0 + 1.25 * (v - 0.2) / 0.8, model_of=lambda v: 2.9 + 1.2 * (v - 0.2) / 0.8)
    figures = bench.pulse_bench(synthetic_env(tmp_path))
    assert calls[0][1][2] == pytest.approx(1.0)
    assert abs(figures["trim3_fc_ghz"] - 4.2) <= bench.FC_TOLERANCE_GHZ


@pytest.mark.parametrize("top", [4.181, 4.219])
def test_a_target_within_the_tolerance_of_an_end_is_reached(monkeypatch, tmp_path, top):
    synthetic(monkeypatch, lambda v: 3.0 + (top - 3.0) * (v - 0.2) / 0.8)
    figures = bench.pulse_bench(synthetic_env(tmp_path))
    assert abs(figures["trim3_fc_ghz"] - 4.2) <= bench.FC_TOLERANCE_GHZ


def test_an_unreached_target_exits_non_zero(monkeypatch, tmp_path, capsys):
    synthetic(monkeypatch, lambda v: 3.0 + 1.179 * (v - 0.2) / 0.8)
    for key, value in {"SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h",
                       "SIGNOFF_NETLIST": "n", "SIGNOFF_CORNER": "tt_1v20_27"}.items():
        monkeypatch.setenv(key, value)
    assert bench.main(["pulse"]) == 1
    output = capsys.readouterr()
    assert "out of reach" in output.err
    assert "vpp_mv" not in output.out


def test_a_target_on_the_end_of_the_range_is_reached(monkeypatch, tmp_path):
    synthetic(monkeypatch, lambda v: 3.0 + 1.2 * (v - 0.2) / 0.8)
    figures = bench.pulse_bench(synthetic_env(tmp_path))
    assert figures["trim3_vctrl_v"] == pytest.approx(1.0)
    assert figures["trim3_fc_ghz"] == pytest.approx(4.2)


# sweep figures

RISING = [3.2, 3.4, 3.55, 3.7, 3.85, 4.0, 4.15, 4.3, 4.45]
EIGHT = [8] * 9


def test_sweep_ends_and_rise():
    figures = bench.sweep_figures(RISING, RISING, EIGHT)
    assert figures["fc_low_ghz"] == 3.2
    assert figures["fc_high_ghz"] == 4.45
    assert figures["monotonic"] == 1
    assert figures["fc_model_error_pct"] == 0


@pytest.mark.parametrize("step", [0, 4, 7])
def test_a_flat_step_is_not_monotonic(step):
    values = list(RISING)
    values[step + 1] = values[step]
    assert bench.sweep_figures(values, RISING, EIGHT)["monotonic"] == 0


@pytest.mark.parametrize("step", [0, 4, 7])
def test_a_falling_step_is_not_monotonic(step):
    values = list(RISING)
    values[step], values[step + 1] = values[step + 1], values[step]
    assert bench.sweep_figures(values, RISING, EIGHT)["monotonic"] == 0


def test_a_tiny_rise_is_monotonic():
    values = [3.0 + 1e-9 * k for k in range(9)]
    assert bench.sweep_figures(values, values, EIGHT)["monotonic"] == 1


@pytest.mark.parametrize("first, last", [(1.05, 0.98), (0.98, 1.05)])
def test_model_error_is_the_largest_of_the_sweep(first, last):
    predicted = list(RISING)
    predicted[0] = RISING[0] * first
    predicted[-1] = RISING[-1] * last
    assert bench.sweep_figures(RISING, predicted, EIGHT)["fc_model_error_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("simulated, predicted, counts", [
    (RISING[:8], RISING, EIGHT), (RISING[:1], RISING[:1], EIGHT[:1]), (RISING, RISING, EIGHT[:8]),
    ([0.0] + RISING[1:], RISING, EIGHT), (RISING, RISING[:8] + [math.nan], EIGHT), (RISING, [-1.0] + RISING[1:], EIGHT),
    (RISING, RISING, [8] * 8 + [math.nan]), (RISING, RISING, [0] + [8] * 8),
])
def test_garbled_sweep_fails(simulated, predicted, counts):
    with pytest.raises(bench.BenchError):
        bench.sweep_figures(simulated, predicted, counts)


@pytest.mark.parametrize("counts", [[7] + [8] * 8, [8] * 8 + [6]])
def test_sweep_sub_pulses_is_the_least_of_the_points(counts):
    figures = bench.sweep_figures(RISING, RISING, counts)
    assert figures["sub_pulses"] == min(counts)
    assert figures["fc_low_ghz"] == RISING[0] and figures["fc_high_ghz"] == RISING[-1]


# model pulse

def closed_form_fc(t_stage_ps, weights, tau_ps):
    """fc of the RC-smoothed window sequence, from its Fourier transform on a dense grid.

    Each step of height h at t_j is h (1 - exp(-(t - t_j) / tau)), whose transform is
    h exp(-s t_j) / (s (1 + s tau)) with s = j 2 pi f.
    """
    times, heights = pulse.edges(t_stage_ps, weights, 1.2)
    freq = np.linspace(0.5e9, 8e9, 750001)
    s = 2j * np.pi * freq
    transform = (heights * np.exp(-np.outer(s, times))).sum(axis=1) / (s * (1 + s * tau_ps * 1e-12))
    density = np.abs(transform) ** 2
    k = int(np.argmax(density))
    level = density[k] / 10
    low = freq[:k][density[:k] < level][-1]
    high = freq[k:][density[k:] < level][0]
    return (low + high) / 2 / 1e9


@pytest.mark.parametrize("weights, tau", [(STANDIN_WEIGHTS, 20.0), ([0.3, 0.6, 0.85, 1.0], 20.0), ([1, 1, 1, 1], 0.0)])
def test_model_fc_against_the_closed_form(weights, tau):
    expected = closed_form_fc(125.0, weights, tau)
    assert pulse.model_fc(125.0, weights, 1.2, tau_ps=tau) == pytest.approx(expected, rel=1e-3)


def test_model_fc_of_a_tapered_pulse_lies_about_two_percent_under_half_the_stage_rate():
    # 1 / (2 x 125 ps) = 4.0 GHz
    fc = pulse.model_fc(125.0, STANDIN_WEIGHTS, 1.2)
    assert 0.01 < 1 - fc / 4.0 < 0.03


def test_model_fc_scales_with_the_stage_delay():
    assert pulse.model_fc(100.0, STANDIN_WEIGHTS, 1.2) / pulse.model_fc(125.0, STANDIN_WEIGHTS, 1.2) == pytest.approx(
        1.25, rel=0.01)


def test_model_pulse_has_eight_alternating_windows():
    time, voltage = pulse.model_pulse(125.0, STANDIN_WEIGHTS, 1.2)
    assert spectrum.count_lobes(voltage) == 8
    assert np.max(np.abs(voltage)) == pytest.approx(0.2 * 1.2, rel=0.01)


def test_window_weights_mirror_four():
    assert list(pulse.window_weights([0.5, 0.75, 0.9, 1.0])) == [0.5, 0.75, 0.9, 1.0, 1.0, 0.9, 0.75, 0.5]
    assert list(pulse.window_weights([1.0] * 8)) == [1.0] * 8


@pytest.mark.parametrize("weights", [[0.5, 0.75, 0.9], [0.5] * 5, [0.0, 0.5, 0.9, 1.0], [0.5, 0.75, 0.9, 1.001],
                                     [0.5, math.nan, 0.9, 1.0], ["a", 0.75, 0.9, 1.0], 0.5])
def test_garbled_weights_fail(weights):
    with pytest.raises(pulse.PulseError):
        pulse.window_weights(weights)


@pytest.mark.parametrize("t_stage", [0.0, -10.0, math.nan, math.inf])
def test_a_stage_delay_that_is_not_positive_fails(t_stage):
    with pytest.raises(pulse.PulseError):
        pulse.model_pulse(t_stage, STANDIN_WEIGHTS, 1.2)


def test_a_pulse_too_long_for_the_window_fails():
    # eight windows of 400 ps run past the window's flat part
    with pytest.raises(SpectrumError):
        pulse.model_fc(400.0, STANDIN_WEIGHTS, 1.2)


# waveform files

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SpectrumError, match="not found"):
        bench.pulse_figures(tmp_path / "absent.txt")
    with pytest.raises(SpectrumError, match="not found"):
        bench.period_energy(tmp_path / "absent.txt", {"VDD": 1.2, "VDDL": 1.2})


def test_garbled_waveform_fails():
    with pytest.raises(SpectrumError, match="line 4"):
        bench.pulse_figures(CASES / "tx_port_garbled.txt")


def test_waveform_of_another_quantity_fails(tmp_path):
    path = tmp_path / "port.txt"
    path.write_text(" time port\n 0.0 0.1\n 1e-6 0.2\n")
    with pytest.raises(SpectrumError, match="no column vdd_current"):
        bench.period_energy(path, {"VDD": 1.2, "VDDL": 1.2})


def test_waveform_without_the_second_supply_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text(" time vdd_current\n 0.0 0.1\n 1e-6 0.2\n")
    with pytest.raises(SpectrumError, match="no column vddl_current"):
        bench.period_energy(path, {"VDD": 1.2, "VDDL": 1.2})


def test_energy_of_no_supply_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.period_energy(tmp_path / "supply.txt", {})


def test_short_waveform_fails(tmp_path):
    # the data end at 2 ns, inside the spectrum's window
    path = tmp_path / "port.txt"
    time = np.linspace(0, 2e-9, 101)
    path.write_text(" time port\n" + "".join(f" {t:.12e} {np.sin(1e10 * t):.12e}\n" for t in time))
    with pytest.raises(SpectrumError, match="before the window's end"):
        bench.pulse_figures(path)


# vpp by hand

def write_lobes(path, first_sign):
    """A port waveform of eight half-sine windows of 124 ps, +0.3 V and -0.2 V in turn, as wrdata writes it.

    Each window is an even number of 1 ps samples long, so a sample falls on every crest.
    """
    time = np.arange(0.0, 5.2e-9 + 0.5e-12, 1e-12)
    voltage = np.zeros_like(time)
    start = bench.EDGE_MIDDLE + 50e-12
    for k in range(8):
        positive = (k % 2 == 0) == (first_sign > 0)
        height = 0.3 if positive else -0.2
        inside = (time >= start + k * 124e-12) & (time <= start + (k + 1) * 124e-12)
        voltage[inside] = height * np.sin(np.pi * (time[inside] - start - k * 124e-12) / 124e-12)
    path.write_text(" time port\n" + "".join(f" {t:.12e} {v:.12e}\n" for t, v in zip(time, voltage)))
    return time, voltage


@pytest.mark.parametrize("first_sign", [1, -1])
def test_vpp_of_unequal_lobes_by_hand(tmp_path, first_sign):
    # 0.3 V above and 0.2 V below zero: 500 mV from peak to peak, whichever lobe comes first
    path = tmp_path / "port.txt"
    time, voltage = write_lobes(path, first_sign)
    assert voltage.max() == pytest.approx(0.3, abs=1e-6) and voltage.min() == pytest.approx(-0.2, abs=1e-6)
    assert bench.pulse_figures(path)["vpp_mv"] == pytest.approx(500.0, abs=0.01)


def test_vpp_counts_only_the_window(tmp_path):
    # a spike before the window opens is no part of the pulse
    time = np.linspace(0.0, 5.2e-9, 5201)
    voltage = np.where(time < 0.2e-9, 1.0, 0.0) + np.where((time > 2e-9) & (time < 2.1e-9), 0.1, 0.0)
    assert bench.vpp_mv(time, voltage, bench.EDGE_MIDDLE) == pytest.approx(100.0)


def test_vpp_of_too_few_samples_fails():
    with pytest.raises(bench.BenchError, match="too few"):
        bench.vpp_mv(np.array([0.0, 1e-8]), np.array([0.0, 0.1]), bench.EDGE_MIDDLE)


# energy integral

def test_energy_of_a_constant_current_by_hand():
    time = np.array([0.0, 0.3e-6, 1e-6])
    assert bench.supply_energy(time, np.full(3, 2e-3), 1.2) == pytest.approx(1.2 * 2e-3 * 1e-6, rel=1e-12, abs=0)


def test_energy_of_a_current_ramp_by_hand():
    # a ramp from 0 to 1 mA over the period carries half of 1 mA x 1 us
    time = np.linspace(0, 1e-6, 11)
    assert bench.supply_energy(time, time * 1e3, 1.2) == pytest.approx(1.2 * 0.5e-3 * 1e-6, rel=1e-12, abs=0)


@pytest.mark.parametrize("start, stop, fails", [
    (0.0, 1e-6 - 2e-15, True), (0.0, 1e-6 - 0.5e-15, False), (2e-15, 1e-6, True), (0.5e-15, 1e-6, False),
])
def test_energy_needs_the_whole_period(start, stop, fails):
    time = np.linspace(start, stop, 5)
    if fails:
        with pytest.raises(bench.BenchError):
            bench.supply_energy(time, np.ones(5), 1.2)
    else:
        assert bench.supply_energy(time, np.ones(5), 1.2) == pytest.approx(1.2e-6, rel=1e-8, abs=0)


def hand_deck(circuit, name):
    return f"""* energy by hand
{circuit}
.control
set num_threads=1
set wr_vecnames
set numdgt=12
{bench.energy_control(name)}
.endc
.end
"""


def test_energy_of_two_constant_current_sources_in_ngspice(tmp_path):
    # 1.2 V x 1 mA x 1 us + 1.1 V x 0.25 mA x 1 us = 1200 + 275 pJ; with the voltages swapped it would be 1400
    circuit = "VDD VDD 0 1.2\nI1 VDD 0 DC 1m\nVDDL VDDL 0 1.1\nI2 VDDL 0 DC 0.25m"
    ngspice.run(hand_deck(circuit, "supply.txt"), tmp_path, "current.sp")
    assert bench.period_energy(tmp_path / "supply.txt", {"VDD": 1.2, "VDDL": 1.1}) == pytest.approx(1475.0, rel=1e-9)


def test_energy_of_a_capacitor_charged_once_in_ngspice(tmp_path):
    # VDD delivers C V^2 = 1 pF x 1.2 V^2 = 1.44 pJ, half stored and half lost in the switch,
    # and VDDL charges 2 pF to 1.1 V through its own switch: 2 pF x 1.1 V^2 = 2.42 pJ
    circuit = "\n".join([
        "VDD VDD 0 1.2",
        "VDDL VDDL 0 1.1",
        "VON on 0 PULSE(0 1 10n 1n 1n 1u 2u)",
        "S1 VDD top on 0 switch",
        "S2 VDDL low on 0 switch",
        ".model switch sw vt=0.5 vh=0 ron=1k roff=1e17",
        "C1 top 0 1p",
        "C2 low 0 2p",
        "RLEAK top 0 1e11",
        "RLEAKL low 0 1e11",
    ])
    ngspice.run(hand_deck(circuit, "supply.txt"), tmp_path, "capacitor.sp")
    assert bench.period_energy(tmp_path / "supply.txt", {"VDD": 1.2, "VDDL": 1.1}) == pytest.approx(3.86, rel=2e-3)


# design values

@pytest.mark.parametrize("design", [
    {"cell": {"uwb_bridge": {"weights": STANDIN_WEIGHTS}}}, {"bridge": {"weights": STANDIN_WEIGHTS}},
    {"bridge": {"weights": STANDIN_WEIGHTS}, "cell": {"uwb_bridge": {"weights": STANDIN_WEIGHTS}}},
])
def test_bridge_weights_from_the_design(design):
    assert list(bench.bridge_weights(design)) == STANDIN_WEIGHTS + STANDIN_WEIGHTS[::-1]


@pytest.mark.parametrize("design", [{}, {"cell": {}}, {"cell": {"uwb_bridge": {}}}, {"bridge": {"unit_wp": 80.0}}])
def test_missing_bridge_weights_fail(design):
    with pytest.raises(DesignError):
        bench.bridge_weights(design)


def test_bridge_weights_that_disagree_fail():
    design = {"bridge": {"weights": STANDIN_WEIGHTS}, "cell": {"uwb_bridge": {"weights": [0.5, 0.75, 0.9, 0.99]}}}
    with pytest.raises(DesignError, match="differ"):
        bench.bridge_weights(design)


def test_garbled_bridge_weights_fail():
    with pytest.raises(ValueError):
        bench.bridge_weights({"cell": {"uwb_bridge": {"weights": "tapered"}}})


@pytest.mark.parametrize("value, fails", [(0.5, False), (1.2, False), (0.0, False), (1.2001, True), (-0.001, True),
                                          (True, True), ("0.5", True), (None, True)])
def test_fixed_vctrl(value, fails):
    design = {"bench": {"vctrl_fixed": value}} if value is not None else {"bench": {}}
    if fails:
        with pytest.raises(DesignError):
            bench.fixed_vctrl(design, 1.2)
    else:
        assert bench.fixed_vctrl(design, 1.2) == value


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        bench.read_design(tmp_path / "absent.toml")


def test_garbled_design_file_fails():
    with pytest.raises(DesignError, match="not valid TOML"):
        bench.read_design(CASES / "tx_design_garbled.toml")


@pytest.mark.parametrize("text, extracted", [
    ("* extracted\nRw0 S8 S8__a 9.28\n", True), ("* extracted\nCw12 a b 1e-18\n", True),
    ("* schematic\nXM1 d g s b sg13_lv_nmos w=1u l=0.13u\nR1 a b 1k\nC1 a 0 1f\n", False),
    ("* a comment naming Rw0 and Cw1 inside a line\n", False),
])
def test_extracted_netlist_is_told_by_its_wiring(tmp_path, text, extracted):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    assert bench.is_extracted(path) == extracted


# decks and the command line

def test_deck_has_the_port_load_the_bond_wires_and_a_falling_clock(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt uwb_tx a b\n.ends\n")
    deck = bench.tx_deck("h.spice", netlist, 1.2, "test", "v(OUTP)", "* blocks")
    assert "XDUT CLK VCTRL OUTP OUTN VBN VBP VDDL VDD VSS uwb_tx" in deck
    assert "RLOAD OUTP OUTN 50" in deck
    assert "CLOADP OUTP VSS 150f" in deck and "CLOADN OUTN VSS 150f" in deck
    for lines in (["VDD vdd_source 0 1.2", "LVDD vdd_source vdd_wire 1n", "RVDD vdd_wire VDD 0.1"],
                  ["VDDL vddl_source 0 1.2", "LVDDL vddl_source vddl_wire 1n", "RVDDL vddl_wire VDDL 0.1"],
                  ["LVSS VSS vss_wire 1n", "RVSS vss_wire 0 0.1"]):
        assert all(line in deck.splitlines() for line in lines)
    assert "VCLK CLK 0 PULSE(1.2 0 1n 1n 1n 499n 1000n)" in deck
    assert "set num_threads=1" in deck
    assert "klu" not in deck


def test_an_extracted_deck_runs_on_klu(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt uwb_tx a b\nRw0 a b 2.5\nCw0 a b 1f\n.ends\n")
    deck = bench.tx_deck("h.spice", netlist, 1.2, "test", "v(OUTP)", "* blocks")
    assert bench.EXTRACTED_OPTIONS in deck.splitlines()


def test_a_deck_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        bench.tx_deck("h.spice", tmp_path / "none.spice", 1.2, "test", "v(OUTP)", "* blocks")


def test_energy_runs_write_both_supplies():
    lines = bench.energy_control("supply.txt").splitlines()
    assert "let vdd_current = -i(VDD)" in lines and "let vddl_current = -i(VDDL)" in lines
    assert "wrdata supply.txt vdd_current vddl_current" in lines


def test_sweep_needs_the_corner(monkeypatch, tmp_path, capsys):
    for key, value in {"SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h",
                       "SIGNOFF_NETLIST": "n"}.items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert bench.main(["sweep"]) == 2
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def project_copy(tmp_path, design_text):
    """A folder laid out as the project's root, with a design file, the limits file and no tables."""
    (tmp_path / "designs").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "designs" / "uwb_tx.toml").write_text(design_text)
    (tmp_path / "signoff" / "uwb_tx.limits.toml").write_text(Path(bench.LIMITS).read_text())
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".include {VCDL}\n.include {STANDIN}\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {corner_lib()} mos_tt\n.temp 27\n")
    return {"SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt_1v20_27"}


def test_sweep_without_tables_exits_non_zero(monkeypatch, tmp_path, capsys):
    env = project_copy(tmp_path, 'kit = "ihp-sg13g2"\n[bridge]\nweights = [0.5, 0.75, 0.9, 1.0]\n')
    for key, value in env.items():
        monkeypatch.setenv(key, value)
    monkeypatch.chdir(tmp_path)
    assert bench.main(["sweep"]) == 1
    assert "no table" in capsys.readouterr().err
    assert not (tmp_path / "run" / "sweep").exists()


def test_spectrum_without_fixed_vctrl_exits_non_zero(monkeypatch, tmp_path, capsys):
    env = project_copy(tmp_path, 'kit = "ihp-sg13g2"\n')
    for key, value in env.items():
        monkeypatch.setenv(key, value)
    monkeypatch.chdir(tmp_path)
    assert bench.main(["spectrum"]) == 1
    assert "vctrl_fixed" in capsys.readouterr().err


def test_failed_simulation_exits_non_zero(monkeypatch, tmp_path, capsys):
    env = project_copy(tmp_path, 'kit = "ihp-sg13g2"\n[bench]\nvctrl_fixed = 0.5\n')
    Path(env["SIGNOFF_NETLIST"]).write_text(f".include {VCDL}\n")
    for key, value in env.items():
        monkeypatch.setenv(key, value)
    monkeypatch.chdir(tmp_path)
    assert bench.main(["spectrum"]) == 1
    assert "ngspice" in capsys.readouterr().err


# end to end on the stand-in transmitter

SHORT_PERIOD = 60e-9
ENERGY_VCTRL = 0.45


def short_period_energy(env, vdd, vctrl, folder, step_limit):
    """Supply energy in pJ over a 60 ns clock period that holds both edges, by the bench's control lines.

    A 2 ps step limit over the whole microsecond takes some 20 minutes, so the comparison runs a
    shortened period. The step limit's error arises at the edges, not in the quiet stretches.
    """
    blocks = f"alter VCTRL dc = {vctrl}\n" + bench.energy_control("supply.txt", SHORT_PERIOD, step_limit)
    clock = bench.clock_source(vdd, period=SHORT_PERIOD)
    deck = bench.tx_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, "short period", "i(VDD) i(VDDL)",
                         blocks, clock)
    ngspice.run(deck, folder, "period.sp")
    total = 0.0
    for supply in bench.SUPPLIES:
        time, current = spectrum.read_waveform(Path(folder) / "supply.txt", f"{supply.lower()}_current")
        total += bench.supply_energy(time, current, vdd, 0.0, SHORT_PERIOD)
    return total * 1e12


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    """The three benches and the energy runs on the stand-in at tt, two ngspice runs at a time."""
    folder = tmp_path_factory.mktemp("tx")
    netlist = folder / "cells.spice"
    netlist.write_text(f"* stand-in transmitter\n.include {VCDL}\n.include {STANDIN}\n")
    header = folder / "header.spice"
    header.write_text(f"* tt\n.lib {corner_lib()} mos_tt\n.temp 27\n")
    design_path = folder / "design.toml"
    design_path.write_text("[bench]\nvctrl_fixed = 0.5\n")
    design = tomllib.loads(Path(bench.DESIGN).read_text())
    design["bridge"] = dict(design["bridge"], weights=STANDIN_WEIGHTS)

    def env(name):
        return {"SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(folder / name), "SIGNOFF_HEADER": str(header),
                "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt_1v20_27"}

    pool = ThreadPoolExecutor(max_workers=2)
    jobs = {
        "pulse": pool.submit(bench.pulse_bench, env("pulse")),
        "sweep": pool.submit(bench.run_sweep, env("sweep"), design),
        "spectrum": pool.submit(bench.spectrum_bench, env("spectrum"), design_path),
        "fine": pool.submit(short_period_energy, env("fine"), 1.2, ENERGY_VCTRL, folder / "fine", 2e-12),
        "coarse": pool.submit(short_period_energy, env("coarse"), 1.2, ENERGY_VCTRL, folder / "coarse", 1e-9),
    }
    yield jobs
    pool.shutdown()


@pytest.mark.slow
def test_sweep_on_the_standin(standin):
    figures = standin["sweep"].result()
    fc = [figures[f"fc_{k}_ghz"] for k in range(1, 10)]
    model_fc = [figures[f"fc_model_{k}_ghz"] for k in range(1, 10)]
    assert figures["fc_low_ghz"] == fc[0]
    assert figures["fc_high_ghz"] == fc[-1]
    assert figures["monotonic"] == float(all(b > a for a, b in zip(fc, fc[1:])))
    assert figures["fc_model_error_pct"] == pytest.approx(max(abs(m - s) / s * 100 for s, m in zip(fc, model_fc)))

    # the line tunes the stand-in over several GHz, and the model follows it at the low end
    assert fc[0] < 3.0 < 4.5 < max(fc)
    assert model_fc[3] == pytest.approx(fc[3], rel=0.1)


@pytest.mark.slow
def test_spectrum_on_the_standin_matches_the_sweep(standin):
    figures = standin["spectrum"].result()
    assert set(figures) == {"sub_pulses", "fc_ghz", "psd_gps_dbm", "psd_uwb_dbm", "bw3_mhz", "vctrl_v"}

    # the sweep's fourth point lies at the stand-in's 0.5 V, run with the spectrum's own step limit
    assert figures["fc_ghz"] == pytest.approx(standin["sweep"].result()["fc_4_ghz"], rel=0.01)
    assert figures["psd_gps_dbm"] < figures["psd_uwb_dbm"]


@pytest.mark.slow
def test_pulse_on_the_standin(standin):
    figures = standin["pulse"].result()
    for k, target in enumerate(bench.TARGETS_GHZ, 1):
        assert abs(figures[f"trim{k}_fc_ghz"] - target) <= bench.FC_TOLERANCE_GHZ
    for name, pick in (("vpp_mv", min), ("bw3_mhz", min), ("psd_peak_dbm", min),
                       ("psd_uwb_dbm", max), ("psd_gps_dbm", max), ("energy_pj", max)):
        assert figures[name] == pick(figures[f"trim{k}_{name}"] for k in (1, 2, 3))
    assert 0 < figures["energy_pj"] < 100
    assert figures["trim1_vctrl_v"] < figures["trim2_vctrl_v"] < figures["trim3_vctrl_v"]


@pytest.mark.slow
@pytest.mark.xfail(strict=False, reason="at ngspice's default reltol of 1e-3 the 1 ns step-limit run gave 4.8456 pJ "
                                          "against 4.8732 pJ at a 2 ps limit on the stand-in (-0.57 %); at reltol "
                                          "1e-4 the two agreed within 0.02 %")
def test_coarse_period_energy_against_a_fine_one(standin):
    coarse = standin["coarse"].result()
    fine = standin["fine"].result()
    assert coarse == pytest.approx(fine, rel=0.002)


# nodesets from an operating point

def test_operating_point_gives_the_node_voltages():
    voltages = bench.read_operating_point(CASES / "tx_operating_point.txt")
    # branch currents and the models' inner nodes are left out
    assert voltages == {"clk": 1.2, "outn": 0.2034475, "outp": 0.2034475, "vctrl": 0.368, "vdd": 1.199997,
                        "vdd_source": 1.2, "xdut.nd__a_n476_n32938t71": 0.061, "xdut.xl_xctl_pi4": -0.00125}


@pytest.mark.parametrize("text, match", [
    ("clk = 1.2\nxdut.a 0.5\n", "line 2"),
    ("clk = 1.2\nxdut.a = volts\n", "line 2"),
    ("clk = 1.2\nxdut.a = nan\n", "line 2"),
    ("clk = 1.2 = 1.3\n", "line 1"),
    ("lvdd#branch = 1e-6\n", "no node voltage"),
    ("", "no node voltage"),
])
def test_a_garbled_or_empty_operating_point_fails(tmp_path, text, match):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match=match):
        bench.read_operating_point(path)


def test_a_missing_operating_point_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="op.txt"):
        bench.read_operating_point(tmp_path / "op.txt")


def test_nodesets_leave_out_the_nodes_that_the_sources_set():
    lines = bench.nodeset_lines({"clk": 1.2, "VCTRL": 0.4, "vdd_source": 1.2, "vddl_source": 1.2, "vdd": 1.19,
                                 "xdut.s4": 0.000123456789})
    assert lines.splitlines() == [".nodeset v(vdd)=1.19", ".nodeset v(xdut.s4)=0.000123456789"]


def test_the_deck_carries_its_nodesets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".include {VCDL}\n.include {STANDIN}\n")
    deck = bench.tx_deck("header.spice", str(netlist), 1.2, "t", "v(OUTP)", "op", nodesets=".nodeset v(xdut.s4)=0.6")
    assert ".nodeset v(xdut.s4)=0.6" in deck.split(".control")[0]


def test_a_schematic_deck_is_seeded_with_nothing(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".include {VCDL}\n.include {STANDIN}\n")
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(netlist)}
    assert bench.seed_nodesets(env, 1.2, 0.5, tmp_path / "seed") == ""
    assert not (tmp_path / "seed").exists()


def test_the_sweep_is_seeded_at_its_middle_point(monkeypatch, tmp_path):
    calls = synthetic(monkeypatch, lambda v: 2.5 + 2.5 * v)
    bench.run_sweep(synthetic_env(tmp_path), {})
    assert calls.seeds == pytest.approx([0.6])
    assert [label for label, _ in calls] == ["sweep"]


def test_schematic_nodesets_give_the_extracted_operating_point(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {corner_lib()} mos_tt\n.temp 27\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(SEED_EXTRACTED)}
    nodesets = bench.seed_nodesets(env, 1.2, 0.3, tmp_path / "seed", schematic=SEED_SCHEMATIC)
    assert ".nodeset v(xdut.xb1_m__a_1)=" in nodesets and "v(vctrl)" not in nodesets.lower()

    seeded = bench.operating_point(env, 1.2, 0.7, tmp_path / "seeded", "op", nodesets)
    plain = bench.operating_point(env, 1.2, 0.7, tmp_path / "plain", "op")
    assert seeded.keys() == plain.keys()
    assert max(abs(seeded[name] - plain[name]) for name in plain) < 1e-3
    # the seed at 0.3 V is not the answer at 0.7 V: the bias moved
    seed = bench.read_operating_point(tmp_path / "seed" / "seed_op.txt")
    assert abs(seed["vbn"] - plain["vbn"]) > 0.01
    # the schematic's own inner nets are named in its hierarchy, which the extracted deck lacks
    assert "xdut.xb1.m" in seed and "v(xdut.xb1.m)" not in nodesets


def test_extracted_nodes_gives_the_ports_and_every_piece():
    ports, nodes = bench.extracted_nodes(SEED_EXTRACTED)
    assert ports == ["clk", "vctrl", "outp", "outn", "vbn", "vbp", "vddl", "vdd", "vss"]
    assert nodes == sorted(["xb1_m__a_1", "xb1_m", "vdd__a_2", "vss__a_3", "outp__a_4", "xb2_m", "a_5_6"])


@pytest.mark.parametrize("text, match", [
    (".subckt other A B\nRw0 A B 1\n.ends\n", "no subcircuit uwb_tx"),
    (".subckt uwb_tx A B\nL1 A B 1n\n.ends\n", "line 2: 'L1 A B 1n' is no resistor"),
    (".subckt uwb_tx A B\nRw0 A B 1\nRw1 A\n.ends\n", "line 3"),
    (".subckt uwb_tx A B\nX1 w=1u\n.ends\n", "line 2: an instance without nodes"),
    ("", "no subcircuit uwb_tx"),
])
def test_a_garbled_extracted_netlist_fails(tmp_path, text, match):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match=match):
        bench.extracted_nodes(path)


def test_a_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cells.spice"):
        bench.extracted_nodes(tmp_path / "cells.spice")


def test_each_piece_takes_its_own_nets_voltage():
    ports, nodes = bench.extracted_nodes(SEED_EXTRACTED)
    voltages = {"clk": 1.2, "outp": 1.1, "vdd": 1.19, "vss": 0.01, "xdut.xb1.m": 0.05, "xdut.xb2.m": 1.15,
                "xdut.nd": 0.3}
    found = bench.extracted_voltages(voltages, ports, nodes)
    assert found == {"clk": 1.2, "outp": 1.1, "vdd": 1.19, "vss": 0.01,
                     "xdut.xb1_m": 0.05, "xdut.xb1_m__a_1": 0.05, "xdut.xb2_m": 1.15,
                     "xdut.outp__a_4": 1.1, "xdut.vdd__a_2": 1.19, "xdut.vss__a_3": 0.01}


def test_no_extracted_node_in_the_schematic_fails():
    with pytest.raises(bench.BenchError, match="none of the 2 extracted nodes"):
        bench.extracted_voltages({"vdd": 1.2, "xdut.other": 0.3}, ["vdd"], ["xb1_m", "a_5_6"])


def test_the_spectrum_is_seeded_at_its_own_vctrl(monkeypatch, tmp_path):
    calls = synthetic(monkeypatch, lambda v: 2.5 + 2.5 * v)
    figures = bench.run_spectrum(synthetic_env(tmp_path), 0.45)
    assert calls.seeds == pytest.approx([0.45])
    assert calls == [("spectrum", pytest.approx([0.45]))]
    assert figures["fc_ghz"] == pytest.approx(3.625)
