import math
from typing import NamedTuple

import numpy as np

from birsta.textfile import InputError, integer_column, read_table


class SineFit(NamedTuple):
    frequency: float
    amplitude: float
    phase: float
    offset: float

    def evaluate(self, count, sample_rate=1.0):
        index = np.arange(count)
        return self.amplitude * np.cos(2 * np.pi * self.frequency / sample_rate * index + self.phase) + self.offset


class Spectrum(NamedTuple):
    sndr_db: float
    sfdr_db: float
    enob: float
    signal_bin: int
    spur_bin: int


def read_codes(path):
    values = read_table(path, ("code",), minimum_rows=16)["code"]
    return integer_column(path, "code", values)


def _samples(samples, minimum=16):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < minimum:
        raise InputError(f"need a list of at least {minimum} samples, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise InputError("samples are not all finite")
    return samples


def _linear_fit(samples, omega):
    index = np.arange(len(samples))
    basis = np.column_stack((np.cos(omega * index), np.sin(omega * index), np.ones(len(samples))))
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return solution


def sine_fit(samples, frequency=None, sample_rate=1.0, iterations=30):
    samples = _samples(samples)
    count = len(samples)
    index = np.arange(count)

    # start from the largest bin, refined by its neighbours
    if frequency is None:
        power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
        peak = int(np.argmax(power[1:-1])) + 1
        left, centre, right = np.sqrt(power[peak - 1:peak + 2])
        denominator = left - 2 * centre + right
        shift = 0.5 * (left - right) / denominator if denominator else 0.0
        omega = 2 * np.pi * (peak + shift) / count
    else:
        omega = 2 * np.pi * frequency / sample_rate

    a, b, c = _linear_fit(samples, omega)
    for _ in range(iterations):
        cosine, sine = np.cos(omega * index), np.sin(omega * index)
        derivative = index * (-a * sine + b * cosine)
        basis = np.column_stack((cosine, sine, np.ones(count), derivative))
        (a, b, c, step), *_ = np.linalg.lstsq(basis, samples, rcond=None)
        omega += step
        if abs(step) < 1e-12 * max(omega, 1e-12):
            break
    a, b, c = _linear_fit(samples, omega)

    amplitude = math.hypot(a, b)
    phase = math.atan2(-b, a)
    return SineFit(omega / (2 * np.pi) * sample_rate, amplitude, phase, c)


def fit_error(samples, fit=None, sample_rate=1.0):
    samples = _samples(samples)
    if fit is None:
        fit = sine_fit(samples, sample_rate=sample_rate)
    residual = samples - fit.evaluate(len(samples), sample_rate)
    return float(np.max(np.abs(residual)))


def harmonic_bins(signal_bin, count, orders=range(2, 10)):
    bins = {}
    for order in orders:
        position = (order * signal_bin) % count
        bins[order] = min(position, count - position)
    return bins


def spectrum(samples, signal_bin=None):
    samples = _samples(samples)
    count = len(samples)
    if count % 2:
        raise InputError(f"record length must be even, got {count}")

    # one-sided power, no window
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:-1] *= 2
    if signal_bin is None:
        signal_bin = int(np.argmax(power[1:])) + 1
    if not 0 < signal_bin < count // 2:
        raise InputError(f"signal bin {signal_bin} must lie between DC and Nyquist (1..{count // 2 - 1})")

    signal = power[signal_bin]
    others = power.copy()
    others[0] = 0.0
    others[signal_bin] = 0.0
    noise = others.sum()
    spur_bin = int(np.argmax(others))
    if signal <= 0 or noise <= 0:
        raise InputError("signal or noise power is zero, record cannot be measured")

    sndr = 10 * math.log10(signal / noise)
    sfdr = 10 * math.log10(signal / others[spur_bin])
    return Spectrum(sndr, sfdr, (sndr - 1.76) / 6.02, signal_bin, spur_bin)
