# ---------------------------------------------------------------------------
# eye.py   Vertical eye opening of a PRBS record
# ---------------------------------------------------------------------------
"""Eye opening at the best sampling phase, measured on one whole pattern after a first one.

The opening is the lowest sample of the ones minus the highest sample of the zeros, over the difference of
their means. The measurement is refused when the mean over one whole pattern moves by more than 1 % of that
difference per pattern, which the record shows as a change between windows half a pattern apart.
"""

import math

import numpy as np

DRIFT_LIMIT = 0.01
PHASES      = 64


def prbs7(length, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, first bit first."""
    state, bits = seed & 0x7F, []
    if state == 0:
        raise ValueError("PRBS7 seed must be nonzero")
    for _ in range(length):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


class EyeError(ValueError):
    """The record can't give an eye: too short, garbled, or its baseline drifts."""


def samples_at(time, wave, first, bit_time, count, offset):
    """Samples at first + offset + k * bit_time for k in range(count)."""
    instants = first + offset + bit_time * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise EyeError("the sampling instants fall outside the record")
    return np.interp(instants, time, wave)


def opening(samples, bits):
    ones = samples[np.asarray(bits) == 1]
    zeros = samples[np.asarray(bits) == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise EyeError("the pattern needs ones and zeros")
    spread = abs(np.mean(ones) - np.mean(zeros))
    if spread == 0:
        return -math.inf
    return (np.min(ones) - np.max(zeros)) / spread


def window_mean(time, wave, begin, end):
    if begin < time[0] or end > time[-1]:
        raise EyeError("the record does not cover the baseline windows")
    grid = np.linspace(begin, end, 4097)
    return float(np.mean(np.interp(grid, time, wave)))


def baseline_drift(time, wave, first_sample, pattern_time, spread):
    """Change of the mean over one whole pattern, between windows half a pattern apart, per pattern.

    The windows start half a pattern before the first sample and at it. Over whole patterns the mean of a
    settled record is the same whatever its ISI, so any change is drift.
    """
    early = window_mean(time, wave, first_sample - pattern_time / 2, first_sample + pattern_time / 2)
    late = window_mean(time, wave, first_sample, first_sample + pattern_time)
    return 2 * abs(late - early) / spread if spread else math.inf


def measure(time, wave, bits, bit_time, start, latencies=range(0, 8)):
    """(opening, best offset in s, latency in bits, drift) over the pattern that begins at start.

    bits is the pattern as sent. Every latency of whole bits and every phase within a bit is tried, and
    the best opening is kept. Polarity is never flipped, so an inverted record gives a negative opening.
    """
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if len(time) != len(wave) or len(time) < 8 or not np.all(np.isfinite(wave)) or np.any(np.diff(time) <= 0):
        raise EyeError("the record is garbled")
    count = len(bits)
    best = None
    for latency in latencies:
        for step in range(PHASES):
            offset = (latency + step / PHASES) * bit_time
            try:
                samples = samples_at(time, wave, start, bit_time, count, offset)
            except EyeError:
                continue
            value = opening(samples, bits)
            if best is None or value > best[0]:
                best = (value, offset, latency, samples)
    if best is None:
        raise EyeError("the record does not cover the measured pattern")
    value, offset, latency, samples = best
    spread = abs(np.mean(samples[np.asarray(bits) == 1]) - np.mean(samples[np.asarray(bits) == 0]))
    drift = baseline_drift(time, wave, start + offset, count * bit_time, spread)
    if drift > DRIFT_LIMIT:
        raise EyeError(f"baseline drifts by {100 * drift:.2f} % of the level difference")
    return value, offset, latency, drift


def slicer_errors(time, decision, instants, bits):
    """Decisions that differ from bits, read at the instants from a differential decision (one above zero)."""
    time, decision = np.asarray(time, dtype=float), np.asarray(decision, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(time) != len(decision) or len(time) < 2 or not np.all(np.isfinite(decision)) or np.any(np.diff(time) <= 0):
        raise EyeError("the decision record is garbled")
    if len(instants) != len(bits) or len(bits) == 0:
        raise EyeError("every bit needs one read instant")
    if np.min(instants) < time[0] or np.max(instants) > time[-1]:
        raise EyeError("the read instants fall outside the record")
    read = np.interp(instants, time, decision) > 0
    return int(np.sum(read != (np.asarray(bits) == 1)))
