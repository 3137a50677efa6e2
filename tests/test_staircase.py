from pathlib import Path

import numpy as np
import pytest

from birsta import InputError
from birsta.staircase import read_codes, staircase_error, worst_difference

LEVELS = 32
INDEX = np.arange(LEVELS)
CASES = Path(__file__).parent / "cases"


def leverage(level):
    centred = INDEX - INDEX.mean()
    return 1 / LEVELS + centred[level] ** 2 / np.sum(centred ** 2)


def test_gain_and_offset_removed():
    result = staircase_error(3.0 + 7.9 * INDEX)
    assert result.worst_lsb < 1e-9
    assert result.slope == pytest.approx(7.9, abs=1e-9)
    assert result.intercept == pytest.approx(3.0, abs=1e-9)


def test_known_error_at_known_code():
    codes = 4.0 + 8.0 * INDEX
    codes[17] += 2.0
    result = staircase_error(codes)
    assert result.worst_level == 17
    assert result.worst_lsb == pytest.approx(2.0 * (1 - leverage(17)), abs=1e-9)


@pytest.mark.parametrize("errors, worst", [((1.5, -1.0), 5), ((1.0, -1.5), 20)])
def test_worst_of_two_errors_in_either_order(errors, worst):
    codes = 4.0 + 8.0 * INDEX
    codes[5] += errors[0]
    codes[20] += errors[1]
    result = staircase_error(codes)
    assert result.worst_level == worst
    assert result.worst_lsb == pytest.approx(max(abs(error) for error in errors), abs=0.1)


def test_level_count_checked():
    with pytest.raises(InputError, match="31 codes, expected 32"):
        staircase_error(np.arange(31))


@pytest.mark.parametrize("first, second, index", [([3, 9, 0], [4, 7, 0], 1), ([3, 7, 0], [5, 8, 0], 0)])
def test_worst_difference_in_either_order(first, second, index):
    worst, where = worst_difference(first, second)
    assert where == index
    assert worst == abs(first[index] - second[index])
    assert worst_difference(second, first) == (worst, where)


def test_worst_difference_length_checked():
    with pytest.raises(InputError, match="differ in length"):
        worst_difference([1, 2, 3], [1, 2])


def test_read_staircase_file():
    codes = read_codes(CASES / "staircase_codes.txt")
    result = staircase_error(codes)
    assert result.worst_level == 9
    assert result.slope == pytest.approx(7.0, abs=0.01)
    assert result.worst_lsb == pytest.approx(1 - leverage(9), abs=1e-9)


def test_missing_staircase_file(tmp_path):
    with pytest.raises(InputError, match="file not found"):
        read_codes(tmp_path / "absent.txt")


def test_garbled_staircase_file(tmp_path):
    lines = (CASES / "staircase_codes.txt").read_text().split("\n")
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines[:-3]))
    with pytest.raises(InputError, match="expected 32"):
        read_codes(path)
    lines[5] = "4o"
    path.write_text("\n".join(lines))
    with pytest.raises(InputError, match="not a number"):
        read_codes(path)
