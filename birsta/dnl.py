from typing import NamedTuple

import numpy as np

from birsta.textfile import InputError, integer_column, read_table

LSB = 1.0 / 256
NEIGHBOURS = 2


class DnlResult(NamedTuple):
    worst_lsb: float
    worst_code: int
    transition_input: float
    near_codes: tuple
    table: dict


def read_sweep(path):
    columns = read_table(path, ("input", "code", "d1"), minimum_rows=3)
    return (columns["input"],
            integer_column(path, "code", columns["code"]),
            integer_column(path, "d1", columns["d1"]))


def _decisions(d1, count):
    d1 = np.asarray(d1)
    if d1.shape != (count,):
        raise InputError(f"D1 list has {d1.size} entries, expected {count}")
    if not np.all(np.isin(d1, (-1, 0, 1))):
        raise InputError("D1 values must be -1, 0 or +1")
    return d1.astype(int)


def dnl(inputs, codes, d1, lsb=LSB):
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.ndim != 1 or len(inputs) < 3 or codes.shape != inputs.shape:
        raise InputError(f"inputs and codes must be equal lists of at least 3 points "
                         f"({inputs.size} and {codes.size} given)")
    d1 = _decisions(d1, len(inputs))
    if np.any(codes != np.rint(codes)):
        raise InputError("codes must be integers")
    codes = codes.astype(int)

    steps = np.diff(inputs)
    step = float(np.mean(steps))
    if step <= 0 or np.any(np.abs(steps - step) > 0.01 * step):
        raise InputError("inputs must rise in equal steps")

    changes = np.nonzero(d1[1:] != d1[:-1])[0]
    if len(changes) == 0:
        raise InputError(f"D1 stays at {d1[0]:+d} over the sweep "
                         f"({inputs[0] * 1e3:.3f} to {inputs[-1] * 1e3:.3f} mV), the transition is outside it")

    # the first and last codes seen are only partly inside the sweep
    first, last = codes[0], codes[-1]
    if last <= first + 1:
        raise InputError(f"sweep covers no whole code (codes {first} to {last})")
    table = {}
    for code in range(first + 1, last):
        width = np.count_nonzero(codes == code) * step / lsb
        table[code] = float(width - 1.0)

    around = codes[changes[0]:changes[-1] + 2]
    near = tuple(code for code in range(around.min() - NEIGHBOURS + 1, around.max() + NEIGHBOURS)
                 if code in table)
    if not near:
        raise InputError("no whole code next to the D1 change, move the sweep to centre it")
    worst = max(near, key=lambda code: abs(table[code]))
    transition = 0.5 * (inputs[changes[0]] + inputs[changes[-1] + 1])
    return DnlResult(abs(table[worst]), worst, float(transition), near, table)


def transition_interval(inputs, d1, below, above):
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or len(inputs) < 2:
        raise InputError("need D1 at two inputs or more")
    d1 = _decisions(d1, len(inputs))
    order = np.argsort(inputs)
    inputs, d1 = inputs[order], d1[order]

    low_side = inputs[d1 <= below]
    high_side = inputs[d1 >= above]
    if len(low_side) == 0 or len(high_side) == 0:
        raise InputError(f"D1 does not pass from {below:+d} to {above:+d} between "
                         f"{inputs[0] * 1e3:.3f} and {inputs[-1] * 1e3:.3f} mV")

    # a noisy decision can flip more than once, so span every flip
    low, high = low_side.max(), high_side.min()
    return (float(min(low, high)), float(max(low, high)))
