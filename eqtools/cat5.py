# ---------------------------------------------------------------------------
# cat5.py   RC ladder model of CAT5 loss, fitted and written
# ---------------------------------------------------------------------------
"""Fits an RC ladder per side to the CAT5 loss law and writes it as a SPICE subcircuit.

    |C(f)|dB = -1e-2 * L * (2*sqrt(f) + 0.023*f + 0.05/sqrt(f)),  f in MHz, L in m

Each section is a series resistor and a shunt to vss. The first ARMS shunts are a resistor and a
capacitor in series, which add a zero each and follow the gentle sqrt(f) slope near 1 MHz. The other
shunts are plain capacitors for the steep loss towards 100 MHz.

Usage: python3 -m eqtools.cat5 LENGTH_M OUTPUT.spice
"""

import math
import re
import sys
from typing import NamedTuple

import numpy as np

SECTIONS      = 5
ARMS          = 2            # sections whose shunt has a resistor
END_R         = 180.0        # ohm, sets the impedance level
LOAD_F        = 2.5e-12      # macro input per side: C2, gates and pin wiring
Z_OUT_MAX     = 50.0         # ohm per side, DC to 100 MHz
FIT_BOUND_DB  = 0.05
F_LOW_MHZ     = 1.0
F_HIGH_MHZ    = 100.0
FIT_POINTS    = 41
CHECK_POINTS  = 401
PULL_DB       = 0.01         # dB per neper of departure from the start ladder
SMALLEST_R    = 1.0          # ohm
SMALLEST_C    = 1e-12        # F

# Rebuilt against committed ladder
SAME_DB       = 0.01         # dB, 1 to 100 MHz
SAME_Z_OHM    = 0.1          # ohm, DC to 100 MHz


class Ladder(NamedTuple):
    series_r: tuple          # ohm, one per section
    arm_r: tuple             # ohm, one per arm
    shunt_c: tuple           # F, one per section
    end_r: float             # ohm


# ---------------------------------------------------------------------------
# Target and ladder response
# ---------------------------------------------------------------------------

def cable_db(length_m, f_mhz):
    f_mhz = np.asarray(f_mhz, dtype=float)
    return -1e-2 * length_m * (2 * np.sqrt(f_mhz) + 0.023 * f_mhz + 0.05 / np.sqrt(f_mhz))


def frequencies(points=CHECK_POINTS):
    return np.logspace(math.log10(F_LOW_MHZ), math.log10(F_HIGH_MHZ), points)


def ladder_response(ladder, f_mhz, load_c=LOAD_F):
    """(voltage gain, output impedance) of one side, driven by an ideal source and loaded by load_c."""
    s = 2j * math.pi * np.asarray(f_mhz, dtype=float) * 1e6
    a, b, c, d = np.ones_like(s), np.zeros_like(s), np.zeros_like(s), np.ones_like(s)
    for k in range(SECTIONS):
        impedance = ladder.series_r[k]
        a, b, c, d = a, a * impedance + b, c, c * impedance + d

        shunt = 1.0 / (s * ladder.shunt_c[k])
        if k < ARMS:
            shunt = shunt + ladder.arm_r[k]
        admittance = 1.0 / shunt
        a, b, c, d = a + b * admittance, b, c + d * admittance, d

    admittance = 1.0 / ladder.end_r + s * load_c
    a, b, c, d = a + b * admittance, b, c + d * admittance, d
    return 1.0 / a, b / a


def loss_error_db(length_m, ladder, f_mhz, load_c=LOAD_F):
    gain, _ = ladder_response(ladder, f_mhz, load_c)
    return 20 * np.log10(np.abs(gain)) - cable_db(length_m, f_mhz)


def fit_error_db(length_m, ladder, load_c=LOAD_F):
    return float(np.max(np.abs(loss_error_db(length_m, ladder, frequencies(), load_c))))


def output_impedance(ladder, load_c=LOAD_F):
    f_mhz = np.concatenate([[1e-6], frequencies()])
    return float(np.max(np.abs(ladder_response(ladder, f_mhz, load_c)[1])))


def dc_gain(ladder):
    return ladder.end_r / (sum(ladder.series_r) + ladder.end_r)


def difference(first, second, load_c=LOAD_F):
    """Largest gap in gain (dB, 1 to 100 MHz) and in output impedance (ohm, DC to 100 MHz)."""
    f_mhz = np.concatenate([[1e-6], frequencies()])
    gain_1, z_1 = ladder_response(first, f_mhz, load_c)
    gain_2, z_2 = ladder_response(second, f_mhz, load_c)
    gap_db = 20 * np.log10(np.abs(gain_1[1:])) - 20 * np.log10(np.abs(gain_2[1:]))
    return float(np.max(np.abs(gap_db))), float(np.max(np.abs(z_1 - z_2)))


def stale_reasons(committed, rebuilt, load_c=LOAD_F):
    """Empty when the committed ladder does what a fresh fit does, else the gaps found."""
    gap_db, gap_ohm = difference(committed, rebuilt, load_c)
    reasons = []
    if not gap_db <= SAME_DB:
        reasons.append(f"gain differs by {gap_db:.4f} dB (at most {SAME_DB} dB)")
    if not gap_ohm <= SAME_Z_OHM:
        reasons.append(f"output impedance differs by {gap_ohm:.3f} ohm (at most {SAME_Z_OHM} ohm)")
    return reasons


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

# Widely different ladders meet the law equally well to 1e-4 dB, so a plain least-squares fit drifts
# along that valley and stops wherever its step control gives up, once with milliohm arm resistors
# that another machine rounded differently. Every log element value is therefore pulled weakly
# (PULL_DB) towards a fixed start ladder. That leaves one minimum, reached from any nearby start,
# without a measurable loss of fit. The last shunts are plain capacitors because the fit drove their
# arm resistors to zero. END_R is fixed because with an ideal source only the 2.5 pF load would set
# the impedance level.

def start_ladder(length_m):
    """Equal series resistors for the loss at 1 MHz, shunt corners spread from 1 to 100 MHz."""
    gain = 10 ** (float(cable_db(length_m, F_LOW_MHZ)) / 20)
    series = END_R * (1 - gain) / gain / SECTIONS
    ratio = (F_HIGH_MHZ / F_LOW_MHZ) ** (1 / (SECTIONS - 1))
    shunt_c = [1 / (2 * math.pi * F_LOW_MHZ * 1e6 * ratio ** k * series) for k in range(SECTIONS)]
    return Ladder(tuple([series] * SECTIONS), tuple([20.0] * ARMS), tuple(shunt_c), END_R)


def _to_vector(ladder):
    return np.log(np.array([*ladder.series_r, *ladder.arm_r, *ladder.shunt_c]))


def _to_ladder(x):
    values = np.exp(x)
    return Ladder(tuple(values[:SECTIONS]), tuple(values[SECTIONS:SECTIONS + ARMS]),
                  tuple(values[SECTIONS + ARMS:]), END_R)


def fit(length_m, load_c=LOAD_F, start=None, iterations=4000):
    """Levenberg-Marquardt on the log element values, pulled towards start_ladder."""
    f_mhz = frequencies(FIT_POINTS)
    anchor = _to_vector(start_ladder(length_m))
    x = anchor if start is None else _to_vector(start)

    def residual(x):
        return np.concatenate([loss_error_db(length_m, _to_ladder(x), f_mhz, load_c), PULL_DB * (x - anchor)])

    damping = 1e-2
    error = residual(x)
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(x)))
        for k in range(len(x)):
            step = np.zeros_like(x)
            step[k] = 1e-6
            jacobian[:, k] = (residual(x + step) - error) / 1e-6

        normal = jacobian.T @ jacobian
        move = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ error)
        trial_x = x + np.clip(move, -0.5, 0.5)
        trial = residual(trial_x)

        cost, trial_cost = error @ error, trial @ trial
        if np.all(np.isfinite(trial)) and trial_cost < cost:
            x, error, damping = trial_x, trial, max(damping / 3, 1e-12)
            if cost - trial_cost < 1e-14 * cost:
                break
        else:
            damping *= 4
            if damping > 1e9:
                break
    return _to_ladder(x)


def small_elements(ladder):
    """Names of the elements too small to be real parts."""
    smallest = {"r": SMALLEST_R, "c": SMALLEST_C}
    return [name for name, _, _, value in _netlist("p", ladder) if value < smallest[name[0]]]


# ---------------------------------------------------------------------------
# SPICE text
# ---------------------------------------------------------------------------

def _netlist(side, ladder):
    """(name, node, node, value) of every element of one side."""
    first, last = f"in{side}", f"out{side}"
    node = first
    for k in range(SECTIONS):
        following = last if k == SECTIONS - 1 else f"{side}{k + 1}"
        yield f"r{side}{k + 1}", node, following, ladder.series_r[k]
        if k < ARMS:
            yield f"ra{side}{k + 1}", following, f"{side}a{k + 1}", ladder.arm_r[k]
            yield f"c{side}{k + 1}", f"{side}a{k + 1}", "vss", ladder.shunt_c[k]
        else:
            yield f"c{side}{k + 1}", following, "vss", ladder.shunt_c[k]
        node = following
    yield f"re{side}", last, "vss", ladder.end_r


def spice_text(length_m, ladder, load_c=LOAD_F):
    name = f"cat5_{length_m:g}m"
    lines = [
        "* " + "-" * 75,
        f"* {name}.spice   CAT5 ladder for {length_m:g} m of cable",
        "* " + "-" * 75,
        "* Generated by eqtools/cat5.py from the CAT5 loss law; do not edit by hand.",
        f"* Fit error {fit_error_db(length_m, ladder, load_c):.3f} dB from 1 to 100 MHz with {load_c * 1e12:g} pF per side as load,",
        f"* output impedance at most {output_impedance(ladder, load_c):.1f} ohm per side, DC gain {dc_gain(ladder):.4f}.",
        f".subckt {name} inp inn outp outn vss",
    ]
    for side in "pn":
        lines += [f"{element} {node_1} {node_2} {value:.6g}" for element, node_1, node_2, value in _netlist(side, ladder)]
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def read_ladder(text):
    """The ladder of a file that spice_text wrote. Raises ValueError on anything else."""
    elements = {}
    for line in text.splitlines():
        if not line.strip() or line[0] in "*.":
            continue
        words = line.split()
        if len(words) != 4 or words[0][0].lower() not in "rc":
            raise ValueError(f"not a ladder element: {line!r}")
        name = words[0].lower()
        if name in elements:
            raise ValueError(f"element {name} appears twice")
        elements[name] = (words[1].lower(), words[2].lower(), _number(words[3]))

    blank = Ladder((0,) * SECTIONS, (0,) * ARMS, (0,) * SECTIONS, 0)
    sides = []
    for side in "pn":
        values = []
        for name, node_1, node_2, _ in _netlist(side, blank):
            if name not in elements:
                raise ValueError(f"the ladder lacks element {name}")
            if elements[name][:2] != (node_1, node_2):
                raise ValueError(f"element {name} is not between {node_1} and {node_2}")
            values.append(elements.pop(name)[2])
        sides.append(values)
    if elements:
        raise ValueError(f"elements outside the ladder: {', '.join(sorted(elements))}")
    if sides[0] != sides[1]:
        raise ValueError("the two sides of the ladder differ")

    values = iter(sides[0])
    series_r, arm_r, shunt_c = [], [], []
    for k in range(SECTIONS):
        series_r.append(next(values))
        if k < ARMS:
            arm_r.append(next(values))
        shunt_c.append(next(values))
    return Ladder(tuple(series_r), tuple(arm_r), tuple(shunt_c), next(values))


def _number(word):
    match = re.fullmatch(r"([-+]?\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", word.lower())
    if not match:
        raise ValueError(f"not a number: {word!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1}
    value = float(match[1]) * scale[match[2]]
    if value <= 0:
        raise ValueError(f"not a positive element value: {word!r}")
    return value


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m eqtools.cat5 LENGTH_M OUTPUT.spice")
    length_m = float(argv[1])
    ladder = fit(length_m)

    error, z_out, small = fit_error_db(length_m, ladder), output_impedance(ladder), small_elements(ladder)
    if error > FIT_BOUND_DB or z_out > Z_OUT_MAX or small:
        raise SystemExit(f"fit of {length_m:g} m misses: {error:.3f} dB, {z_out:.1f} ohm, "
                         f"too small: {', '.join(small) or 'none'}")

    with open(argv[2], "w") as stream:
        stream.write(spice_text(length_m, ladder))
    print(f"{argv[2]}: {length_m:g} m, fit error {error:.3f} dB, output impedance {z_out:.1f} ohm")


if __name__ == "__main__":
    main(sys.argv)
