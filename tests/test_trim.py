# ---------------------------------------------------------------------------
# test_trim.py   Trim search on known responses
# ---------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from eqtools import trim, waveform

CASES = pathlib.Path(__file__).parent / "cases"


def biquad_phase_deg(f0, frequency=30e6, q=0.707):
    ratio = frequency / f0
    return -math.degrees(math.atan2(ratio / q, 1 - ratio ** 2))


def f0_of_code(code, f0_at_zero=24e6, step=0.012):
    return f0_at_zero * (1 + step * code)


# ---------------------------------------------------------------------------
# Phase from waveforms
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("lag_deg", [-90.0, -45.0, 30.0, -170.0])
def test_tone_phase_matches_known_lag(lag_deg):
    time = np.arange(0, 3e-6, 0.1e-9)
    stimulus = 0.1 * np.sin(2 * math.pi * 30e6 * time)
    response = 0.03 * np.sin(2 * math.pi * 30e6 * time + math.radians(lag_deg)) + 0.5
    assert trim.tone_phase_deg(time, stimulus, response) == pytest.approx(lag_deg, abs=0.05)


def test_tone_phase_sign_follows_swapped_waveforms():
    time = np.arange(0, 3e-6, 0.1e-9)
    early = np.sin(2 * math.pi * 30e6 * time)
    late = np.sin(2 * math.pi * 30e6 * time - math.radians(60))
    assert trim.tone_phase_deg(time, early, late) == pytest.approx(-60, abs=0.05)
    assert trim.tone_phase_deg(time, late, early) == pytest.approx(60, abs=0.05)


def test_buffer_phase_is_subtracted():
    assert trim.corrected_phase_deg(-92.0, buffer_phase_deg=-2.0) == pytest.approx(-90.0)
    assert trim.corrected_phase_deg(-88.0, buffer_phase_deg=2.0) == pytest.approx(-90.0)


def test_flat_response_is_refused():
    time = np.arange(0, 3e-6, 0.1e-9)
    with pytest.raises(ValueError):
        trim.tone_phase_deg(time, np.sin(2 * math.pi * 30e6 * time), np.full_like(time, 0.84))


def test_short_record_is_refused():
    time = np.arange(0, 0.1e-6, 0.1e-9)
    wave = np.sin(2 * math.pi * 30e6 * time)
    with pytest.raises(ValueError):
        trim.tone_phase_deg(time, wave, wave)


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

def test_search_finds_the_code_nearest_minus_90():
    expected = min(range(32), key=lambda code: abs(biquad_phase_deg(f0_of_code(code)) + 90))
    code, measured = trim.search(lambda code: biquad_phase_deg(f0_of_code(code)))
    assert code == expected == 21
    assert len(measured) <= 7


@pytest.mark.parametrize("f0_at_zero", [20e6, 26e6, 29e6])
def test_search_tracks_the_corner(f0_at_zero):
    expected = min(range(32), key=lambda code: abs(biquad_phase_deg(f0_of_code(code, f0_at_zero)) + 90))
    code, _ = trim.search(lambda code: biquad_phase_deg(f0_of_code(code, f0_at_zero)))
    assert code == expected


def test_search_stops_at_the_ends():
    assert trim.search(lambda code: biquad_phase_deg(f0_of_code(code, 40e6)))[0] == 0
    assert trim.search(lambda code: biquad_phase_deg(f0_of_code(code, 10e6)))[0] == 31


def test_search_fails_on_a_missing_phase():
    with pytest.raises(ValueError):
        trim.search(lambda code: None if code == 16 else -90.0)
    with pytest.raises(ValueError):
        trim.search(lambda code: float("nan"))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_f0_and_q_from_an_ideal_biquad():
    frequencies = np.logspace(6, 8.5, 400)
    phases = [biquad_phase_deg(30e6, frequency, q=0.707) for frequency in frequencies]
    f0, q = trim.f0_from_phase(frequencies, phases)
    assert f0 == pytest.approx(30e6, rel=2e-3)
    assert q == pytest.approx(0.707, rel=0.02)
    f0, q = trim.f0_from_phase(frequencies, [biquad_phase_deg(15e6, frequency, q=1.4) for frequency in frequencies])
    assert f0 == pytest.approx(15e6, rel=2e-3)
    assert q == pytest.approx(1.4, rel=0.02)


def test_smallest_step_picks_the_worst_in_either_order():
    assert trim.smallest_step([1.0, 1.5, 1.7, 2.7]) == pytest.approx(0.2)
    assert trim.smallest_step([1.0, 1.2, 1.7, 2.7]) == pytest.approx(0.2)
    assert trim.smallest_step([1.0, 2.0, 1.9]) == pytest.approx(-0.1)


def test_worst_error_picks_the_farthest_in_either_order():
    assert trim.worst_error([30.3e6, 28.5e6], 30e6) == pytest.approx(-1.5e6)
    assert trim.worst_error([28.5e6, 30.3e6], 30e6) == pytest.approx(-1.5e6)
    assert trim.worst_error([31.8e6, 29.0e6], 30e6) == pytest.approx(1.8e6)


def test_smallest_step_fails_on_missing_values():
    with pytest.raises(ValueError):
        trim.smallest_step([1.0])
    with pytest.raises(ValueError):
        trim.smallest_step([1.0, float("nan"), 2.0])


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

def test_wrdata_round_trip(tmp_path):
    time = np.arange(0, 1e-8, 1e-10)
    path = tmp_path / "tone.txt"
    np.savetxt(path, np.column_stack([time, np.sin(time * 1e9), time, np.cos(time * 1e9)]))
    read_time, columns = waveform.read_wrdata(path, ["vin", "vout"])
    assert np.allclose(read_time, time)
    assert np.allclose(columns["vout"], np.cos(time * 1e9))


@pytest.mark.parametrize("name", ["garbled_wrdata.txt", "short_row_wrdata.txt", "absent.txt"])
def test_broken_waveform_files_fail(name):
    with pytest.raises(ValueError):
        waveform.read_wrdata(CASES / name, ["vin", "vout"])


# ---------------------------------------------------------------------------
# Settling of the tone and length of the search
# ---------------------------------------------------------------------------

def test_settled_phase_of_a_steady_tone():
    time = np.arange(0, 7 / 30e6, 0.25e-9)
    stimulus = 0.1 * np.sin(2 * math.pi * 30e6 * time)
    response = 0.03 * np.sin(2 * math.pi * 30e6 * time - math.radians(91.2))
    assert trim.settled_phase_deg(time, stimulus, response) == pytest.approx(-91.2, abs=0.01)


def test_settling_tone_is_refused():
    # the response's phase drifts by 1 deg over the record, as an unsettled loop would
    time = np.arange(0, 7 / 30e6, 0.25e-9)
    stimulus = 0.1 * np.sin(2 * math.pi * 30e6 * time)
    drift = math.radians(-90) + math.radians(1.0) * time / time[-1]
    with pytest.raises(ValueError, match="not settled"):
        trim.settled_phase_deg(time, stimulus, 0.03 * np.sin(2 * math.pi * 30e6 * time + drift))


def test_settled_phase_window_is_the_last_one():
    # a 5 deg step at the start of the record is outside both windows
    time = np.arange(0, 7 / 30e6, 0.25e-9)
    stimulus = np.sin(2 * math.pi * 30e6 * time)
    response = np.sin(2 * math.pi * 30e6 * time - np.radians(np.where(time < 2 / 30e6, 85.0, 90.0)))
    assert trim.settled_phase_deg(time, stimulus, response) == pytest.approx(-90.0, abs=0.01)


@pytest.mark.parametrize("f0_at_zero, step", [(24e6, 0.012), (20e6, 0.012), (29e6, 0.012), (22e6, 0.004), (26e6, 0.03)])
def test_search_needs_few_tones_at_any_slope(f0_at_zero, step):
    def phase(code):
        return biquad_phase_deg(f0_of_code(code, f0_at_zero, step))

    expected = min(range(32), key=lambda code: (abs(phase(code) + 90), code))
    code, measured = trim.search(phase)
    assert code == expected
    assert len(measured) <= 4
    assert all(phase(one) == value for one, value in measured.items())


def test_search_is_bounded_when_the_slope_misleads():
    # phase flat over most codes, then steep: the predicted steps go astray and halving takes over
    def phase(code):
        return -120.0 + 0.01 * code if code < 27 else -60.0 + code

    code, measured = trim.search(phase)
    assert code == 26
    assert len(measured) <= 2 * trim.TRIM_BITS
