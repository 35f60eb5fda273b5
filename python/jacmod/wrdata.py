"""Columns of a table that ngspice wrote with wrdata and set wr_vecnames."""

import math


def read_columns(path, names):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no sweep data")
    header, rows = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: columns missing: {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: ragged row: {' '.join(row)}")
        for name, text in zip(header, row):
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} is not a number: {text}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is {text}")
            columns[name].append(value)
    return columns
