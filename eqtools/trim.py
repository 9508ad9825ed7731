# ---------------------------------------------------------------------------
# trim.py   Production trim search for f0
# ---------------------------------------------------------------------------
"""Tester search for the f0 trim code.

At boost code 0 a 30 MHz tone is applied and the phase of the output pins against the input pins is taken
from the waveforms. The buffer's own phase at 30 MHz is subtracted, and the 5-bit trim code is found by
successive approximation for -90 degrees, then the nearer of the two codes around the crossing is kept.
"""

import math

import numpy as np

TONE_HZ         = 30e6
TARGET_DEG      = -90.0
TRIM_BITS       = 5
SETTLE_PERIODS  = 10
MEASURE_PERIODS = 5

# Phase of eq_buf from n2 to the pins at 30 MHz, from its block run at tt with the slicer load
# (buffer bench, benches/buffer_phase.sp, -1.182 deg). It is one constant for every part and corner.
BUFFER_PHASE_DEG = -1.18


def tone_phase_deg(time, stimulus, response, frequency=TONE_HZ, periods=MEASURE_PERIODS):
    """Phase of response against stimulus at frequency, over the last whole periods of the record, in (-180, 180]."""
    time, stimulus, response = (np.asarray(array, dtype=float) for array in (time, stimulus, response))
    if not (len(time) == len(stimulus) == len(response)) or len(time) < 16:
        raise ValueError("waveforms of unequal or too short length")
    period = 1.0 / frequency
    start = time[-1] - periods * period
    if start < time[0]:
        raise ValueError(f"the record is shorter than {periods} periods")
    grid = np.linspace(start, time[-1], periods * 64, endpoint=False)
    phasors = []
    for wave in (stimulus, response):
        samples = np.interp(grid, time, wave)
        phasor = np.mean(samples * np.exp(-2j * math.pi * frequency * grid))
        if not np.isfinite(phasor) or abs(phasor) < 1e-9:
            raise ValueError("no tone in the waveform")
        phasors.append(phasor)
    return wrap_deg(math.degrees(np.angle(phasors[1] / phasors[0])))


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0 if (angle + 180.0) % 360.0 != 0 else 180.0


def corrected_phase_deg(pin_phase_deg, buffer_phase_deg=BUFFER_PHASE_DEG):
    return wrap_deg(pin_phase_deg - buffer_phase_deg)


def search(phase_of_code, bits=TRIM_BITS, target=TARGET_DEG):
    """The trim code whose corrected phase is nearest target, and the phases measured on the way.

    Phase at the tone rises with the code (more gm, higher f0). Successive approximation finds the
    highest code still at or below target, then the nearer of it and the next code is kept.
    """
    measured = {}

    def phase(code):
        if code not in measured:
            value = phase_of_code(code)
            if value is None or not math.isfinite(value):
                raise ValueError(f"no phase at trim code {code}")
            measured[code] = value
        return measured[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if phase(trial) <= target:
            code = trial
    top = (1 << bits) - 1
    candidates = [code] + ([code + 1] if code < top else [])
    if code == 0 and phase(0) > target:
        candidates = [0]
    best = min(candidates, key=lambda one: (abs(phase(one) - target), one))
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
