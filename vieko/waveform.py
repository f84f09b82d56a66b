from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read(path, required=()):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror or error})") from error

    # Lines starting with '#' are notes, such as the origin of a test case
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields and not fields[0].startswith("#")]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    header_line, names = lines[0]
    if names[0] != "time":
        raise WaveformError(f"{path}:{header_line}: header must start with 'time', found {names[0]!r}")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}:{header_line}: repeated column name in header")
    missing = [name for name in required if name not in names]
    if missing:
        raise WaveformError(f"{path}: missing column(s) {', '.join(missing)}")

    rows = lines[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data row(s), at least 2 needed")
    for number, fields in rows:
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")

    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise WaveformError(f"{path}:{number}: not a number: {field!r}") from None
        raise

    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WaveformError(f"{path}:{rows[row][0]}: {names[column]} is {data[row, column]}")

    time = data[:, 0]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        row = backwards[0] + 1
        raise WaveformError(f"{path}:{rows[row][0]}: time goes backwards ({time[row - 1]:e} to {time[row]:e})")
    if not time[-1] > time[0]:
        raise WaveformError(f"{path}: record spans no time")

    return {name: data[:, column].copy() for column, name in enumerate(names)}
