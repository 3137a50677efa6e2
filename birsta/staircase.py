from typing import NamedTuple

import numpy as np

from birsta.textfile import InputError, integer_column, read_table

LEVELS = 32


class StaircaseError(NamedTuple):
    worst_lsb: float
    worst_level: int
    slope: float
    intercept: float
    residuals: np.ndarray


def read_codes(path, levels=LEVELS):
    values = read_table(path, ("code",))["code"]
    if len(values) != levels:
        raise InputError(f"{path}: {len(values)} codes, expected {levels}")
    return integer_column(path, "code", values)


def _codes(codes, name="codes"):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) == 0:
        raise InputError(f"{name} must be a non-empty list")
    if not np.all(np.isfinite(codes)):
        raise InputError(f"{name} are not all finite")
    return codes


def staircase_error(codes, levels=LEVELS):
    codes = _codes(codes)
    if len(codes) != levels:
        raise InputError(f"{len(codes)} codes, expected {levels}")

    # gain and offset are no linearity error
    index = np.arange(levels)
    slope, intercept = np.polyfit(index, codes, 1)
    residuals = codes - (slope * index + intercept)
    worst = int(np.argmax(np.abs(residuals)))
    return StaircaseError(float(abs(residuals[worst])), worst, float(slope), float(intercept), residuals)


def worst_difference(first, second):
    first, second = _codes(first, "first codes"), _codes(second, "second codes")
    if len(first) != len(second):
        raise InputError(f"code lists differ in length: {len(first)} and {len(second)}")
    difference = np.abs(first - second)
    worst = int(np.argmax(difference))
    return float(difference[worst]), worst
