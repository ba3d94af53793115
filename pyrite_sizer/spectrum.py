"""Spectrum of one transmitter pulse, as the benches and the sizing model measure it.

The port voltage v(OUTP) - v(OUTN) is resampled onto a 1 ps grid over a 4 ns window that starts
0.5 ns before the falling clock edge, tapered by a Tukey window and zero-padded to 2^16 points.
The one-sided energy spectral density into 50 ohm, times the pulse rate, gives the average PSD in
dBm/MHz, from which we take the band maxima, the peak, fc (midpoint of the -10 dB edges) and bw3.
The sub-pulses are counted on the same window, and a pulse that lost one is measured all the same.
"""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal.windows import tukey

STEP = 1e-12
WINDOW = 4e-9
LEAD = 0.5e-9
POINTS = 2**16
LOAD = 50.0
PRF = 1e6

# The window tapers over 0.4 ns at each end, so its flat part runs from 0.1 ns before the falling
# clock edge to 3.1 ns after it. That holds the 1 ns clock edge, the input buffer's delay, the eight
# windows of at most 1.2 ns and the ringing after them.
TAPER = 0.2
TAPER_LIMIT = 0.01

LOBE_THRESHOLD = 0.2

UWB_BAND = (3.1e9, 10.6e9)
GPS_BAND = (0.96e9, 1.61e9)

# Time points this close to the window's ends count as on them, for the rounding of printed times.
TIME_TOLERANCE = 1e-15

# A band edge within this fraction of a bin from a bin counts as on it.
EDGE_TOLERANCE = 1e-6


class SpectrumError(Exception):
    pass


class WindowCutError(SpectrumError):
    """The pulse outgrows the window: too much of its energy lies in the taper."""


# waveform files

@dataclass
class Wrdata:
    time: np.ndarray
    values: np.ndarray
    names: list | None
    lines: np.ndarray
    source: str


def _number(field, source, number, line):
    try:
        value = float(field)
    except ValueError:
        raise SpectrumError(f"{source} line {number}: not a number in: {line.strip()[:80]}") from None
    if not math.isfinite(value):
        raise SpectrumError(f"{source} line {number}: {field} in: {line.strip()[:80]}")
    return value


def _is_header(fields):
    try:
        [float(field) for field in fields]
    except ValueError:
        return True
    return False


def read_wrdata(path):
    """Read an ngspice wrdata file of a transient: time and one or more value columns.

    wrdata repeats the time column before every value unless wr_singlescale is set, and writes a
    header of vector names when wr_vecnames is set. Both layouts are accepted, but more than one
    value column needs the header to tell them apart. Anything else fails.
    """
    path = Path(path)
    source = str(path)
    if not path.is_file():
        raise SpectrumError(f"{source}: waveform file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"{source}: cannot be read ({error})") from None
    lines = text.splitlines()
    if not lines:
        raise SpectrumError(f"{source}: empty")

    # header
    names = None
    first = 1
    if _is_header(lines[0].split()):
        names = lines[0].split()
        first = 2
        if len(names) < 2 or names[0] != "time":
            raise SpectrumError(f"{source} line 1: header is not time and values: {lines[0].strip()[:80]}")

    # rows
    rows, numbers = [], []
    width = len(names) if names else None
    for number, line in enumerate(lines[first - 1:], first):
        fields = line.split()
        if not fields:
            raise SpectrumError(f"{source} line {number}: empty line")
        if width is None:
            width = len(fields)
            if width < 2:
                raise SpectrumError(f"{source} line {number}: a single column, no values: {line.strip()[:80]}")
        if len(fields) != width:
            raise SpectrumError(
                f"{source} line {number}: {len(fields)} fields, expected {width}: {line.strip()[:80]}")
        rows.append([_number(field, source, number, line) for field in fields])
        numbers.append(number)
    if len(rows) < 2:
        raise SpectrumError(f"{source}: {len(rows)} data line, too short for a waveform")
    data = np.array(rows)
    numbers = np.array(numbers)

    # column layout
    if names:
        paired = width % 2 == 0 and all(name == "time" for name in names[::2])
        if not paired and "time" in names[1:]:
            raise SpectrumError(f"{source} line 1: time columns out of place: {lines[0].strip()[:80]}")
    elif width == 2:
        paired = True
    else:
        raise SpectrumError(f"{source}: {width} columns without the header of wr_vecnames, so the layout is unknown")
    if paired:
        for k in range(2, width, 2):
            differ = np.nonzero(data[:, k] != data[:, 0])[0]
            if differ.size:
                raise SpectrumError(
                    f"{source} line {numbers[differ[0]]}: time column {k + 1} differs from column 1")
        values = data[:, 1::2]
        names = names[1::2] if names else None
    else:
        values = data[:, 1:]
        names = names[1:] if names else None

    # time order
    time = data[:, 0]
    backwards = np.nonzero(np.diff(time) <= 0)[0]
    if backwards.size:
        k = backwards[0] + 1
        raise SpectrumError(
            f"{source} line {numbers[k]}: time {time[k]:.9g} s does not rise past {time[k - 1]:.9g} s")
    return Wrdata(time, values, names, numbers, source)


def read_waveform(path, column=0, t_fall=None):
    """One value column of a wrdata file, by index or name; with t_fall, checked to cover the window."""
    data = read_wrdata(path)
    if isinstance(column, str):
        if data.names is None:
            raise SpectrumError(f"{data.source}: no header, so no column named {column}")
        if column not in data.names:
            raise SpectrumError(f"{data.source}: no column {column} among {', '.join(data.names)}")
        column = data.names.index(column)
    if not 0 <= column < data.values.shape[1]:
        raise SpectrumError(f"{data.source}: no value column {column}, it has {data.values.shape[1]}")

    if t_fall is not None:
        start, stop = window_bounds(t_fall)
        if data.time[0] > start + TIME_TOLERANCE:
            raise SpectrumError(
                f"{data.source} line {data.lines[0]}: data begin at {data.time[0] * 1e9:.4f} ns, "
                f"after the window's start at {start * 1e9:.4f} ns")
        if data.time[-1] < stop - TIME_TOLERANCE:
            raise SpectrumError(
                f"{data.source} line {data.lines[-1]}: data end at {data.time[-1] * 1e9:.4f} ns, "
                f"before the window's end at {stop * 1e9:.4f} ns")
    return data.time, data.values[:, column]


# window and resampling

def window_bounds(t_fall):
    start = t_fall - LEAD
    return start, start + WINDOW


def window_grid(t_fall):
    count = round(WINDOW / STEP) + 1
    return t_fall - LEAD + STEP * np.arange(count)


def check_waveform(time, voltage, source="waveform"):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or voltage.ndim != 1 or time.size != voltage.size:
        raise SpectrumError(f"{source}: time and voltage must be 1-D arrays of one length, "
                            f"not {time.shape} and {voltage.shape}")
    if time.size < 2:
        raise SpectrumError(f"{source}: {time.size} samples, too short for a waveform")
    bad = np.nonzero(~np.isfinite(time) | ~np.isfinite(voltage))[0]
    if bad.size:
        raise SpectrumError(f"{source} sample {bad[0]}: not finite ({time[bad[0]]}, {voltage[bad[0]]})")
    backwards = np.nonzero(np.diff(time) <= 0)[0]
    if backwards.size:
        k = backwards[0] + 1
        raise SpectrumError(f"{source} sample {k}: time {time[k]:.9g} s does not rise past {time[k - 1]:.9g} s")
    return time, voltage


def resample(time, voltage, t_fall, source="waveform"):
    """The waveform on the uniform 1 ps grid of the window; it must cover the whole window."""
    time, voltage = check_waveform(time, voltage, source)
    start, stop = window_bounds(t_fall)
    if time[0] > start + TIME_TOLERANCE:
        raise SpectrumError(
            f"{source}: data begin at {time[0] * 1e9:.4f} ns, after the window's start at {start * 1e9:.4f} ns")
    if time[-1] < stop - TIME_TOLERANCE:
        raise SpectrumError(
            f"{source}: data end at {time[-1] * 1e9:.4f} ns, before the window's end at {stop * 1e9:.4f} ns")
    grid = window_grid(t_fall)
    return grid, np.interp(grid, time, voltage)


def taper(count, fraction=TAPER):
    return tukey(count, fraction)


def taper_share(voltage, fraction=TAPER):
    """Share of the window's energy that lies where the taper is below one."""
    weights = taper(voltage.size, fraction)
    energy = np.sum(voltage**2)
    if energy == 0:
        raise SpectrumError("no pulse in the window: the port voltage is zero throughout")
    return float(np.sum(voltage[weights < 1 - 1e-12] ** 2) / energy)


# spectrum

def frequencies(points=POINTS, step=STEP):
    return np.fft.rfftfreq(points, step)


def energy_density(voltage, step=STEP, points=POINTS, load=LOAD):
    """One-sided energy spectral density in J/Hz of a uniformly sampled voltage across the load."""
    spectrum = step * np.fft.rfft(voltage, n=points)
    density = 2 * np.abs(spectrum) ** 2 / load

    # DC and the Nyquist bin have no negative-frequency image, so they are not doubled.
    density[0] /= 2
    if points % 2 == 0:
        density[-1] /= 2
    return density


def psd_dbm(density, prf=PRF):
    """Average PSD in dBm/MHz of a pulse train at rate prf, from the energy spectral density."""
    watts_per_mhz = prf * np.asarray(density, dtype=float) * 1e6
    with np.errstate(divide="ignore"):
        return 10 * np.log10(watts_per_mhz / 1e-3)


@dataclass
class Spectrum:
    freq: np.ndarray
    esd: np.ndarray
    psd: np.ndarray
    time: np.ndarray
    voltage: np.ndarray
    taper_share: float


def spectrum(time, voltage, t_fall, prf=PRF, source="waveform"):
    grid, resampled = resample(time, voltage, t_fall, source)

    # taper check
    share = taper_share(resampled)
    if share > TAPER_LIMIT:
        raise WindowCutError(
            f"{source}: {share:.1%} of the pulse's energy lies in the window's taper, more than "
            f"{TAPER_LIMIT:.0%}, so the window would cut the pulse")

    density = energy_density(resampled * taper(resampled.size))
    return Spectrum(frequencies(), density, psd_dbm(density, prf), grid, resampled, share)


# band maxima

def band_max(freq, psd, band):
    """Largest PSD over every bin within the band, edges included, and its frequency."""
    low, high = band
    if not low <= high:
        raise SpectrumError(f"band {low:g} to {high:g} Hz runs backwards")
    tolerance = EDGE_TOLERANCE * (freq[1] - freq[0])
    if high > freq[-1] + tolerance or low < freq[0] - tolerance:
        raise SpectrumError(f"band {low:g} to {high:g} Hz reaches beyond the spectrum's {freq[-1]:g} Hz")
    inside = np.nonzero((freq >= low - tolerance) & (freq <= high + tolerance))[0]
    if not inside.size:
        raise SpectrumError(f"band {low:g} to {high:g} Hz holds no bin")
    k = inside[np.argmax(psd[inside])]
    return float(psd[k]), float(freq[k])


def worst_band(freq, psd, bands):
    """The band, of a mapping of names to (low, high), with the largest PSD: name, PSD, frequency."""
    if not bands:
        raise SpectrumError("no bands given")
    worst = None
    for name, band in bands.items():
        value, at = band_max(freq, psd, band)
        if worst is None or value > worst[1]:
            worst = (name, value, at)
    return worst


# peak, fc and bw3

def peak(freq, psd):
    """Largest PSD above DC and its frequency."""
    k = 1 + int(np.argmax(psd[1:]))
    return float(psd[k]), float(freq[k])


def band_edges(freq, psd, drop_db):
    """Edges of the contiguous band around the peak within drop_db of it, interpolated in dB."""
    k = 1 + int(np.argmax(psd[1:]))
    level = psd[k] - drop_db

    below = np.nonzero(psd[:k] < level)[0]
    above = np.nonzero(psd[k + 1:] < level)[0]
    if not below.size:
        raise SpectrumError(f"the spectrum stays within {drop_db:g} dB of its peak down to DC")
    if not above.size:
        raise SpectrumError(f"the spectrum stays within {drop_db:g} dB of its peak up to {freq[-1]:g} Hz")

    def crossing(inside, outside):
        fraction = (psd[inside] - level) / (psd[inside] - psd[outside])
        return freq[inside] + fraction * (freq[outside] - freq[inside])

    outside_low = below[-1]
    outside_high = k + 1 + above[0]
    return float(crossing(outside_low + 1, outside_low)), float(crossing(outside_high - 1, outside_high))


def centre_frequency(freq, psd):
    low, high = band_edges(freq, psd, 10.0)
    return (low + high) / 2


def bandwidth_3db(freq, psd):
    low, high = band_edges(freq, psd, 3.0)
    return high - low


# sub-pulses, eight in a whole pulse

def count_lobes(voltage, threshold=LOBE_THRESHOLD):
    """Alternating-sign excursions of the voltage beyond threshold times its peak magnitude."""
    voltage = np.asarray(voltage, dtype=float)
    if not voltage.size or not np.all(np.isfinite(voltage)):
        raise SpectrumError("port voltage is empty or not finite")
    magnitude = np.max(np.abs(voltage))
    if magnitude == 0:
        raise SpectrumError("no pulse in the window: the port voltage is zero throughout")
    signs = np.sign(voltage[np.abs(voltage) > threshold * magnitude])
    return 1 + int(np.count_nonzero(np.diff(signs)))


# energy

def pulse_energy(time, voltage, start=None, stop=None, load=LOAD, source="waveform"):
    """Energy into the load, the integral of v^2 / R over the samples between start and stop."""
    time, voltage = check_waveform(time, voltage, source)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if start < time[0] - TIME_TOLERANCE or stop > time[-1] + TIME_TOLERANCE or not start < stop:
        raise SpectrumError(f"{source}: energy interval {start:.9g} to {stop:.9g} s not within the data")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(times, time, voltage)
    return float(np.trapezoid(values**2, times) / load)


# figures

def summary(time, voltage, t_fall, prf=PRF, source="waveform"):
    """The bench figures of one pulse, a broken one too; a waveform that the window cuts raises SpectrumError."""
    result = spectrum(time, voltage, t_fall, prf, source)
    start, stop = window_bounds(t_fall)
    return {
        "sub_pulses": float(count_lobes(result.voltage)),
        "fc_ghz": centre_frequency(result.freq, result.psd) / 1e9,
        "bw3_mhz": bandwidth_3db(result.freq, result.psd) / 1e6,
        "psd_peak_dbm": peak(result.freq, result.psd)[0],
        "psd_uwb_dbm": band_max(result.freq, result.psd, UWB_BAND)[0],
        "psd_gps_dbm": band_max(result.freq, result.psd, GPS_BAND)[0],
        "energy_pj": pulse_energy(time, voltage, start, stop, source=source) * 1e12,
    }
