# ---------------------------------------------------------------------------
# test_eye.py   Eye measurement on known records
# ---------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from eqtools import eye, waveform

CASES = pathlib.Path(__file__).parent / "cases"
BIT = 25e-9


def record(bits, levels=(-0.1, 0.1), delay=3.3 * BIT, isi=0.0, drift=0.0, step=0.25e-9):
    """NRZ with a first-order smear: each sample moves toward the level, plus isi times the previous bit."""
    time = np.arange(0, (len(bits) + 8) * BIT, step)
    index = np.clip(((time - delay) // BIT).astype(int), 0, len(bits) - 1)
    levels = np.array(levels)
    wave = levels[np.asarray(bits)[index]].astype(float)
    previous = np.asarray(bits)[np.clip(index - 1, 0, len(bits) - 1)]
    wave += isi * (2 * previous - 1)
    wave += drift * time / time[-1]
    return time, wave


def test_prbs7_has_period_127_and_balance():
    bits = eye.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_known_eye():
    bits = eye.prbs7(254)
    time, wave = record(bits, isi=0.02)
    value, offset, latency, drift = eye.measure(time, wave, bits[127:], BIT, start=127 * BIT)
    # ones span 0.1 +- 0.02 and zeros -0.1 +- 0.02 about means of +-0.1, so (0.08 + 0.08) / 0.2
    assert value == pytest.approx(0.8, abs=0.01)
    assert latency == 3
    assert drift < 0.01


def test_clean_eye_is_full():
    bits = eye.prbs7(254)
    time, wave = record(bits)
    assert eye.measure(time, wave, bits[127:], BIT, start=127 * BIT)[0] == pytest.approx(1.0, abs=1e-6)


def test_swapped_polarity_closes_the_eye():
    bits = eye.prbs7(254)
    time, wave = record(bits, isi=0.02)
    value = eye.measure(time, -wave, bits[127:], BIT, start=127 * BIT)[0]
    assert value < 0


def test_drifting_baseline_is_refused():
    bits = eye.prbs7(254)
    time, wave = record(bits, drift=0.02)
    with pytest.raises(eye.EyeError):
        eye.measure(time, wave, bits[127:], BIT, start=127 * BIT)


def test_small_drift_is_accepted():
    bits = eye.prbs7(254)
    time, wave = record(bits, drift=0.001)
    assert eye.measure(time, wave, bits[127:], BIT, start=127 * BIT)[3] < 0.01


def test_garbled_records_fail():
    bits = eye.prbs7(254)
    time, wave = record(bits)
    wave[100] = np.nan
    with pytest.raises(eye.EyeError):
        eye.measure(time, wave, bits[127:], BIT, start=127 * BIT)
    with pytest.raises(eye.EyeError):
        eye.measure(time[:50], wave[:50], bits[127:], BIT, start=127 * BIT)
    with pytest.raises(ValueError):
        waveform.read_wrdata(CASES / "garbled_wrdata.txt", ["outp", "outn"])


def decisions(bits, flipped=(), step=0.1e-9, read_delay=2e-9):
    """A latch output that takes each bit 1 ns after its clock fall at k * BIT, with some bits flipped."""
    time = np.arange(0, (len(bits) + 1) * BIT, step)
    index = np.clip(((time - 1e-9) // BIT).astype(int), 0, len(bits) - 1)
    values = np.array([1 - bit if k in flipped else bit for k, bit in enumerate(bits)])
    wave = np.where(values[index] == 1, 1.8, -1.8)
    wave[time < 1e-9] = -1.8
    return time, wave, BIT * np.arange(len(bits)) + read_delay


def test_slicer_errors_count_flipped_decisions():
    bits = eye.prbs7(40)
    time, wave, instants = decisions(bits, flipped=(3, 17, 30))
    assert eye.slicer_errors(time, wave, instants, bits) == 3
    time, wave, instants = decisions(bits)
    assert eye.slicer_errors(time, wave, instants, bits) == 0


def test_slicer_errors_see_a_swapped_sign_and_an_early_read():
    bits = eye.prbs7(40)
    time, wave, instants = decisions(bits)
    assert eye.slicer_errors(time, -wave, instants, bits) == len(bits)
    # read before the latch has taken its bit, every decision is the previous bit's
    early = eye.slicer_errors(time, wave, instants - 1.5e-9, bits)
    assert early == sum(1 for k in range(len(bits)) if bits[k] != (bits[k - 1] if k else 0))


def test_slicer_errors_refuse_garbled_records():
    bits = eye.prbs7(40)
    time, wave, instants = decisions(bits)
    broken = wave.copy()
    broken[50] = np.nan
    with pytest.raises(eye.EyeError):
        eye.slicer_errors(time, broken, instants, bits)
    with pytest.raises(eye.EyeError):
        eye.slicer_errors(time[:100], wave[:100], instants, bits)
    with pytest.raises(eye.EyeError):
        eye.slicer_errors(time, wave, instants[:-1], bits)
    with pytest.raises(eye.EyeError):
        eye.slicer_errors(time[::-1], wave, instants, bits)
