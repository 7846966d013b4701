# ------------------------------------------------------------------------------
# waves.py: reading ngspice wrdata files
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, empty or not what ngspice writes."""


def read_wrdata(path, vectors, complex_values=False):
    """Columns of a wrdata file as {"scale": array, name: array}.

    ngspice writes one scale column before each vector unless wr_singlescale is
    set, and a real and an imaginary column for each complex vector; a first
    line of names (wr_vecnames) is allowed.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]
    if not lines:
        raise WaveError(f"{path}: no data")
    width = len(lines[0])
    per_vector = 2 if complex_values else 1
    if width == 1 + per_vector * len(vectors):
        single = True
    elif width == (1 + per_vector) * len(vectors):
        single = False
    else:
        raise WaveError(f"{path}: {width} columns, not those of {len(vectors)} {'complex' if complex_values else 'real'} vectors")
    rows = []
    for number, words in enumerate(lines, 1):
        if len(words) != width or not all(map(_is_number, words)):
            raise WaveError(f"{path}: line {number} is garbled: {' '.join(words)[:80]}")
        rows.append([float(word) for word in words])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: holds a value that is not finite")
    columns = {"scale": data[:, 0]}
    for index, name in enumerate(vectors):
        start = 1 + index * per_vector if single else index * (1 + per_vector) + 1
        part = data[:, start:start + per_vector]
        columns[name] = part[:, 0] + 1j * part[:, 1] if complex_values else part[:, 0]
    return columns


def _is_number(word):
    try:
        return not math.isnan(float(word))
    except ValueError:
        return False
