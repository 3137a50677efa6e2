import math

import numpy as np
import pytest

from birsta import tracking
from birsta.textfile import InputError

OMEGA = 2 * math.pi * tracking.FREQUENCY
AMPLITUDE = 0.5


def instants(count=10, first=79.05e-9):
    return first + 50e-9 * np.arange(count)


def ideal(times, phase=0.3):
    return AMPLITUDE * np.sin(OMEGA * times + phase)


def held_samples(times, tau=0.0, hd3=0.0, offset=0.0, phase=0.3):
    """A first-order lag of tau, then hd3 vin^3 and an offset."""
    lag = math.atan(OMEGA * tau)
    linear = AMPLITUDE / math.hypot(1, OMEGA * tau) * np.sin(OMEGA * times + phase - lag)
    return linear + hd3 * linear ** 3 + offset


def test_time_constant_of_a_lag_and_its_sign():
    times = instants()
    result = tracking.fit(times, ideal(times), held_samples(times, tau=0.5e-9))
    assert result.tau_s == pytest.approx(0.5e-9, rel=1e-6)
    assert result.third_v == pytest.approx(0, abs=1e-12)
    # the lag shows in the raw error, about tau times the steepest slope of 3.14 V/us
    assert result.raw_error_v == pytest.approx(0.5e-9 * OMEGA * AMPLITUDE, rel=0.05)
    assert result.error_v < 1e-9

    lead = tracking.fit(times, ideal(times), held_samples(times, tau=-0.5e-9))
    assert lead.tau_s == pytest.approx(-0.5e-9, rel=1e-6)


def test_third_order_coefficient_of_both_signs():
    times = instants()
    for coefficient in (0.02, -0.02):
        result = tracking.fit(times, ideal(times), held_samples(times, tau=0.3e-9, hd3=coefficient, offset=-3e-4))
        # vin^3 of 0.5 V peak holds 0.5^3/4 = 31.25 mV per unit coefficient at the third harmonic
        assert result.third_v == pytest.approx(abs(coefficient) * AMPLITUDE ** 3 / 4, rel=0.02)
        assert result.hd3 == pytest.approx(coefficient, rel=0.02)
        assert result.offset_v == pytest.approx(-3e-4, abs=1e-9)
        assert result.figures()["hd3_lsb"] == pytest.approx(abs(coefficient) * AMPLITUDE ** 3 / 4 * 256, rel=0.02)


def test_peak_error_leaves_offset_and_fundamental_out():
    times = instants(20)
    held = held_samples(times, hd3=0.01, offset=1e-3) * 1.001
    result = tracking.fit(times, ideal(times), held)
    third = 0.01 * AMPLITUDE ** 3 / 4
    # the cubic also adds 3/4 of its amplitude to the fundamental, which is fitted out
    assert third * 0.9 <= result.error_v <= third * 1.01
    assert result.gain == pytest.approx(1.001 * (1 + 0.75 * 0.01 * AMPLITUDE ** 2), rel=1e-4)


def test_garbled_or_short_records_fail(tmp_path):
    times = instants()
    with pytest.raises(InputError):
        tracking.fit(times[:6], ideal(times[:6]), ideal(times[:6]))
    repeated = times.copy()
    repeated[4] = repeated[3]
    with pytest.raises(InputError, match="increase"):
        tracking.fit(repeated, ideal(times), ideal(times))
    with pytest.raises(InputError, match="no sine"):
        tracking.fit(times, ideal(times) + 1e-3 * np.arange(10), ideal(times))
    with pytest.raises(InputError):
        tracking.fit(times, ideal(times), np.append(ideal(times)[:-1], np.nan))

    path = tmp_path / tracking.SAMPLES_FILE
    path.write_text("7.9e-08 0.45 0.44\n1.29e-07 0.48 garbled\n")
    with pytest.raises(InputError):
        tracking.read_samples(path)
    with pytest.raises(InputError):
        tracking.read_samples(tmp_path / "missing.txt")


def test_samples_file_round_trip(tmp_path):
    times = instants()
    path = tmp_path / tracking.SAMPLES_FILE
    rows = zip(times, ideal(times), held_samples(times, tau=0.4e-9))
    path.write_text("".join(f" {t:.10e} {x:.10e} {y:.10e} \n" for t, x, y in rows))
    result = tracking.fit(*tracking.read_samples(path))
    assert result.tau_s == pytest.approx(0.4e-9, rel=1e-4)
