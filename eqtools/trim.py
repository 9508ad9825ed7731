# ---------------------------------------------------------------------------
# trim.py   Production trim search for f0
# ---------------------------------------------------------------------------
"""Tester search for the f0 trim code.

At boost code 0 a 30 MHz tone is applied and the phase of the output pins against the input pins is taken
from the waveforms. The buffer's own phase at 30 MHz is subtracted, and the 5-bit trim code is found by a
search for -90 degrees that steps by the phase per code, then the nearer of the two codes around the
crossing is kept.
"""

import math

import numpy as np

TONE_HZ         = 30e6
TARGET_DEG      = -90.0
TRIM_BITS       = 5
MEASURE_PERIODS = 5
SETTLE_PERIODS  = 3
WINDOW_PERIODS  = 2
SETTLED_DEG     = 0.05

# Phase per trim code near -90 deg at tt (trim bench, codes 15 and 16: 1.96 deg), the first guess of
# the search. Its own measured slope takes over after the second tone.
STEP_DEG = 2.0

# Phase of eq_buf from n2 to the pins at 30 MHz, from its block run at tt with the slicer load
# (buffer bench, `signoff sim signoff/boost.toml buffer --corner tt`: -1.323 deg at trim 0 and 31,
# native followers). It is one constant for every part and corner.
BUFFER_PHASE_DEG = -1.32


def tone_phase_deg(time, stimulus, response, frequency=TONE_HZ, periods=MEASURE_PERIODS, end=None):
    """Phase of response against stimulus at frequency, over whole periods up to end (default: the
    end of the record), in (-180, 180]."""
    time, stimulus, response = (np.asarray(array, dtype=float) for array in (time, stimulus, response))
    if not (len(time) == len(stimulus) == len(response)) or len(time) < 16:
        raise ValueError("waveforms of unequal or too short length")
    period = 1.0 / frequency
    end = time[-1] if end is None else min(end, time[-1])
    start = end - periods * period
    if start < time[0] - 1e-6 * period:
        raise ValueError(f"the record is shorter than {periods} periods")
    grid = np.linspace(start, end, periods * 64, endpoint=False)
    phasors = []
    for wave in (stimulus, response):
        samples = np.interp(grid, time, wave)
        phasor = np.mean(samples * np.exp(-2j * math.pi * frequency * grid))
        if not np.isfinite(phasor) or abs(phasor) < 1e-9:
            raise ValueError("no tone in the waveform")
        phasors.append(phasor)
    return wrap_deg(math.degrees(np.angle(phasors[1] / phasors[0])))


def settled_phase_deg(time, stimulus, response, frequency=TONE_HZ, periods=WINDOW_PERIODS, tolerance=SETTLED_DEG):
    """Phase over the last periods of the record, once the periods before them agree within tolerance.

    A response still settling raises ValueError, so a short record never gives a phase silently.
    """
    last = tone_phase_deg(time, stimulus, response, frequency, periods)
    earlier = tone_phase_deg(time, stimulus, response, frequency, periods, end=float(np.asarray(time)[-1]) - periods / frequency)
    if abs(wrap_deg(last - earlier)) > tolerance:
        raise ValueError(f"the phase moved by {wrap_deg(last - earlier):.3f} deg over the last {periods} periods, "
                         f"more than {tolerance} deg: the tone has not settled")
    return last


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0 if (angle + 180.0) % 360.0 != 0 else 180.0


def corrected_phase_deg(pin_phase_deg, buffer_phase_deg=BUFFER_PHASE_DEG):
    return wrap_deg(pin_phase_deg - buffer_phase_deg)


def search(phase_of_code, bits=TRIM_BITS, target=TARGET_DEG, step=STEP_DEG):
    """The trim code whose corrected phase is nearest target, and the phases measured on the way.

    Phase at the tone rises with the code (more gm, higher f0). The search keeps the codes known to lie
    at or below target and above it, and steps from mid code by the phase still missing over the phase
    per code (step until two codes are measured, then their own slope), usually three or four tones.
    Each step narrows that range by at least one code, and after bits - 1 predicted steps the rest is
    halved, so a misleading slope costs at most 2 bits tones. The nearer of the two codes around the
    crossing is kept.
    """
    measured = {}

    def phase(code):
        if code not in measured:
            value = phase_of_code(code)
            if value is None or not math.isfinite(value):
                raise ValueError(f"no phase at trim code {code}")
            measured[code] = value
        return measured[code]

    top = (1 << bits) - 1
    low, high = -1, top + 1
    code, last = 1 << (bits - 1), None
    for attempt in range(2 * bits):
        value = phase(code)
        if value <= target:
            low = code
        else:
            high = code
        if high - low <= 1:
            break
        slope = step
        if last is not None and last != code and (measured[code] - measured[last]) / (code - last) > 0:
            slope = (measured[code] - measured[last]) / (code - last)
        guess = code + round((target - value) / slope) if attempt < bits - 1 else (low + high) // 2
        last, code = code, min(max(guess, low + 1), high - 1)
    else:
        raise ValueError(f"the search left codes {low} to {high} open after {len(measured)} tones")
    if low < 0:
        return 0, measured
    if high > top:
        return top, measured
    best = min((low, high), key=lambda one: (abs(phase(one) - target), one))
    return best, measured


# ---------------------------------------------------------------------------
# Figures of the trim bench
# ---------------------------------------------------------------------------

def f0_from_phase(frequencies, phases_deg, target=TARGET_DEG):
    """Frequency where the phase crosses target (phase falling with frequency), and Q from the slope there."""
    frequencies, phases = np.asarray(frequencies, dtype=float), np.unwrap(np.radians(phases_deg))
    target_rad = math.radians(target)
    shift = np.round((phases[0] - 0.0) / (2 * math.pi)) * 2 * math.pi
    phases = phases - shift
    below = np.nonzero((phases[:-1] > target_rad) & (phases[1:] <= target_rad))[0]
    if len(below) == 0:
        raise ValueError("the phase never crosses the target")
    k = below[0]
    share = (phases[k] - target_rad) / (phases[k] - phases[k + 1])
    f0 = frequencies[k] * (frequencies[k + 1] / frequencies[k]) ** share
    slope = (phases[k + 1] - phases[k]) / (frequencies[k + 1] - frequencies[k])
    return f0, -f0 * slope / 2.0


def smallest_step(values):
    """The least rise from one code to the next (the worst step of a monotonic sequence)."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise ValueError("need two or more finite values")
    return min(later - earlier for earlier, later in zip(values, values[1:]))


def worst_error(values, nominal):
    """The value farthest from nominal, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("need finite values")
    return max(values, key=lambda value: (abs(value - nominal), value)) - nominal
