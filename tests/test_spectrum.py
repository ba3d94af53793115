"""Pulse spectrum: scaling against closed forms, band search, edges, sub-pulse count and file reading."""
import math
from pathlib import Path

import numpy as np
import pytest

from pyrite_sizer import spectrum
from pyrite_sizer.spectrum import SpectrumError

CASES = Path(__file__).parent / "cases"

T_FALL = 10e-9
AMPLITUDE = 0.25
SIGMA = 0.3e-9
F0 = 3.9e9
BIN = 1 / (spectrum.POINTS * spectrum.STEP)


def ngspice_steps(start, stop, seed=1):
    """Time points with uneven steps between 0.2 and 2 ps, as an adaptive transient writes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-12, 2e-12, int((stop - start) / 0.2e-12) + 10)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[: np.searchsorted(time, stop) + 1]


def tone(f0=F0, sigma=SIGMA, amplitude=AMPLITUDE, t_fall=T_FALL):
    """Gaussian-windowed tone centred 1.5 ns after the falling edge, in the middle of the window."""
    time = ngspice_steps(t_fall - 1e-9, t_fall + 4e-9)
    t0 = t_fall + 1.5e-9
    voltage = amplitude * np.exp(-((time - t0) ** 2) / (2 * sigma**2)) * np.cos(2 * np.pi * f0 * (time - t0))
    return time, voltage


def lobes(weights, width=120e-12, t_fall=T_FALL):
    """Half-sine sub-pulses of alternating sign, one per weight, starting at the falling edge."""
    time = t_fall - 1e-9 + 1e-12 * np.arange(5001)
    voltage = np.zeros_like(time)
    for k, weight in enumerate(weights):
        start = t_fall + k * width
        inside = (time >= start) & (time <= start + width)
        voltage[inside] = (-1) ** k * weight * np.sin(np.pi * (time[inside] - start) / width)
    return time, voltage


# closed form

def test_peak_energy_density_fc_and_bw3_match_the_gaussian_closed_form():
    time, voltage = tone()
    result = spectrum.spectrum(time, voltage, T_FALL)

    # |V(f)| = A s sqrt(2 pi) / 2 at f0, so ESD = 2 |V|^2 / 50 = pi A^2 s^2 / 50
    expected_peak = math.pi * AMPLITUDE**2 * SIGMA**2 / 50

    # ESD falls as exp(-4 pi^2 s^2 (f - f0)^2); 3 dB is a factor 10^0.3, a little less than 2
    expected_bw3 = math.sqrt(0.3 * math.log(10)) / (math.pi * SIGMA)

    assert np.max(result.esd) == pytest.approx(expected_peak, rel=0.01, abs=0)
    assert spectrum.centre_frequency(result.freq, result.psd) == pytest.approx(F0, rel=0.01)
    assert spectrum.bandwidth_3db(result.freq, result.psd) == pytest.approx(expected_bw3, rel=0.01)
    assert spectrum.peak(result.freq, result.psd)[1] == pytest.approx(F0, abs=BIN)


def test_esd_integral_equals_the_pulse_energy_from_the_time_samples():
    time, voltage = tone()
    result = spectrum.spectrum(time, voltage, T_FALL)
    start, stop = spectrum.window_bounds(T_FALL)

    from_spectrum = np.sum(result.esd) * BIN
    from_samples = spectrum.pulse_energy(time, voltage, start, stop)

    assert from_spectrum == pytest.approx(from_samples, rel=0.01, abs=0)
    assert from_samples == pytest.approx(AMPLITUDE**2 * SIGMA * math.sqrt(math.pi) / 2 / 50, rel=0.01, abs=0)


def test_psd_scaling_by_hand():
    # 1e-20 J/Hz at 1e6 pulses/s is 1e-14 W/Hz, so 1e-8 W in 1 MHz, 1e-5 mW, -50 dBm/MHz
    assert spectrum.psd_dbm(np.array([1e-20]), prf=1e6)[0] == pytest.approx(-50.0, abs=1e-9)

    # ten times the rate adds 10 dB
    assert spectrum.psd_dbm(np.array([1e-20]), prf=1e7)[0] == pytest.approx(-40.0, abs=1e-9)


def test_a_shift_smaller_than_a_bin_moves_fc_by_that_much():
    shift = 3e6
    assert shift < BIN
    base = spectrum.spectrum(*tone(F0), T_FALL)
    moved = spectrum.spectrum(*tone(F0 + shift), T_FALL)

    fc_base = spectrum.centre_frequency(base.freq, base.psd)
    fc_moved = spectrum.centre_frequency(moved.freq, moved.psd)
    assert fc_moved - fc_base == pytest.approx(shift, rel=0.2)


def test_summary_of_the_tone_gives_every_figure_as_a_float():
    time, voltage = tone()
    figures = spectrum.summary(time, voltage, T_FALL)

    assert set(figures) == {"sub_pulses", "fc_ghz", "bw3_mhz", "psd_peak_dbm", "psd_uwb_dbm", "psd_gps_dbm",
                            "energy_pj"}
    assert all(isinstance(value, float) for value in figures.values())
    assert figures["fc_ghz"] == pytest.approx(3.9, rel=0.01)
    peak_esd = math.pi * AMPLITUDE**2 * SIGMA**2 / 50
    assert figures["psd_peak_dbm"] == pytest.approx(10 * math.log10(1e6 * peak_esd * 1e6 / 1e-3), abs=0.05)
    assert figures["psd_uwb_dbm"] == pytest.approx(figures["psd_peak_dbm"], abs=1e-9)
    assert figures["psd_gps_dbm"] < figures["psd_peak_dbm"] - 60


# band search

BANDS = {"gps": (0.96e9, 1.61e9), "uwb": (3.1e9, 10.6e9)}


def two_peaks(first, second, at_first=1.2e9, at_second=4.0e9):
    freq = spectrum.frequencies()
    psd = np.full(freq.size, -150.0)
    psd[round(at_first / BIN)] = first
    psd[round(at_second / BIN)] = second
    return freq, psd


@pytest.mark.parametrize("order", [("gps", "uwb"), ("uwb", "gps")])
@pytest.mark.parametrize("higher", ["gps", "uwb"])
def test_worst_band_names_the_band_with_the_larger_maximum_in_either_order(order, higher):
    freq, psd = two_peaks(-60.0, -70.0) if higher == "gps" else two_peaks(-70.0, -60.0)
    bands = {name: BANDS[name] for name in order}

    name, value, at = spectrum.worst_band(freq, psd, bands)

    assert name == higher
    assert value == -60.0
    assert at == pytest.approx(1.2e9 if higher == "gps" else 4.0e9, abs=BIN)


@pytest.mark.parametrize("lower, upper", [(-60.0, -70.0), (-70.0, -60.0)])
def test_band_max_takes_the_larger_of_two_bins_in_either_order(lower, upper):
    freq, psd = two_peaks(lower, upper, at_first=4.0e9, at_second=6.0e9)
    value, at = spectrum.band_max(freq, psd, BANDS["uwb"])
    assert value == -60.0
    assert at == pytest.approx(4.0e9 if lower > upper else 6.0e9, abs=BIN)


@pytest.mark.parametrize("lower, upper", [(-60.0, -70.0), (-70.0, -60.0)])
def test_peak_takes_the_larger_of_two_bins_in_either_order(lower, upper):
    freq, psd = two_peaks(lower, upper)
    value, at = spectrum.peak(freq, psd)
    assert value == -60.0
    assert at == pytest.approx(1.2e9 if lower > upper else 4.0e9, abs=BIN)


def test_band_edges_on_a_bin_count_and_just_past_it_do_not():
    freq = spectrum.frequencies()
    k = 300
    psd = np.full(freq.size, -150.0)
    psd[k] = -50.0
    on_bin = k * BIN

    # lower edge
    assert spectrum.band_max(freq, psd, (on_bin, on_bin + 1e9))[0] == -50.0
    assert spectrum.band_max(freq, psd, (on_bin - 0.01 * BIN, on_bin + 1e9))[0] == -50.0
    assert spectrum.band_max(freq, psd, (on_bin + 0.01 * BIN, on_bin + 1e9))[0] == -150.0

    # upper edge
    assert spectrum.band_max(freq, psd, (on_bin - 1e9, on_bin))[0] == -50.0
    assert spectrum.band_max(freq, psd, (on_bin - 1e9, on_bin + 0.01 * BIN))[0] == -50.0
    assert spectrum.band_max(freq, psd, (on_bin - 1e9, on_bin - 0.01 * BIN))[0] == -150.0


@pytest.mark.parametrize("band", [(2e9, 1e9), (4.0e9 + 0.2 * BIN, 4.0e9 + 0.4 * BIN), (1e9, 600e9)])
def test_a_band_that_is_backwards_empty_or_beyond_the_spectrum_fails(band):
    freq, psd = two_peaks(-60.0, -70.0)
    with pytest.raises(SpectrumError):
        spectrum.band_max(freq, psd, band)


def test_worst_band_of_no_bands_fails():
    freq, psd = two_peaks(-60.0, -70.0)
    with pytest.raises(SpectrumError, match="no bands"):
        spectrum.worst_band(freq, psd, {})


# edges

def test_edges_are_interpolated_linearly_in_db_between_bins():
    freq = spectrum.frequencies()
    psd = np.full(freq.size, -100.0)
    psd[250:261] = -50.0
    psd[249] = -64.0
    psd[261] = -56.0

    low, high = spectrum.band_edges(freq, psd, 10.0)

    # -60 dB lies 10/14 of the way from bin 250 down to 249, and bin 261 at -56 dB is still inside
    assert low == pytest.approx((250 - 10 / 14) * BIN, rel=1e-12)
    assert high == pytest.approx((261 + 4 / 44) * BIN, rel=1e-12)


def test_edges_hold_only_the_contiguous_region_around_the_peak():
    freq = spectrum.frequencies()
    psd = np.full(freq.size, -100.0)
    psd[250:261] = -50.0
    psd[262:270] = -52.0
    low, high = spectrum.band_edges(freq, psd, 3.0)
    assert high < 261 * BIN


def test_a_spectrum_that_never_falls_10_db_fails():
    freq = spectrum.frequencies()
    psd = np.full(freq.size, -50.0)
    psd[300] = -45.0
    with pytest.raises(SpectrumError, match="within 10 dB"):
        spectrum.centre_frequency(freq, psd)


# sub-pulses

WEIGHTS = [0.4, 0.7, 0.9, 1.0, 1.0, 0.9, 0.7, 0.4]


def test_eight_weighted_sub_pulses_count_eight():
    time, voltage = lobes(WEIGHTS)
    assert spectrum.count_lobes(voltage) == 8
    assert spectrum.summary(time, voltage, T_FALL)["sub_pulses"] == 8


def test_eight_sub_pulses_of_120_ps_centre_near_4_2_ghz():
    time, voltage = lobes(WEIGHTS)
    figures = spectrum.summary(time, voltage, T_FALL)
    assert 0.9 * 4.17 < figures["fc_ghz"] < 4.17


@pytest.mark.parametrize("lost, count", [(0, 7), (3, 6), (7, 7)])
def test_a_lost_window_counts_fewer_than_eight(lost, count):
    # a window lost inside the pulse joins its two neighbours, which have one sign, into one excursion
    weights = list(WEIGHTS)
    weights[lost] = 0.0
    time, voltage = lobes(weights)
    assert spectrum.count_lobes(voltage) == count


def test_a_lost_window_is_measured_all_the_same():
    # a pulse with a window lost is a broken pulse, whose figures a fault must be caught by
    weights = list(WEIGHTS)
    weights[4] = 0.0
    time, voltage = lobes(weights)
    figures = spectrum.summary(time, voltage, T_FALL)
    whole = spectrum.summary(*lobes(WEIGHTS), T_FALL)
    assert figures["sub_pulses"] == 6
    assert all(math.isfinite(value) for value in figures.values())
    assert figures["energy_pj"] < whole["energy_pj"]


@pytest.mark.parametrize("last, count", [(0.19, 7), (0.21, 8)])
def test_a_sub_pulse_counts_only_above_20_percent_of_the_peak(last, count):
    time, voltage = lobes([1.0] * 7 + [last])
    assert spectrum.count_lobes(voltage) == count
    assert spectrum.summary(time, voltage, T_FALL)["sub_pulses"] == count


def test_a_zero_waveform_fails():
    time = T_FALL - 1e-9 + 1e-12 * np.arange(5001)
    with pytest.raises(SpectrumError, match="no pulse"):
        spectrum.summary(time, np.zeros_like(time), T_FALL)


# window

@pytest.mark.parametrize("past, passes", [(-0.1e-12, False), (0.1e-12, True)])
def test_a_waveform_must_reach_the_window_end(past, passes):
    time, voltage = tone()
    stop = spectrum.window_bounds(T_FALL)[1] + past
    keep = time < stop
    time = np.append(time[keep], stop)
    voltage = np.append(voltage[keep], 0.0)
    if passes:
        assert spectrum.resample(time, voltage, T_FALL)[0].size == 4001
    else:
        with pytest.raises(SpectrumError, match="before the window's end"):
            spectrum.resample(time, voltage, T_FALL)


@pytest.mark.parametrize("past, passes", [(0.1e-12, False), (-0.1e-12, True)])
def test_a_waveform_must_begin_by_the_window_start(past, passes):
    time, voltage = tone()
    start = spectrum.window_bounds(T_FALL)[0] + past
    keep = time > start
    time = np.insert(time[keep], 0, start)
    voltage = np.insert(voltage[keep], 0, 0.0)
    if passes:
        spectrum.resample(time, voltage, T_FALL)
    else:
        with pytest.raises(SpectrumError, match="after the window's start"):
            spectrum.resample(time, voltage, T_FALL)


def bursts(share):
    """A 1 ns burst in the flat part and a 0.25 ns burst in the leading taper with the given energy share."""
    picoseconds = np.arange(-100, 4101)
    time = spectrum.window_bounds(T_FALL)[0] + 1e-12 * picoseconds
    carrier = np.sin(2 * np.pi * picoseconds / 250)

    # both bursts hold whole periods, so their energies are 1000/2 and 250/2 times the squared amplitude
    taper_amplitude = math.sqrt(4 * share / (1 - share))
    voltage = np.where((picoseconds >= 1500) & (picoseconds < 2500), carrier, 0.0)
    voltage += np.where((picoseconds >= 50) & (picoseconds < 300), taper_amplitude * carrier, 0.0)
    return time, voltage


@pytest.mark.parametrize("share, passes", [(0.0101, False), (0.0099, True)])
def test_a_pulse_reaching_into_the_taper_by_more_than_1_percent_fails(share, passes):
    time, voltage = bursts(share)
    if passes:
        assert spectrum.spectrum(time, voltage, T_FALL).taper_share == pytest.approx(share, rel=1e-3)
    else:
        with pytest.raises(SpectrumError, match="taper"):
            spectrum.spectrum(time, voltage, T_FALL)


def test_the_tone_lies_in_the_flat_part():
    time, voltage = tone()
    assert spectrum.spectrum(time, voltage, T_FALL).taper_share < 1e-6


@pytest.mark.parametrize("change", ["nan", "backwards", "length"])
def test_a_bad_array_fails(change):
    time, voltage = tone()
    if change == "nan":
        voltage[100] = np.nan
    elif change == "backwards":
        time[100], time[101] = time[101], time[100]
    else:
        voltage = voltage[:-1]
    with pytest.raises(SpectrumError):
        spectrum.summary(time, voltage, T_FALL)


# files

TONE_FALL = 1e-9


def test_the_ngspice_tone_file_reads_both_columns_and_gives_the_closed_form():
    data = spectrum.read_wrdata(CASES / "spectrum_tone.txt")
    assert data.names == ["v(p)", "v(n)"]
    assert data.values.shape == (1008, 2)

    time, outp = spectrum.read_waveform(CASES / "spectrum_tone.txt", "v(p)", TONE_FALL)
    _, outn = spectrum.read_waveform(CASES / "spectrum_tone.txt", 1, TONE_FALL)
    result = spectrum.spectrum(time, outp - outn, TONE_FALL)

    # ngspice steps of 5 ps, interpolated linearly, are looser than the 1 % of the analytic tests
    assert np.max(result.esd) == pytest.approx(math.pi * AMPLITUDE**2 * SIGMA**2 / 50, rel=0.02, abs=0)
    assert spectrum.centre_frequency(result.freq, result.psd) == pytest.approx(F0, rel=0.01)


def test_a_missing_file_fails():
    with pytest.raises(SpectrumError, match="not found"):
        spectrum.read_waveform(CASES / "spectrum_missing.txt")


@pytest.mark.parametrize("name, message", [
    ("spectrum_garbled.txt", "line 17: not a number"),
    ("spectrum_nan.txt", "line 21: nan"),
    ("spectrum_backwards.txt", "line 13: time .* does not rise"),
    ("spectrum_cut.txt", "line 25: 1 fields, expected 2"),
])
def test_a_broken_file_fails_naming_its_line(name, message):
    with pytest.raises(SpectrumError, match=f"{name} {message}"):
        spectrum.read_waveform(CASES / name)


def test_a_truncated_file_fails_the_window():
    with pytest.raises(SpectrumError, match="spectrum_truncated.txt line 609: data end at 3.0000 ns"):
        spectrum.read_waveform(CASES / "spectrum_truncated.txt", 0, TONE_FALL)


def test_repeated_time_columns_must_agree():
    with pytest.raises(SpectrumError, match="spectrum_skewed.txt line 6: time column 3 differs"):
        spectrum.read_wrdata(CASES / "spectrum_skewed.txt")


def test_several_columns_without_a_header_fail():
    with pytest.raises(SpectrumError, match="spectrum_headless.txt: 4 columns without the header"):
        spectrum.read_wrdata(CASES / "spectrum_headless.txt")


def test_a_single_value_column_without_a_header_reads():
    time, voltage = spectrum.read_waveform(CASES / "spectrum_single.txt")
    assert time.size == voltage.size == 29
    assert time[1] == pytest.approx(5e-14, rel=1e-9, abs=0)


def test_a_named_column_needs_a_header_that_holds_it():
    with pytest.raises(SpectrumError, match="no column v\\(outp\\)"):
        spectrum.read_waveform(CASES / "spectrum_tone.txt", "v(outp)")
