import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from birsta import InputError
from birsta.decode import CODE_FILE, LATENCY as DECODER_LATENCY, TESTBENCH, VECTOR_FILE, SimulationError, decode

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_decode_cases as case  # noqa: E402

VDD = case.VDD
LATENCY = 5


def test_latency_constant_matches_logic():
    assert DECODER_LATENCY == LATENCY


@pytest.fixture(scope="module")
def sequence(tmp_path_factory):
    work = tmp_path_factory.mktemp("decode")
    return decode(CASES / "decode_sequence.txt", VDD, work), work


def test_codes_at_known_edges(sequence):
    codes, _ = sequence
    rises = np.array([case.rise(period) for period in range(case.PERIODS)])
    assert len(codes.time) == case.PERIODS
    assert np.allclose(codes.time, rises + case.EDGE / 2, atol=1e-12)

    expected = case.expected_codes()
    assert [expected[sample][0] for sample in (1, 2, 3, 4)] == [127, 128, 0, 255]
    for sample, (dout, rawout) in expected.items():
        edge = sample + LATENCY
        assert codes.dout[edge] == dout, f"sample {sample}"
        test_high = not case.TEST_LOW[0] < case.rise(edge) < case.TEST_LOW[1]
        assert codes.rawout[edge] == (rawout if test_high else 0), f"sample {sample}"


def test_latency_in_rising_edges(sequence):
    codes, _ = sequence
    for sample, (dout, _) in case.expected_codes().items():
        sampled = case.fall(sample)
        after = np.nonzero(codes.time > sampled)[0]
        shown = after[np.argmax(codes.dout[after] == dout)]
        assert shown - after[0] + 1 == LATENCY


def test_cleared_while_powered_down(sequence):
    codes, _ = sequence
    held = codes.time < case.PD_RELEASE
    assert held.sum() == 2
    assert np.all(codes.dout[held] == 0) and np.all(codes.rawout[held] == 0)


def test_outputs_written(sequence):
    codes, work = sequence
    assert sorted(path.name for path in work.iterdir()) == sorted([CODE_FILE, VECTOR_FILE])
    lines = (work / CODE_FILE).read_text().split("\n")
    assert lines[0] == "# time_ns dout rawout"
    assert lines[7].split() == ["310.0500", "127", "01010101010101"]
    assert len([line for line in lines if line]) == len(codes.dout) + 1
    assert (work / VECTOR_FILE).read_text().split("\n")[0] == "500"


def test_header_line_accepted(tmp_path):
    names = " ".join(f"time {name}" for name in case.NAMES)
    source = (CASES / "decode_sequence.txt").read_text()
    wrdata = tmp_path / "named.txt"
    wrdata.write_text(names + "\n" + source)
    codes = decode(wrdata, VDD, tmp_path / "work")
    assert codes.dout[6] == 127


def assert_nothing_left(work):
    assert not work.exists() or list(work.iterdir()) == []


def test_midrail_bit_at_capture_edge(tmp_path):
    with pytest.raises(InputError, match=r"d3h at 0\.600 V, between the rails, on the rising clock edge"):
        decode(CASES / "decode_midrail.txt", VDD, tmp_path / "work")
    assert_nothing_left(tmp_path / "work")


def test_unknown_output_fails_icarus(tmp_path):
    with pytest.raises(SimulationError, match="unknown output"):
        decode(CASES / "decode_no_reset.txt", VDD, tmp_path / "work")
    assert_nothing_left(tmp_path / "work")


def test_icarus_build_failure(tmp_path):
    with pytest.raises(SimulationError, match="iverilog failed"):
        decode(CASES / "decode_sequence.txt", VDD, tmp_path / "work", sources=(TESTBENCH,))
    assert_nothing_left(tmp_path / "work")


def test_failure_removes_earlier_outputs(tmp_path):
    work = tmp_path / "work"
    decode(CASES / "decode_sequence.txt", VDD, work)
    with pytest.raises(InputError):
        decode(CASES / "decode_midrail.txt", VDD, work)
    assert_nothing_left(work)


def test_missing_file(tmp_path):
    with pytest.raises(InputError, match="file not found"):
        decode(tmp_path / "absent.txt", VDD, tmp_path / "work")


def test_garbled_line(tmp_path):
    lines = (CASES / "decode_sequence.txt").read_text().split("\n")
    lines[40] = lines[40].replace("1.2", "1.2V", 1)
    wrdata = tmp_path / "garbled.txt"
    wrdata.write_text("\n".join(lines))
    with pytest.raises(InputError, match="line 41: not a number"):
        decode(wrdata, VDD, tmp_path / "work")
    assert_nothing_left(tmp_path / "work")


def test_wrong_column_count(tmp_path):
    lines = (CASES / "decode_sequence.txt").read_text().split("\n")
    wrdata = tmp_path / "short.txt"
    wrdata.write_text("\n".join(" ".join(line.split()[:-2]) for line in lines))
    with pytest.raises(InputError, match="38 columns, expected 40"):
        decode(wrdata, VDD, tmp_path / "work")


def test_truncated_last_line(tmp_path):
    text = (CASES / "decode_sequence.txt").read_text().rstrip("\n")
    wrdata = tmp_path / "truncated.txt"
    wrdata.write_text(text[:-30])
    with pytest.raises(InputError, match=r"line 190: "):
        decode(wrdata, VDD, tmp_path / "work")


def test_icarus_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(SimulationError, match="iverilog not found"):
        decode(CASES / "decode_sequence.txt", VDD, tmp_path / "work")
