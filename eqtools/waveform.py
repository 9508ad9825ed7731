# ---------------------------------------------------------------------------
# waveform.py   Reading ngspice wrdata files
# ---------------------------------------------------------------------------

import math

import numpy as np


def read_wrdata(path, columns):
    """Time and the named columns of a file that ngspice's wrdata wrote (time and value in pairs).

    columns names the vectors in the order they were written. Any missing file, short row, text or
    non-finite number raises ValueError, so a broken run never reads as a waveform.
    """
    try:
        with open(path) as stream:
            lines = [line for line in stream if line.strip()]
    except OSError as error:
        raise ValueError(f"no waveform file: {error}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if len(words) != 2 * len(columns):
            raise ValueError(f"{path}:{number}: {len(words)} fields, expected {2 * len(columns)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if len(rows) < 4:
        raise ValueError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(columns)}


def read_response(path):
    """Frequency and complex value of a file that ngspice's wrdata wrote for one complex AC vector.

    Each row holds the frequency, the real part and the imaginary part. Any missing file, short row,
    text or non-finite number raises ValueError.
    """
    try:
        with open(path) as stream:
            lines = [line for line in stream if line.strip()]
    except OSError as error:
        raise ValueError(f"no response file: {error}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if len(words) != 3:
            raise ValueError(f"{path}:{number}: {len(words)} fields, expected frequency, real and imaginary part")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no rows")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]
