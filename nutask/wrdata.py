# ==============================================================================
# wrdata.py  columns of an ngspice wrdata file
# ==============================================================================

import os
from pathlib import Path

import numpy as np

STEP_SPREAD = 0.01      # allowed step variation, fraction of the median step


class DataError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _column_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# Every reader of the package fails alike on a missing or unreadable file.
def read_text(path, error=DataError):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except OSError as failure:
        raise error(f"{path}: cannot read ({failure.strerror})") from None


def read_columns(path, columns):
    path = Path(path)
    text = read_text(path)

    lines = text.splitlines()
    first = next((number for number, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise DataError(f"{path}: empty file")
    names = [_column_name(name) for name in lines[first].split()]
    if all(_is_number(name) for name in names):
        raise DataError(f"{path}: no header line of column names (the deck needs set wr_vecnames)")
    missing = [name for name in columns if name not in names]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)} (columns are {' '.join(names)})")

    body = lines[first + 1:]
    try:
        data = np.loadtxt(body, ndmin=2)
    except ValueError:
        raise DataError(f"{path}: {_first_bad_line(body, len(names), first + 2)}") from None
    if data.shape[0] == 0:
        raise DataError(f"{path}: no rows")
    if data.shape[1] != len(names):
        raise DataError(f"{path}: rows hold {data.shape[1]} values for {len(names)} names")
    if not np.isfinite(data).all():
        row = int(np.flatnonzero(~np.isfinite(data).all(axis=1))[0])
        raise DataError(f"{path}: value not finite in row {row + 1}")
    return {name: data[:, names.index(name)] for name in columns}


# Only on failure, so the loop over lines costs nothing in a good run.
def _first_bad_line(body, width, line_number):
    for offset, line in enumerate(body):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            return f"line {line_number + offset} holds {len(fields)} values, not {width}"
        if not all(_is_number(field) for field in fields):
            return f"line {line_number + offset} cannot be read as numbers: {line.strip()[:60]!r}"
    return "data cannot be read as numbers"


def check_samples(path, time, need_from, need_to):
    if time.size < 3:
        raise DataError(f"{path}: too short ({time.size} rows)")
    step = np.diff(time)
    if (step <= 0).any():
        row = int(np.flatnonzero(step <= 0)[0]) + 2
        raise DataError(f"{path}: time does not increase at row {row}")
    median = float(np.median(step))
    worst = float(np.abs(step - median).max())
    if worst > STEP_SPREAD * median:
        raise DataError(f"{path}: samples are not uniform (step {median * 1e9:.3f} ns varies by "
                         f"{worst * 1e9:.3f} ns; the deck needs linearize)")
    if time[0] > need_from + median or time[-1] < need_to:
        raise DataError(f"{path}: too short (data cover {time[0] * 1e6:.2f} to {time[-1] * 1e6:.2f} us, "
                         f"the windows need {need_from * 1e6:.2f} to {need_to * 1e6:.2f} us)")
    return median


def data_path(given, file_name):
    # the --file option, else the run folder that signoff names
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / file_name
    raise DataError("no data file: give --file or set SIGNOFF_DIR")
