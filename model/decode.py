"""Output codes from an ngspice wrdata table of DOUT0..DOUT9 and DVALID."""

import re
from pathlib import Path

import numpy as np

BITS = 10
OUTPUTS = tuple(f"dout{bit}" for bit in range(BITS)) + ("dvalid",)


class WaveformError(ValueError):
    pass


def vector_name(text):
    """v(dout3), V(DOUT3) and dout3 all name the same vector."""
    text = text.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", text)
    return match.group(1) if match else text


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=OUTPUTS):
    """Vectors of a wrdata table as {name: (time, value)}.

    Both layouts are read: a (time, value) pair per vector, which is the default, and one
    time column followed by the values (wr_singlescale). A header line (wr_vecnames) names
    the vectors, otherwise they are taken in the order of names.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"waveform not found: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")

    header = None
    if not is_number(lines[0][0]):
        header = [vector_name(word) for word in lines[0]]
        lines = lines[1:]
    if not lines:
        raise WaveformError(f"{path}: no data rows")

    columns = len(lines[0])
    for row, words in enumerate(lines, start=2 if header else 1):
        if len(words) != columns:
            raise WaveformError(f"{path}: row {row} has {len(words)} columns, expected {columns}")
    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None

    # column of each vector and of its time
    if header is not None:
        if len(header) != columns:
            raise WaveformError(f"{path}: header has {len(header)} names for {columns} columns")
        paired = columns % 2 == 0 and all(header[k] == header[0] for k in range(0, columns, 2))
        value_columns = range(1, columns, 2) if paired else range(1, columns)
        found = [header[column] for column in value_columns]
    else:
        found = list(names)
        if columns == 2 * len(found):
            paired = True
        elif columns == len(found) + 1:
            paired = False
        else:
            raise WaveformError(f"{path}: {columns} columns do not fit {len(found)} vectors")

    vectors = {}
    for index, name in enumerate(found):
        if paired:
            vectors[name] = (table[:, 2 * index], table[:, 2 * index + 1])
        else:
            vectors[name] = (table[:, 0], table[:, 1 + index])
    missing = [name for name in names if name not in vectors]
    if missing:
        raise WaveformError(f"{path}: vectors {missing} not in the table")
    return vectors


def sample(time, value, strobes):
    """Values at the strobe times, linear between points; a strobe past the data is an error."""
    strobes = np.atleast_1d(np.asarray(strobes, dtype=float))
    if strobes.min() < time[0] or strobes.max() > time[-1]:
        raise WaveformError(
            f"strobes {strobes.min():.4g} to {strobes.max():.4g} s outside the data, "
            f"{time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(strobes, time, value)


def decode(path, strobes, vdd, names=OUTPUTS, reverse_bits=False):
    """Codes and DVALID at each strobe, DOUT9 the MSB (DOUT0 with reverse_bits)."""
    vectors = read_wrdata(path, names)
    levels = {name: sample(*vectors[name], strobes) > vdd / 2 for name in names}

    codes = np.zeros(np.size(strobes), dtype=np.int64)
    for bit in range(BITS):
        weight = 1 << (BITS - 1 - bit if reverse_bits else bit)
        codes += weight * levels[names[bit]]
    valid = levels[names[BITS]]
    return codes, valid
