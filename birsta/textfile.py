from pathlib import Path

import numpy as np


class InputError(ValueError):
    pass


def read_table(path, columns, minimum_rows=1):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: file not found")

    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            # blank and comment lines
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != len(columns):
                raise InputError(
                    f"{path}: line {number}: expected {len(columns)} columns "
                    f"({' '.join(columns)}), found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise InputError(f"{path}: line {number}: not a number: {text!r}") from None
            if not all(np.isfinite(values)):
                raise InputError(f"{path}: line {number}: value is not finite: {text!r}")
            rows.append(values)

    if len(rows) < minimum_rows:
        raise InputError(f"{path}: {len(rows)} data rows, at least {minimum_rows} needed")
    table = np.array(rows, dtype=float)
    return {name: table[:, index] for index, name in enumerate(columns)}


def integer_column(path, name, values):
    rounded = np.rint(values)
    if np.any(np.abs(values - rounded) > 1e-9):
        raise InputError(f"{path}: column {name} must hold integers")
    return rounded.astype(int)
