# ---------------------------------------------------------------------------
# cat5.py   RC ladder model of CAT5 loss, fitted and written
# ---------------------------------------------------------------------------
"""Fits an RC ladder per side to the CAT5 loss law and writes it as a SPICE subcircuit.

    |C(f)|dB = -1e-2 * L * (2*sqrt(f) + 0.023*f + 0.05/sqrt(f)),  f in MHz, L in m

Each section is a series resistor and a shunt arm of a resistor and a capacitor in series, so every section
adds a pole and a zero. Poles alone (a plain RC line) can't follow the gentle sqrt(f) slope near 1 MHz.

Usage: python3 -m eqtools.cat5 LENGTH_M OUTPUT.spice
"""

import math
import re
import sys

import numpy as np

SECTIONS     = 5
F_LOW_MHZ    = 1.0
F_HIGH_MHZ   = 100.0
POINTS       = 41
LOAD_F       = 2.5e-12      # macro input per side: C2, gates and pin wiring
Z_OUT_MAX    = 50.0         # ohm per side, DC to 100 MHz
FIT_BOUND_DB = 0.05


# ---------------------------------------------------------------------------
# Target and ladder response
# ---------------------------------------------------------------------------

def cable_db(length_m, f_mhz):
    f_mhz = np.asarray(f_mhz, dtype=float)
    return -1e-2 * length_m * (2 * np.sqrt(f_mhz) + 0.023 * f_mhz + 0.05 / np.sqrt(f_mhz))


def frequencies():
    return np.logspace(math.log10(F_LOW_MHZ), math.log10(F_HIGH_MHZ), POINTS)


def ladder_response(ladder, f_mhz, load_c=LOAD_F):
    """(voltage gain, output impedance) of one side, driven by an ideal source and loaded by load_c."""
    source_r, series_r, arm_r, arm_c, end_r = ladder
    s = 2j * math.pi * np.asarray(f_mhz, dtype=float) * 1e6
    a, b, c, d = np.ones_like(s), np.zeros_like(s), np.zeros_like(s), np.ones_like(s)

    def series(a, b, c, d, impedance):
        return a, a * impedance + b, c, c * impedance + d

    def shunt(a, b, c, d, admittance):
        return a + b * admittance, b, c + d * admittance, d

    a, b, c, d = series(a, b, c, d, source_r)
    for resistance, arm_resistance, capacitance in zip(series_r, arm_r, arm_c):
        a, b, c, d = series(a, b, c, d, resistance)
        a, b, c, d = shunt(a, b, c, d, 1.0 / (arm_resistance + 1.0 / (s * capacitance)))
    a, b, c, d = shunt(a, b, c, d, 1.0 / end_r + s * load_c)
    return 1.0 / a, b / a


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def _ladder(x):
    values = np.exp(x)
    n = SECTIONS
    return values[0], values[1:1 + n], values[1 + n:1 + 2 * n], values[1 + 2 * n:1 + 3 * n], values[-1]


def _residual(x, length_m, f_mhz, load_c):
    gain, _ = ladder_response(_ladder(x), f_mhz, load_c)
    return 20 * np.log10(np.abs(gain)) - cable_db(length_m, f_mhz)


def _solve(x, length_m, f_mhz, load_c, iterations):
    """Levenberg-Marquardt on the logarithms of the element values."""
    damping = 1e-2
    error = _residual(x, length_m, f_mhz, load_c)
    for _ in range(iterations):
        jacobian = np.empty((len(f_mhz), len(x)))
        for k in range(len(x)):
            step = np.zeros_like(x)
            step[k] = 1e-6
            jacobian[:, k] = (_residual(x + step, length_m, f_mhz, load_c) - error) / 1e-6
        normal = jacobian.T @ jacobian
        move = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ error)
        trial_x = x + np.clip(move, -0.3, 0.3)
        trial = _residual(trial_x, length_m, f_mhz, load_c)
        if np.all(np.isfinite(trial)) and np.sum(trial ** 2) < np.sum(error ** 2):
            x, error, damping = trial_x, trial, max(damping / 3, 1e-9)
        else:
            damping *= 4
        if damping > 1e9:
            break
    return x, float(np.max(np.abs(error)))


def fit(length_m, load_c=LOAD_F, iterations=400):
    """The best of a fixed grid of starts: section poles from first_pole_mhz up in steps of ratio."""
    f_mhz = frequencies()
    best = None
    for first_pole_mhz in (0.3, 1.0, 3.0):
        for ratio in (2.0, 3.0, 4.0):
            arm_c = [1.0 / (2 * math.pi * first_pole_mhz * ratio ** k * 1e6 * 10.0) for k in range(SECTIONS)]
            x = np.log(np.array([2.0, *[10.0] * SECTIONS, *[10.0 / math.sqrt(ratio)] * SECTIONS, *arm_c, 200.0]))
            x, error = _solve(x, length_m, f_mhz, load_c, iterations)
            x = _impedance_limited(x, f_mhz, load_c)
            error = float(np.max(np.abs(_residual(x, length_m, f_mhz, load_c))))
            if best is None or error < best[0]:
                best = (error, x)
    return _ladder(best[1])


def _impedance_limited(x, f_mhz, load_c):
    """Scale the impedance level down until the output impedance is within Z_OUT_MAX."""
    z_out = output_impedance(_ladder(x), load_c)
    if z_out <= Z_OUT_MAX:
        return x
    scale = math.log(Z_OUT_MAX / z_out)
    n = SECTIONS
    return np.concatenate([x[:1 + 2 * n] + scale, x[1 + 2 * n:1 + 3 * n] - scale, x[-1:] + scale])


def fit_error_db(length_m, ladder, load_c=LOAD_F):
    f_mhz = frequencies()
    gain, _ = ladder_response(ladder, f_mhz, load_c)
    return float(np.max(np.abs(20 * np.log10(np.abs(gain)) - cable_db(length_m, f_mhz))))


def output_impedance(ladder, load_c=LOAD_F):
    f_mhz = np.concatenate([[1e-6], frequencies()])
    return float(np.max(np.abs(ladder_response(ladder, f_mhz, load_c)[1])))


def dc_gain(ladder):
    source_r, series_r, _, _, end_r = ladder
    return end_r / (source_r + sum(series_r) + end_r)


# ---------------------------------------------------------------------------
# SPICE text
# ---------------------------------------------------------------------------

def spice_text(length_m, ladder):
    source_r, series_r, arm_r, arm_c, end_r = ladder
    name = f"cat5_{length_m:g}m"
    lines = [
        "* " + "-" * 75,
        f"* {name}.spice   CAT5 ladder for {length_m:g} m of cable",
        "* " + "-" * 75,
        f"* Generated by eqtools/cat5.py from the CAT5 loss law; do not edit by hand.",
        f"* Fit error {fit_error_db(length_m, ladder):.3f} dB from 1 to 100 MHz with {LOAD_F * 1e12:g} pF per side as load,",
        f"* output impedance at most {output_impedance(ladder):.1f} ohm per side, DC gain {dc_gain(ladder):.4f}.",
        f".subckt {name} inp inn outp outn vss",
    ]
    for side, first, last in (("p", "inp", "outp"), ("n", "inn", "outn")):
        lines.append(f"rs{side} {first} {side}0 {source_r:.6g}")
        node = f"{side}0"
        for k in range(SECTIONS):
            following = last if k == SECTIONS - 1 else f"{side}{k + 1}"
            lines.append(f"r{side}{k + 1} {node} {following} {series_r[k]:.6g}")
            lines.append(f"ra{side}{k + 1} {following} {side}a{k + 1} {arm_r[k]:.6g}")
            lines.append(f"ca{side}{k + 1} {side}a{k + 1} vss {arm_c[k]:.6g}")
            node = following
        lines.append(f"re{side} {last} vss {end_r:.6g}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def read_ladder(text):
    """The element values of side p, from a file that spice_text wrote. Raises ValueError on anything else."""
    values = {}
    for line in text.splitlines():
        if not line.strip() or line[0] in "*.":
            continue
        words = line.split()
        if len(words) != 4 or words[0][0].lower() not in "rc":
            raise ValueError(f"not a ladder element: {line!r}")
        values[words[0].lower()] = _number(words[3])
    try:
        return (values["rsp"], [values[f"rp{k}"] for k in range(1, SECTIONS + 1)],
                [values[f"rap{k}"] for k in range(1, SECTIONS + 1)], [values[f"cap{k}"] for k in range(1, SECTIONS + 1)],
                values["rep"])
    except KeyError as missing:
        raise ValueError(f"the ladder lacks element {missing}") from None


def _number(word):
    match = re.fullmatch(r"([-+]?\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", word.lower())
    if not match:
        raise ValueError(f"not a number: {word!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1}
    value = float(match[1]) * scale[match[2]]
    if value <= 0:
        raise ValueError(f"not a positive element value: {word!r}")
    return value


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m eqtools.cat5 LENGTH_M OUTPUT.spice")
    length_m = float(argv[1])
    ladder = fit(length_m)
    error, z_out = fit_error_db(length_m, ladder), output_impedance(ladder)
    if error > FIT_BOUND_DB or z_out > Z_OUT_MAX * 1.001:
        raise SystemExit(f"fit of {length_m:g} m misses: {error:.3f} dB, {z_out:.1f} ohm")
    with open(argv[2], "w") as stream:
        stream.write(spice_text(length_m, ladder))
    print(f"{argv[2]}: {length_m:g} m, fit error {error:.3f} dB, output impedance {z_out:.1f} ohm")


if __name__ == "__main__":
    main(sys.argv)
