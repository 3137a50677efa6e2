import math

import numpy as np
import pytest

from birsta import InputError
from birsta.spectrum import fit_error, harmonic_bins, read_codes, sine_fit, spectrum

COUNT = 1024
SIGNAL_BIN = 103
INDEX = np.arange(COUNT)


def tone(amplitude, cycles, phase=0.0):
    return amplitude * np.cos(2 * np.pi * cycles * INDEX / COUNT + phase)


def test_fit_recovers_all_four_parameters():
    samples = tone(114.1, 100.37, 0.7) + 127.5
    fit = sine_fit(samples)
    assert fit.frequency == pytest.approx(100.37 / COUNT, rel=1e-9)
    assert fit.amplitude == pytest.approx(114.1, rel=1e-9)
    assert fit.phase == pytest.approx(0.7, abs=1e-9)
    assert fit.offset == pytest.approx(127.5, abs=1e-9)


def test_fit_frequency_in_hertz():
    samples = tone(50.0, SIGNAL_BIN, -2.0) + 100
    fit = sine_fit(samples, frequency=2.0e6, sample_rate=20e6)
    assert fit.frequency == pytest.approx(SIGNAL_BIN / COUNT * 20e6, rel=1e-9)
    assert fit.phase == pytest.approx(-2.0, abs=1e-9)


def test_worst_code_error():
    samples = tone(114.1, SIGNAL_BIN, 0.3) + 127.5
    assert fit_error(samples) < 1e-9
    samples[200] += 3.0
    assert fit_error(samples) == pytest.approx(3.0, abs=0.02)
    samples[600] -= 4.0
    assert fit_error(samples) == pytest.approx(4.0, abs=0.03)


def test_sndr_and_sfdr_of_one_spur():
    samples = tone(100.0, SIGNAL_BIN) + tone(0.1, 300, 1.0) + 127.5
    result = spectrum(samples)
    assert result.signal_bin == SIGNAL_BIN
    assert result.spur_bin == 300
    assert result.sndr_db == pytest.approx(60.0, abs=1e-6)
    assert result.sfdr_db == pytest.approx(60.0, abs=1e-6)
    assert result.enob == pytest.approx((60.0 - 1.76) / 6.02, abs=1e-6)


def test_noise_adds_as_power():
    samples = tone(100.0, SIGNAL_BIN) + tone(0.1, 300) + tone(0.1, 411)
    result = spectrum(samples)
    assert result.sndr_db == pytest.approx(60.0 - 10 * math.log10(2), abs=1e-6)
    assert result.sfdr_db == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("large, small", [(250, 400), (400, 250)])
def test_largest_spur_in_either_order(large, small):
    samples = tone(100.0, SIGNAL_BIN) + tone(0.2, large) + tone(0.05, small)
    result = spectrum(samples)
    assert result.spur_bin == large
    assert result.sfdr_db == pytest.approx(20 * math.log10(100.0 / 0.2), abs=1e-6)


def test_folded_harmonic_sets_sfdr():
    folded = harmonic_bins(SIGNAL_BIN, COUNT)
    assert folded[5] == COUNT - 5 * SIGNAL_BIN
    samples = tone(100.0, SIGNAL_BIN) + tone(0.3, 5 * SIGNAL_BIN) + tone(0.1, 2 * SIGNAL_BIN)
    result = spectrum(samples)
    assert result.spur_bin == folded[5] == 509
    assert result.sfdr_db == pytest.approx(20 * math.log10(100.0 / 0.3), abs=1e-6)


def test_nyquist_spur_counts_once():
    alternating = 0.1 * (-1.0) ** INDEX
    result = spectrum(tone(100.0, SIGNAL_BIN) + alternating)
    assert result.spur_bin == COUNT // 2
    assert result.sfdr_db == pytest.approx(60.0 - 10 * math.log10(2), abs=1e-6)


def test_dc_is_not_noise():
    plain = spectrum(tone(100.0, SIGNAL_BIN) + tone(0.1, 300))
    shifted = spectrum(tone(100.0, SIGNAL_BIN) + tone(0.1, 300) + 127.5)
    assert shifted.sndr_db == pytest.approx(plain.sndr_db, abs=1e-9)


def test_ideal_eight_bit_quantiser():
    samples = np.floor(tone(127.99, SIGNAL_BIN) + 128)
    result = spectrum(samples)
    assert 49.0 < result.sndr_db < 50.5
    assert result.enob == pytest.approx(8.0, abs=0.15)


def test_signal_bin_must_be_inside_the_band():
    with pytest.raises(InputError, match="between DC and Nyquist"):
        spectrum(tone(1.0, SIGNAL_BIN), signal_bin=COUNT // 2)
    with pytest.raises(InputError, match="even"):
        spectrum(np.ones(1023))


def test_read_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(str(code) for code in range(20)) + "\n")
    assert list(read_codes(path)) == list(range(20))


def test_missing_codes_file(tmp_path):
    with pytest.raises(InputError, match="file not found"):
        read_codes(tmp_path / "absent.txt")


def test_garbled_codes_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(["12"] * 10 + ["1x2"] + ["12"] * 10) + "\n")
    with pytest.raises(InputError, match="line 11: not a number"):
        read_codes(path)
    path.write_text("\n".join(["12"] * 10 + ["12.5"] + ["12"] * 10) + "\n")
    with pytest.raises(InputError, match="integers"):
        read_codes(path)
    path.write_text("\n".join(["12"] * 10 + ["12 13"] + ["12"] * 10) + "\n")
    with pytest.raises(InputError, match="line 11: expected 1 columns"):
        read_codes(path)
