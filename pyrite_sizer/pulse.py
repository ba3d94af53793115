"""Idealised port waveform of the transmitter, from which the sizing model takes its fc.

Eight windows of one stage delay each, of alternating sign and weighted amplitude, pass a
first-order RC, so every edge settles as 1 - exp(-t / tau). The spectrum code of the benches then
reads fc from this waveform exactly as it does from a simulated pulse.
"""
import math

import numpy as np

from . import spectrum

WINDOWS = 8
TAU_PS = 20.0
STEP_PS = 0.25
T_FALL = 1e-9

# first window's start after the clock's falling edge begins, about the input buffer's delay
START_PS = 50.0

# peak port voltage of the widest window, as a fraction of VDD; fc does not depend on it
SWING = 0.2

# grid margin beyond the spectrum's window on each side
MARGIN = 0.1e-9


class PulseError(ValueError):
    pass


def window_weights(weights):
    """The eight window weights: four mirrored about the middle, or all eight as given."""
    try:
        values = [float(w) for w in weights]
    except (TypeError, ValueError):
        raise PulseError(f"weights {weights!r} are not a list of numbers") from None
    if len(values) == WINDOWS // 2:
        values = values + values[::-1]
    if len(values) != WINDOWS:
        raise PulseError(f"{len(values)} weights, expected {WINDOWS // 2} or {WINDOWS}")
    if not all(math.isfinite(w) and 0 < w <= 1 for w in values):
        raise PulseError(f"weights {values} must lie in (0, 1], fractions of the widest stack")
    return np.array(values)


def edges(t_stage_ps, weights, vdd, t_fall=T_FALL, start_ps=START_PS, swing=SWING):
    """Times and heights of the nine steps that bound the eight windows."""
    t_stage = float(t_stage_ps)
    if not (math.isfinite(t_stage) and t_stage > 0):
        raise PulseError(f"t_stage {t_stage_ps!r} ps is not a positive number")
    if not (math.isfinite(vdd) and vdd > 0):
        raise PulseError(f"vdd {vdd!r} is not a positive number")
    signs = (-1.0) ** np.arange(WINDOWS)
    levels = swing * vdd * signs * window_weights(weights)
    heights = np.diff(np.concatenate(([0.0], levels, [0.0])))
    times = t_fall + (start_ps + t_stage * np.arange(WINDOWS + 1)) * 1e-12
    return times, heights


def model_pulse(t_stage_ps, weights, vdd, t_fall=T_FALL, tau_ps=TAU_PS, start_ps=START_PS,
                step_ps=STEP_PS, swing=SWING):
    """Time and port voltage of the idealised pulse, on a uniform grid around the spectrum's window."""
    if not (math.isfinite(tau_ps) and tau_ps >= 0):
        raise PulseError(f"tau {tau_ps!r} ps is not a number of zero or more")
    times, heights = edges(t_stage_ps, weights, vdd, t_fall, start_ps, swing)
    start, stop = spectrum.window_bounds(t_fall)
    step = step_ps * 1e-12
    time = np.arange(start - MARGIN, stop + MARGIN + step / 2, step)

    voltage = np.zeros_like(time)
    tau = tau_ps * 1e-12
    for at, height in zip(times, heights):
        after = time >= at
        if tau > 0:
            voltage[after] += height * (1 - np.exp(-(time[after] - at) / tau))
        else:
            voltage[after] += height
    return time, voltage


def model_fc(t_stage_ps, weights, vdd, t_fall=T_FALL, **options):
    """Spectral fc in GHz of the idealised pulse, by the benches' own spectrum code."""
    time, voltage = model_pulse(t_stage_ps, weights, vdd, t_fall, **options)
    return spectrum.summary(time, voltage, t_fall, source=f"model pulse at t_stage {float(t_stage_ps):g} ps")["fc_ghz"]
