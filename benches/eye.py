# ---------------------------------------------------------------------------
# eye.py   Eye bench: trim, code choice, PRBS7 through CAT5
# ---------------------------------------------------------------------------

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import simrun
from benches.trim import tester_search
from eqtools import cat5, eye, trim, waveform

BIT_TIME      = 25e-9
EDGE_TIME     = 1e-9
PATTERN_BITS  = 127
FIRST_BIT     = 5e-9
PIN_SWING     = 0.4          # V differential peak to peak at the pins, long runs
HARMONICS     = 1270         # up to 400 MHz
LENGTH_M      = 100

# Offsets applied at the slicer, 3 sigma each, added in power
MACRO_OFFSET_3SIGMA  = 12e-3     # limit of the offset_eye row (offset bench, 30 samples)
SLICER_OFFSET_3SIGMA = 11.3e-3   # slicer_offset row behind the native followers, 30 samples at tt: -10.5 to +11.3 mV
OFFSET_3SIGMA        = math.hypot(MACRO_OFFSET_3SIGMA, SLICER_OFFSET_3SIGMA)

LINEAR_DECK = """
.include $ROOT/benches/macro_tb.spice
.include $ROOT/benches/cat5_{length}m.spice
vsrcp sp 0 dc 0 ac 0.5
vsrcn sn 0 dc 0 ac 0.5 180
xcable sp sn srcp srcn 0 cat5_{length}m
vclk clk 0 {{vdd}}
.param trimcode = {trimcode}
.control
save v(sp) v(sn) v(outp) v(outn)
alterparam code = 0
reset
op
let common = (v(outp) + v(outn)) / 2
echo "output common mode $&common"
destroy all
foreach boost 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $boost
  reset
  ac lin {harmonics} {first:.10g} {last:.10g}
  let through = (v(outp) - v(outn)) / (v(sp) - v(sn))
  let through_re = real(through)
  let through_im = imag(through)
  wrdata {folder}/linear{{$boost}}.txt through_re through_im
end
.endc
"""

EYE_DECK = """
.include $ROOT/benches/macro_tb.spice
.include $ROOT/benches/cat5_{length}m.spice
vsrcp sp 0 dc {start_p:.6g} pwl({pwl_p})
vsrcn sn 0 dc {start_n:.6g} pwl({pwl_n})
xcable sp sn srcp srcn 0 cat5_{length}m
.param code = {code}
.param trimcode = {trimcode}

* slicer sees the pins with the allowed offset in series, clocked through 50 ohm from one bit
* before the measured pattern, and held in reset before that
vclkd clkd 0 dc {{vdd}} pulse({{vdd}} 0 {clock_fall:.6g} 0.1n 0.1n {clock_low:.6g} {bit:.6g})
rclk  clkd clk 50
.control
save v(outp) v(outn) v(decp) v(decn)
* Keep the configuration's reltol of 1e-4. At 1e-3 the step control through the latch's first
* nanosecond flips decisions on inputs of up to 4 mV. The 0.5 ns step limit pays for it.
tran 0.1n {stop:.6g} 0 0.5n
wrdata {folder}/eye.txt v(outp)-v(outn) v(decp)-v(decn)
.endc
"""


# The slicer decides on its input some time after the clock falls, because its input pair
# integrates while the tail turns on. The clock is moved earlier by that time, so that the
# decision reads the eye at its predicted best phase. It is found on the slicer alone, at the
# corner and at the macro's output common mode, from a differential ramp through zero at t0
# whose decision flips where t0 meets the effective sampling instant.
APERTURE_SLOPE = 10e-3 / 1e-9   # V/s, about the slope of the 100 m eye at its sampling phase
APERTURE_SPAN  = 40e-3          # V, ramp from -20 to +20 mV differential
APERTURE_STEPS = 12             # bisection steps over -1 to +3 ns, 1 ps resolution

APERTURE_DECK = """
.include $ROOT/benches/slicer.spice
vsupply vdd 0 {{vdd}}
.param t0 = 10n
.param ramp = {ramp:.6g}
vinp inp 0 dc {low_p:.6g} pwl(0 {low_p:.6g} {{t0 - ramp}} {low_p:.6g} {{t0 + ramp}} {high_p:.6g})
vinn inn 0 dc {low_n:.6g} pwl(0 {low_n:.6g} {{t0 - ramp}} {low_n:.6g} {{t0 + ramp}} {high_n:.6g})
vclkd clkd 0 dc {{vdd}} pulse({{vdd}} 0 10n 0.1n 0.1n {clock_low:.6g} {bit:.6g})
rclk  clkd clk 50
xslicer vdd 0 inp inn clk decp decn slicer
.control
save v(decp) v(decn)
let lo = -1e-9
let hi = 3e-9
let k = 0
while k < {steps}
  let mid = (lo + hi) / 2
  let tnow = 10e-9 + mid
  alterparam t0 = $&tnow
  reset
  tran 10p 24n 0 20p
  let dd = v(decp) - v(decn)
  let last = dd[length(dd) - 1]
  if last > 0
    let lo = mid
  else
    let hi = mid
  end
  destroy tran1
  let k = k + 1
end
let aperture = (lo + hi) / 2
echo "slicer aperture $&aperture"
.endc
"""


def slicer_aperture(folder, header, netlist, common_mode):
    """Time from the clock's fall to the instant at which the slicer reads its input, in s."""
    half = APERTURE_SPAN / 4
    log = simrun.run(folder, "aperture", header, netlist,
                     APERTURE_DECK.format(ramp=APERTURE_SPAN / 2 / APERTURE_SLOPE,
                                          low_p=common_mode - half, high_p=common_mode + half,
                                          low_n=common_mode + half, high_n=common_mode - half,
                                          clock_low=BIT_TIME / 2 - 0.1e-9, bit=BIT_TIME, steps=APERTURE_STEPS))
    found = [float(value) for value in
             re.findall(r"(?m)^slicer aperture (\S+)\s*$", log)]
    if len(found) != 1 or not -0.9e-9 < found[0] < 2.9e-9:
        raise ValueError(f"no slicer aperture in the aperture run ({found})")
    return found[0]


def pattern():
    return eye.prbs7(PATTERN_BITS)


def source_pwl(bits, amplitude, sign):
    """PWL of one side: the pattern mean until the first bit, then NRZ with linear edges."""
    mean = amplitude * (2 * np.mean(bits) - 1)
    points, level = [(0.0, sign * mean)], sign * mean
    for index, bit in enumerate(bits):
        start = FIRST_BIT + index * BIT_TIME
        target = sign * amplitude * (1 if bit else -1)
        if target != level:
            points += [(start, level), (start + EDGE_TIME, target)]
            level = target
    points.append((FIRST_BIT + len(bits) * BIT_TIME, level))
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points), sign * mean


def periodic_waveform(bits, through):
    """Steady-state response to the repeated pattern, from the transfer at its harmonics."""
    count = 4096
    period = len(bits) * BIT_TIME
    time = np.arange(count) * period / count
    levels = np.where(np.asarray(bits)[(time // BIT_TIME).astype(int)] == 1, 1.0, -1.0)
    spectrum = np.fft.rfft(levels)
    harmonic = np.arange(len(spectrum)) / period
    edge = np.sinc(harmonic * EDGE_TIME) * np.exp(-1j * math.pi * harmonic * EDGE_TIME)   # linear edges
    response = np.zeros(len(spectrum), dtype=complex)
    response[1:len(through) + 1] = spectrum[1:len(through) + 1] * through[:len(spectrum) - 1] * edge[1:len(through) + 1]
    return time, np.fft.irfft(response, count)


def choose_code(folder, header, netlist, trimcode, amplitude):
    """The code for this cable, from the eye predicted by the macro's own transfer at every code.

    Only codes whose lowest one and highest zero both clear the allowed offset from zero are candidates,
    because the slicer's threshold sits at zero and not in the middle of the eye. Of those, the one with
    the widest normalised eye is taken, the larger height breaking a tie.
    """
    first = 1.0 / (PATTERN_BITS * BIT_TIME)
    log = simrun.run(folder, "linear", header, netlist,
                     LINEAR_DECK.format(length=LENGTH_M, trimcode=trimcode, harmonics=HARMONICS, first=first,
                                        last=first * HARMONICS, folder=folder))
    common = re.findall(r"(?m)^output common mode (\S+)\s*$", log)
    if len(common) != 1:
        raise ValueError("the linear run printed no output common mode")
    bits = pattern()
    predicted = []
    for code in range(16):
        data = np.loadtxt(folder / f"linear{code}.txt")
        if data.shape != (HARMONICS, 4) or not np.all(np.isfinite(data)):
            raise ValueError(f"linear{code}.txt is not a transfer record")
        time, wave = periodic_waveform(bits, data[:, 1] + 1j * data[:, 3])
        wave = amplitude * wave
        record_time = np.concatenate([time, time + PATTERN_BITS * BIT_TIME, time + 2 * PATTERN_BITS * BIT_TIME])
        record = np.tile(wave, 3)
        value, offset, latency, _ = eye.measure(record_time, record, bits, BIT_TIME, start=PATTERN_BITS * BIT_TIME)
        samples = eye.samples_at(record_time, record, PATTERN_BITS * BIT_TIME, BIT_TIME, PATTERN_BITS, offset)
        ones, zeros = samples[np.asarray(bits) == 1], samples[np.asarray(bits) == 0]
        height = np.min(ones) - np.max(zeros)
        middle = (np.min(ones) + np.max(zeros)) / 2
        margin = min(np.min(ones), -np.max(zeros)) - OFFSET_3SIGMA
        print(f"code {code}: predicted eye {100 * value:.1f} %, height {1000 * height:.1f} mV, "
              f"margin {1000 * margin:.2f} mV")
        predicted.append((code, height, value, offset, middle, margin))
    usable = [one[:5] for one in predicted if one[5] > 0]
    if not usable:
        raise ValueError(f"no code clears {1000 * OFFSET_3SIGMA:.1f} mV of offset on both sides")
    return max(usable, key=lambda one: (one[2], one[1])) + (float(common[0]),)


def main():
    folder, header, netlist = simrun.environment()
    bits = pattern()

    trimcode, measured = tester_search(folder, header, netlist)
    print(f"trim search: code {trimcode} after {len(measured)} tone runs")

    ladder = cat5.read_ladder((simrun.ROOT / f"benches/cat5_{LENGTH_M}m.spice").read_text())
    amplitude = PIN_SWING / 4 / cat5.dc_gain(ladder)
    code, height, predicted, offset, middle, common = choose_code(folder, header.read_text(), netlist, trimcode,
                                                                  2 * amplitude)
    print(f"code for {LENGTH_M} m: {code}, predicted {100 * predicted:.1f} %, {1000 * height:.1f} mV")
    aperture = slicer_aperture(folder, header.read_text(), netlist, common)
    print(f"slicer aperture: {1e9 * aperture:.3f} ns after the clock's fall, at {common:.3f} V common mode")

    # the offset goes against the nearer level, the clock falls at the predicted best phase
    toward = OFFSET_3SIGMA if middle > 0 else -OFFSET_3SIGMA
    sample_time = FIRST_BIT + offset % BIT_TIME + (PATTERN_BITS - 1) * BIT_TIME - aperture
    stream = bits * 2 + bits[:8]
    pwl_p, start_p = source_pwl(stream, amplitude, 1)
    pwl_n, start_n = source_pwl(stream, amplitude, -1)
    stop = FIRST_BIT + len(stream) * BIT_TIME
    body = EYE_DECK.format(length=LENGTH_M, pwl_p=pwl_p, pwl_n=pwl_n, start_p=start_p, start_n=start_n, code=code,
                           trimcode=trimcode, clock_fall=sample_time, clock_low=BIT_TIME / 2 - 0.1e-9,
                           bit=BIT_TIME, stop=stop, folder=folder)
    body += f"\n.param slicer_offset = {toward:.6g}\n"
    simrun.run(folder, "eye", header.read_text(), netlist, body, minutes=40)

    time, columns = waveform.read_wrdata(folder / "eye.txt", ["out", "decision"])
    start = FIRST_BIT + PATTERN_BITS * BIT_TIME
    value, sample_offset, latency, drift = eye.measure(time, columns["out"], bits, BIT_TIME, start)
    print(f"eye: latency {latency} bits, sampled {1e9 * (sample_offset % BIT_TIME):.2f} ns into the bit, drift {100 * drift:.2f} %")

    # the latch holds each decision through the reset half of the clock, where it is read
    reads = start + offset + BIT_TIME * (np.arange(PATTERN_BITS) + 0.75)
    errors = eye.slicer_errors(time, columns["decision"], reads, bits)
    print(f"code_100m = {code}")
    print(f"trim_code = {trimcode}")
    print(f"eye_open_pct = {100 * value:.3f}")
    print(f"slicer_errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except (simrun.SimulationError, ValueError, KeyError) as error:
        print(f"eye bench failed: {error}", file=sys.stderr)
        sys.exit(1)
