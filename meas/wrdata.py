import math
import numpy as np


class DataError(Exception):
    pass


def table(path, least=2):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error
    if not header:
        raise DataError(f"{path}: empty file")
    if len(rows) < least:
        raise DataError(f"{path}: fewer than {least} rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise DataError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise DataError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: a value is not finite")
    return header, data


def read(path, columns):
    header, data = table(path)
    missing = [heading for heading in columns.values() if heading not in header]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")
    return {name: data[:, header.index(heading)] for name, heading in columns.items()}


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise DataError(f"{what}: not a number ({text!r})") from error
    if not math.isfinite(value):
        raise DataError(f"{what}: not finite ({text!r})")
    return value
