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
