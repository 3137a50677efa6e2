from pathlib import Path

import numpy as np
import pytest

from birsta import InputError
from birsta.dnl import LSB, dnl, read_sweep, transition_interval

CASES = Path(__file__).parent / "cases"
STEP = LSB / 8
FIRST_CODE = 156


def make_sweep(widths, change_after):
    """Codes from their widths in sweep points, D1 going from 0 to +1 after code index change_after."""
    codes = np.repeat(FIRST_CODE + np.arange(len(widths)), widths)
    inputs = 0.125 + (np.arange(len(codes)) - len(codes) / 2) * STEP
    boundary = sum(widths[:change_after + 1])
    d1 = np.where(np.arange(len(codes)) < boundary, 0, 1)
    return inputs, codes, d1


def test_half_lsb_code():
    result = dnl(*make_sweep([3, 8, 8, 4, 8, 8, 5], change_after=3))
    assert result.table == {157: 0.0, 158: 0.0, 159: -0.5, 160: 0.0, 161: 0.0}
    assert result.near_codes == (158, 159, 160, 161)
    assert result.worst_code == 159
    assert result.worst_lsb == pytest.approx(0.5)


@pytest.mark.parametrize("widths, worst_code", [([3, 8, 4, 11, 8, 8, 5], 158), ([3, 8, 5, 12, 8, 8, 5], 159)])
def test_worst_of_two_codes_in_either_order(widths, worst_code):
    result = dnl(*make_sweep(widths, change_after=3))
    assert result.worst_code == worst_code
    assert result.worst_lsb == pytest.approx(0.5)
    assert sorted(abs(result.table[code]) for code in (158, 159)) == [0.375, 0.5]


def test_far_code_not_counted():
    result = dnl(*make_sweep([3, 16, 8, 8, 4, 8, 8, 8, 5], change_after=4))
    assert result.table[157] == pytest.approx(1.0)
    assert result.near_codes == (159, 160, 161, 162)
    assert result.worst_code == 160
    assert result.worst_lsb == pytest.approx(0.5)


def test_missing_code():
    widths = [3, 8, 8, 0, 8, 8, 5]
    result = dnl(*make_sweep(widths, change_after=2))
    assert result.table[159] == pytest.approx(-1.0)
    assert result.worst_code == 159


def test_partial_end_codes_excluded():
    result = dnl(*make_sweep([7, 8, 8, 8, 2], change_after=1))
    assert sorted(result.table) == [157, 158, 159]


def test_transition_outside_sweep_fails():
    inputs, codes, _ = make_sweep([3, 8, 8, 4, 8, 8, 5], change_after=3)
    with pytest.raises(InputError, match="transition is outside"):
        dnl(inputs, codes, np.zeros(len(codes), dtype=int))


def test_sweep_without_whole_code_fails():
    inputs, codes, d1 = make_sweep([5, 6], change_after=0)
    with pytest.raises(InputError, match="no whole code"):
        dnl(inputs, codes, d1)


def test_uneven_inputs_fail():
    inputs, codes, d1 = make_sweep([3, 8, 8, 4, 8, 8, 5], change_after=3)
    inputs[10] += STEP / 2
    with pytest.raises(InputError, match="equal steps"):
        dnl(inputs, codes, d1)


def coarse(inputs):
    return np.where(inputs < -0.118, -1, np.where(inputs < 0.131, 0, 1))


def test_coarse_search_finds_both_transitions():
    inputs = np.linspace(-0.2, 0.2, 21)
    d1 = coarse(inputs)
    assert transition_interval(inputs, d1, 0, 1) == pytest.approx((0.12, 0.14))
    assert transition_interval(inputs, d1, -1, 0) == pytest.approx((-0.12, -0.10))

    order = np.random.default_rng(3).permutation(len(inputs))
    assert transition_interval(inputs[order], d1[order], 0, 1) == pytest.approx((0.12, 0.14))


def test_coarse_search_spans_a_noisy_flip():
    inputs = np.linspace(-0.2, 0.2, 21)
    d1 = coarse(inputs)
    d1[16], d1[17] = 1, 0
    assert transition_interval(inputs, d1, 0, 1) == pytest.approx((0.12, 0.14))


def test_coarse_search_without_change_fails():
    inputs = np.linspace(-0.1, 0.1, 11)
    with pytest.raises(InputError, match=r"from \+0 to \+1"):
        transition_interval(inputs, coarse(inputs), 0, 1)


def test_read_sweep_file():
    inputs, codes, d1 = read_sweep(CASES / "dnl_sweep.txt")
    result = dnl(inputs, codes, d1)
    assert result.worst_code == 159
    assert result.worst_lsb == pytest.approx(0.5)


def test_missing_sweep_file(tmp_path):
    with pytest.raises(InputError, match="file not found"):
        read_sweep(tmp_path / "absent.txt")


def test_garbled_sweep_file(tmp_path):
    lines = (CASES / "dnl_sweep.txt").read_text().split("\n")
    path = tmp_path / "garbled.txt"
    lines[12] = lines[12].rsplit(" ", 1)[0] + " 0.5"
    path.write_text("\n".join(lines))
    with pytest.raises(InputError, match="d1 must hold integers"):
        read_sweep(path)
    lines[12] = lines[12].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines))
    with pytest.raises(InputError, match="line 13: expected 3 columns"):
        read_sweep(path)
