"""Tracking error of the stage-1 input sampling network, from the held samples of the tracking bench."""

import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from birsta.textfile import InputError, read_table

LSB = 1.0 / 256
FREQUENCY = 2e6
AMPLITUDE = 0.5
SAMPLES_FILE = "tracking_samples.txt"


class TrackingFit(NamedTuple):
    tau_s: float
    gain: float
    offset_v: float
    third_v: float
    hd3: float
    error_v: float
    raw_error_v: float

    def figures(self):
        return {
            "error_lsb": self.error_v / LSB,
            "hd3_lsb": self.third_v / LSB,
            "raw_error_lsb": self.raw_error_v / LSB,
            "tau_ns": self.tau_s * 1e9,
            "gain_error_pct": 100 * (self.gain - 1),
            "offset_mv": 1e3 * self.offset_v,
        }


def read_samples(path):
    table = read_table(path, ("time", "ideal", "held"), minimum_rows=8)
    return table["time"], table["ideal"], table["held"]


def fit(times, ideal, held, frequency=FREQUENCY):
    """Fit the held samples against the ideal sine at the same instants.

    The fundamental's amplitude and phase give the gain and first-order time constant of the network, and what is
    left after offset and fundamental is its signal-dependent error. hd3 is the coefficient of vin^3 whose third
    harmonic has the measured amplitude, signed by the part in phase with that of vin^3.
    """
    times, ideal, held = (np.asarray(values, dtype=float) for values in (times, ideal, held))
    if not (times.shape == ideal.shape == held.shape) or times.ndim != 1:
        raise InputError("times, ideal and held samples differ in length")
    if len(times) < 8:
        raise InputError(f"{len(times)} samples, at least 8 needed")
    if not np.all(np.isfinite(np.concatenate((times, ideal, held)))):
        raise InputError("a sample is not finite")
    if np.any(np.diff(times) <= 0):
        raise InputError("sampling instants do not increase, so a measure failed")

    # phase of the ideal input at each instant
    omega = 2 * np.pi * frequency
    basis = np.column_stack((np.sin(omega * times), np.cos(omega * times)))
    (sine, cosine), *_ = np.linalg.lstsq(basis, ideal, rcond=None)
    amplitude = math.hypot(sine, cosine)
    if amplitude <= 0 or np.max(np.abs(basis @ (sine, cosine) - ideal)) > 1e-6 * amplitude:
        raise InputError(f"the ideal samples are no sine at {frequency:g} Hz")
    angle = omega * times + math.atan2(cosine, sine)

    # the three harmonics below half the sample rate, with ten samples a cycle
    columns = [np.ones_like(angle)]
    for harmonic in (1, 2, 3):
        columns += [np.sin(harmonic * angle), np.cos(harmonic * angle)]
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise InputError("the sampling instants do not resolve the third harmonic")
    offset, in_phase, quadrature, _, _, third_sine, third_cosine = np.linalg.lstsq(basis, held, rcond=None)[0]

    # a first-order lag tau shifts the fundamental by -atan(omega tau)
    tau = -quadrature / (in_phase * omega)
    third = math.hypot(third_sine, third_cosine)

    # vin^3 of A sin(x) holds -A^3/4 sin(3x)
    hd3 = 4 * third / amplitude ** 3 * (-1.0 if third_sine > 0 else 1.0)
    linear = offset + in_phase * np.sin(angle) + quadrature * np.cos(angle)
    return TrackingFit(
        tau_s=float(tau),
        gain=math.hypot(in_phase, quadrature) / amplitude,
        offset_v=float(offset),
        third_v=third,
        hd3=hd3,
        error_v=float(np.max(np.abs(held - linear))),
        raw_error_v=float(np.max(np.abs(held - ideal))),
    )


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = fit(*read_samples(folder / SAMPLES_FILE))
    except InputError as error:
        raise SystemExit(f"tracking: {error}")
    for name, value in result.figures().items():
        print(f"{name} = {value:.5g}")
    print(f"hd3 = {result.hd3:.5g}")


if __name__ == "__main__":
    sys.exit(main())
