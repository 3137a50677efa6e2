from pathlib import Path

import numpy as np
import pytest

from birsta import InputError
from birsta.trim import (LSB, backend_part, confirm, decision, normal_mode_differences, pick, read_record, replay,
                         run_trim, step_error, trim_inputs)

CASES = Path(__file__).parent / "cases"
VREF = 0.5
PAIRS = {-1: "00", 0: "01", 1: "11"}


def rawout_word(vin, forced, step):
    """RAWOUT of an ideal back end behind a stage 1 whose reference step is off by step."""
    residue = 2 * vin - forced * VREF * (1 + step)
    bits = PAIRS[forced]
    for _ in range(2, 7):
        value = 1 if residue > VREF / 4 else -1 if residue < -VREF / 4 else 0
        bits += PAIRS[value]
        residue = 2 * residue - value * VREF
    count = sum(residue > level for level in (0.25, 0.0, -0.25))
    return int(bits + f"{count:02b}", 2)


def converter(error_at_code_two):
    def measure(code, forced, vin):
        return rawout_word(vin, forced, error_at_code_two + 0.0025 * (code - 2))
    return measure


def test_inputs_span_one_lsb_below_threshold():
    inputs = trim_inputs()
    assert len(inputs) == 8
    assert np.all(inputs < 0.125)
    assert inputs.max() == pytest.approx(0.125 - LSB / 16)
    assert inputs.min() == pytest.approx(0.125 - 15 * LSB / 16)
    assert np.allclose(np.diff(np.sort(inputs)), LSB / 8)


def test_backend_part_and_decisions():
    word = int("11" + "00" + "01" + "11" + "10" + "01" + "11", 2)
    assert [decision(word, stage) for stage in range(1, 7)] == [1, -1, 0, 1, 0, 0]
    assert backend_part(word) == -32 + 8 + 3
    assert backend_part(rawout_word(0.1245, 0, 0.0)) - backend_part(rawout_word(0.1245, 1, 0.0)) == 64


@pytest.mark.parametrize("error, code_now, expected", [
    (-0.012, 2, 7),
    (0.020, 12, 4),
    (0.020, 2, 0),
    (-0.050, 10, 15),
])
def test_pick_from_exact_changes(error, code_now, expected):
    changes = [64 * (1 + error)] * 8
    assert step_error(changes) == pytest.approx(error)
    assert pick(changes, code_now) == expected


def test_confirm_in_percent():
    assert confirm([64.5] * 4 + [63.5] * 3 + [64.0]) == pytest.approx(100 * (0.5 / 8) / 64)
    assert confirm([63.0] * 8) == pytest.approx(-100 / 64)


@pytest.mark.parametrize("error, code_now, expected", [(-0.012, 2, 7), (0.020, 12, 4)])
def test_trim_on_a_synthetic_converter(error, code_now, expected):
    start = error - 0.0025 * (code_now - 2)
    result = run_trim(converter(start), code_now)
    assert result.start_code == code_now
    assert result.code == expected
    assert result.error_pct == pytest.approx(100 * error, abs=0.2)
    assert abs(result.residual_pct) < 0.2
    assert len(result.changes) == len(result.confirmation) == 8


def test_trim_residual_when_the_range_runs_out():
    result = run_trim(converter(0.020), 2)
    assert result.code == 0
    assert result.residual_pct == pytest.approx(1.5, abs=0.2)


def test_force_not_applied():
    def stuck(code, forced, vin):
        return rawout_word(vin, 0, 0.0)
    with pytest.raises(InputError, match=r"shows D1 = \+0 while \+1 was forced"):
        run_trim(stuck)


def test_several_words_averaged():
    def repeated(code, forced, vin):
        return [rawout_word(vin, forced, -0.012)] * 3
    assert run_trim(repeated).code == 7


def test_change_count_checked():
    with pytest.raises(InputError, match="need 8 code changes"):
        pick([64.0] * 7, 2)
    with pytest.raises(InputError, match="outside 0..15"):
        pick([64.0] * 8, 16)


def test_replay_of_a_record():
    result = run_trim(replay(read_record(CASES / "trim_record.txt")))
    assert result.code == 7
    assert abs(result.residual_pct) < 0.2


def test_record_without_the_picked_code(tmp_path):
    lines = (CASES / "trim_record.txt").read_text().split("\n")
    path = tmp_path / "record.txt"
    path.write_text("\n".join(line for line in lines if not line.startswith("7 ")))
    with pytest.raises(InputError, match="no recorded RAWOUT at code 7"):
        run_trim(replay(read_record(path)))


def test_missing_record(tmp_path):
    with pytest.raises(InputError, match="file not found"):
        read_record(tmp_path / "absent.txt")


def test_garbled_record(tmp_path):
    lines = (CASES / "trim_record.txt").read_text().split("\n")
    lines[3] = lines[3] + " 1"
    path = tmp_path / "record.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(InputError, match="line 4: expected 4 columns"):
        read_record(path)


def test_normal_mode_differences_counts_leaked_forces():
    assert normal_mode_differences([128, 128], [128, 128]) == 0
    assert normal_mode_differences([128, 128], [192, 128]) == 1
    assert normal_mode_differences([128, 128], [128, 64]) == 1
    assert normal_mode_differences([128], [192, 64]) == 2
    assert normal_mode_differences([127, 127], [128, 126]) == 2


@pytest.mark.parametrize("unforced, forced", [
    ([], [128]), ([128], []), ([128, 129], [128]), ([128], [256]), ([128], [-1]), ([128.5], [128]), (["128"], [128])])
def test_normal_mode_differences_refuses_bad_codes(unforced, forced):
    with pytest.raises(InputError):
        normal_mode_differences(unforced, forced)
