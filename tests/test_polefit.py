# ---------------------------------------------------------------------------
# test_polefit.py   Pole fit on known and garbled responses
# ---------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from benches import trim as trim_bench
from eqtools import polefit, waveform

CASES = pathlib.Path(__file__).parent / "cases"

FREQUENCIES = np.logspace(math.log10(3e6), 8, 153)

# f0 and Q tolerance of every known answer. The 1 GHz pole moves f0 by 0.15 % and Q by 0.2 %.
F0_TOLERANCE = 2.5e-3
Q_TOLERANCE  = 5e-3


def biquad(frequencies=FREQUENCIES, f0=30e6, q=0.707, kz=1.0, delay=0.0, pole=None, damping=1.0):
    """Response at n2 of the ideal biquad, zeros at +-kz f0, with a delay and an extra real pole.

    damping = -1 puts the poles in the right half plane.
    """
    s = 2j * math.pi * np.asarray(frequencies)
    w0 = 2 * math.pi * f0
    response = (kz ** 2 * w0 ** 2 - s ** 2) / (s ** 2 + damping * s * w0 / q + w0 ** 2) * np.exp(-s * delay)
    if pole is not None:
        response = response / (1 + s / (2 * math.pi * pole))
    return response


# ---------------------------------------------------------------------------
# Known responses
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("pole", [None, 1e9])
@pytest.mark.parametrize("delay", [0.0, 1e-9])
@pytest.mark.parametrize("kz", [1.0, 0.25])
def test_ideal_biquad_comes_back(kz, delay, pole):
    result = polefit.fit(FREQUENCIES, biquad(kz=kz, delay=delay, pole=pole))
    assert result.f0 == pytest.approx(30e6, rel=F0_TOLERANCE)
    assert result.q == pytest.approx(0.707, rel=Q_TOLERANCE)
    assert sorted(zero.real for zero in result.zeros) == pytest.approx([-kz * 30e6, kz * 30e6], rel=1e-2)
    assert all(abs(zero.imag) < 1e3 for zero in result.zeros)

    # a real pole far above the band reads as a delay of 1 / (2 pi f)
    expected_delay = delay + (0.0 if pole is None else 1 / (2 * math.pi * pole))
    assert result.delay == pytest.approx(expected_delay, abs=0.01e-9)
    assert result.residual < 1e-3


def test_q_of_0p8_is_told_from_0p707():
    nominal = polefit.fit(FREQUENCIES, biquad(q=0.707, delay=1e-9, pole=1e9))
    high = polefit.fit(FREQUENCIES, biquad(q=0.8, delay=1e-9, pole=1e9))
    assert high.q == pytest.approx(0.8, rel=Q_TOLERANCE)
    assert high.q - nominal.q > 0.08


@pytest.mark.parametrize("f0", [15e6, 60e6])
def test_f0_follows_a_factor_of_two(f0):
    assert polefit.fit(FREQUENCIES, biquad(f0=f0, delay=1e-9)).f0 == pytest.approx(f0, rel=F0_TOLERANCE)


def test_delay_keeps_its_sign():
    assert polefit.fit(FREQUENCIES, biquad(delay=1e-9)).delay == pytest.approx(1e-9, abs=1e-12)
    assert polefit.fit(FREQUENCIES, biquad(delay=-1e-9)).delay == pytest.approx(-1e-9, abs=1e-12)


def test_inverted_response_gives_the_same_poles():
    result = polefit.fit(FREQUENCIES, -biquad(delay=1e-9))
    assert result.f0 == pytest.approx(30e6, rel=F0_TOLERANCE)
    assert result.q == pytest.approx(0.707, rel=Q_TOLERANCE)


def test_points_outside_the_band_are_left_out():
    frequencies = np.logspace(6, 9, 301)
    response = biquad(frequencies, delay=1e-9)
    outside = (frequencies < 3e6) | (frequencies > 100e6)
    response[outside] *= 3.0
    assert polefit.fit(frequencies, response).f0 == pytest.approx(30e6, rel=F0_TOLERANCE)


def test_record_file_round_trip(tmp_path):
    path = tmp_path / "response.txt"
    response = biquad(delay=0.5e-9)
    np.savetxt(path, np.column_stack([FREQUENCIES, response.real, response.imag]), fmt="%.8e")
    frequencies, read = waveform.read_response(path)
    result = polefit.fit(frequencies, read)
    assert result.f0 == pytest.approx(30e6, rel=F0_TOLERANCE)
    assert result.q == pytest.approx(0.707, rel=Q_TOLERANCE)


# ---------------------------------------------------------------------------
# Responses that are not a stable biquad
# ---------------------------------------------------------------------------

def test_right_half_plane_poles_are_refused():
    with pytest.raises(polefit.NotBiquadError, match="left half plane"):
        polefit.fit(FREQUENCIES, biquad(damping=-1.0))


def test_real_poles_are_refused():
    with pytest.raises(polefit.NotBiquadError, match="complex pair"):
        polefit.fit(FREQUENCIES, biquad(q=0.4))


def test_large_residual_is_refused():
    # a second resonance at 60 MHz that the model can't follow
    s = 2j * math.pi * FREQUENCIES
    w1 = 2 * math.pi * 60e6
    with pytest.raises(polefit.NotBiquadError, match="misses the response"):
        polefit.fit(FREQUENCIES, biquad() * w1 ** 2 / (s ** 2 + s * w1 / 2.0 + w1 ** 2))


def test_delay_beyond_the_search_is_refused():
    with pytest.raises(polefit.NotBiquadError):
        polefit.fit(FREQUENCIES, biquad(delay=10e-9))


# ---------------------------------------------------------------------------
# Garbled records
# ---------------------------------------------------------------------------

def refused_as_garbled(frequencies, response):
    with pytest.raises(ValueError) as error:
        polefit.fit(frequencies, response)
    assert not isinstance(error.value, polefit.NotBiquadError)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_non_finite_values_are_refused(value):
    response = biquad()
    response[70] = value
    refused_as_garbled(FREQUENCIES, response)
    frequencies = FREQUENCIES.copy()
    frequencies[70] = value
    refused_as_garbled(frequencies, biquad())


def test_too_few_points_are_refused():
    frequencies = np.logspace(math.log10(3e6), 8, polefit.MIN_POINTS - 1)
    refused_as_garbled(frequencies, biquad(frequencies))
    frequencies = np.logspace(math.log10(3e6), 8, polefit.MIN_POINTS)
    assert polefit.fit(frequencies, biquad(frequencies)).f0 == pytest.approx(30e6, rel=F0_TOLERANCE)


def test_falling_frequencies_are_refused():
    refused_as_garbled(FREQUENCIES[::-1], biquad()[::-1])


@pytest.mark.parametrize("low, high", [(3.3e6, 100e6), (3e6, 90e6)])
def test_record_short_of_the_band_is_refused(low, high):
    frequencies = np.logspace(math.log10(low), math.log10(high), 150)
    refused_as_garbled(frequencies, biquad(frequencies))


def test_zero_response_is_refused():
    response = biquad()
    response[10] = 0.0
    refused_as_garbled(FREQUENCIES, response)


@pytest.mark.parametrize("name", ["response_nan_wrdata.txt", "response_unordered_wrdata.txt",
                                  "response_to_50mhz_wrdata.txt", "response_sparse_wrdata.txt",
                                  "response_phase_only_wrdata.txt", "garbled_wrdata.txt", "absent.txt"])
def test_garbled_record_files_are_refused(name):
    with pytest.raises(ValueError) as error:
        polefit.fit(*waveform.read_response(CASES / name))
    assert not isinstance(error.value, polefit.NotBiquadError)


# ---------------------------------------------------------------------------
# Figures of the trim bench
# ---------------------------------------------------------------------------

def write_record(path, response, frequencies=FREQUENCIES):
    np.savetxt(path, np.column_stack([frequencies, response.real, response.imag]), fmt="%.8e")
    return path


def minus_90_frequency(delay, f0=30e6, q=0.707):
    def phase(frequency):
        ratio = frequency / f0
        return -math.degrees(math.atan2(ratio / q, 1 - ratio ** 2)) - 360 * frequency * delay

    low, high = 3e6, 100e6
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if phase(middle) > -90 else (low, middle)
    return low


def two_poles(frequencies=FREQUENCIES, f0=30e6, q=0.707, delay=0.0, gain=2.0e3):
    s = 2j * math.pi * np.asarray(frequencies)
    w0 = 2 * math.pi * f0
    return gain * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2) * np.exp(-s * delay)


def bench_records(folder, code, poles, pins):
    write_record(folder / f"response{code}.txt", poles)
    write_record(folder / f"pins{code}.txt", pins)
    return folder


@pytest.mark.parametrize("delay", [0.0, 1e-9])
def test_bench_gives_the_pole_and_the_minus_90_point(tmp_path, delay):
    records = bench_records(tmp_path, 14, two_poles(delay=delay), biquad(delay=delay))
    f0, q, crossing = trim_bench.pole_fit(records, 14)
    assert f0 == pytest.approx(30e6, rel=F0_TOLERANCE)
    assert q == pytest.approx(0.707, rel=Q_TOLERANCE)
    assert crossing == pytest.approx(minus_90_frequency(delay), rel=1e-3)

    # a lag reaches -90 deg below the pole
    assert (crossing < 0.95 * f0) == (delay > 0)


def test_bench_fails_the_rows_of_a_response_that_is_no_pair_of_poles(tmp_path, capsys):
    records = bench_records(tmp_path, 14, biquad(kz=0.25), biquad())
    f0, q, _ = trim_bench.pole_fit(records, 14)
    assert (f0, q) == (0.0, 0.0)
    assert "no pole fit" in capsys.readouterr().out


def test_bench_stops_on_a_garbled_record(tmp_path):
    (tmp_path / "response14.txt").write_text((CASES / "response_to_50mhz_wrdata.txt").read_text())
    write_record(tmp_path / "pins14.txt", biquad())
    with pytest.raises(ValueError):
        trim_bench.pole_fit(tmp_path, 14)


# ---------------------------------------------------------------------------
# Poles alone (a current into n1, read at n2)
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [0.0, 1.1e-9])
@pytest.mark.parametrize("f0, q", [(30e6, 0.707), (36e6, 0.78)])
def test_poles_alone_come_back(f0, q, delay):
    result = polefit.fit(FREQUENCIES, two_poles(f0=f0, q=q, delay=delay), band=(3e6, 60e6), zeros=0)
    assert result.f0 == pytest.approx(f0, rel=1e-4)
    assert result.q == pytest.approx(q, rel=1e-4)
    assert result.delay == pytest.approx(delay, abs=0.01e-9)
    assert result.zeros == ()


def test_poles_alone_refuse_a_response_with_zeros():
    # the whole biquad at code 15 has two zeros near 7.5 MHz that no pair of poles alone can follow
    with pytest.raises(polefit.NotBiquadError):
        polefit.fit(FREQUENCIES, biquad(kz=0.25), band=(3e6, 60e6), zeros=0)


def test_zero_count_other_than_0_or_2_is_refused():
    with pytest.raises(ValueError):
        polefit.fit(FREQUENCIES, two_poles(), zeros=1)
