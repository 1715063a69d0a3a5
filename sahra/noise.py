# =====================================================================
#  noise.py -- output noise estimate from .noise plus kT/C
# =====================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sahra.settling import RecordError, read_wrdata

BOLTZMANN  = 1.380649e-23
ZERO_C     = 273.15
MIN_POINTS = 100

# test current of the deck's read into each summing node (A)
TEST_CURRENT = 0.5

# plausible reads of the hold network
BETA_RANGE = (0.2, 0.6)
CF_RANGE   = (0.3e-12, 0.7e-12)


@dataclass
class Capacitance:
    beta: float
    cf:   float

    @property
    def summing(self):
        return self.cf / self.beta


@dataclass
class Noise:
    hold:        float
    ktc:         float
    top_decade:  float
    capacitance: Capacitance

    @property
    def total(self):
        return float(np.hypot(self.hold, self.ktc))


# ---------------------------------------------------------------------
#  Spectrum and sampled noise
# ---------------------------------------------------------------------

def read_spectrum(path):
    frequency, (density,) = read_wrdata(path, 1, MIN_POINTS)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: frequency must be positive and increasing")
    if np.any(density < 0):
        raise RecordError(f"{path}: negative noise density")
    if frequency[-1] < 10 * frequency[0]:
        raise RecordError(f"{path}: sweep spans less than a decade")
    return frequency, density


def summing_ktc(temp, beta, cf):
    # per side, kT/(Cs+Cf+Cp) held on the summing node and gained by
    # (Cs+Cf+Cp)/Cf, which is kT/(beta Cf)
    side = BOLTZMANN * (temp + ZERO_C) / (beta * cf)
    return float(np.sqrt(2 * side))


# ---------------------------------------------------------------------
#  Summing-node capacitance read
# ---------------------------------------------------------------------

def read_capacitance(path):
    """beta and Cf from the deck's two AC runs in hold."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 1:
        raise RecordError(f"{path}: {len(rows)} rows, expected 1")
    if len(rows[0]) != 12:
        raise RecordError(f"{path}: {len(rows[0])} columns, expected 12")
    try:
        values = [float(token) for token in rows[0]]
    except ValueError:
        raise RecordError(f"{path}: not a number in '{' '.join(rows[0])}'")
    if not all(math.isfinite(value) for value in values):
        raise RecordError(f"{path}: non-finite value")

    # columns: frequency, real and imaginary part of each vector
    frequency = values[0]
    if frequency <= 0 or values[3::3] != [frequency] * 3:
        raise RecordError(f"{path}: frequency columns must be positive and equal")
    drive_sum, drive_out, test_sum, test_out = (
        complex(values[3 * index + 1], values[3 * index + 2]) for index in range(4))
    if drive_out == 0 or drive_sum == 0:
        raise RecordError(f"{path}: the drive run gives no response")

    # Charge balance at the summing node, half circuit of a differential
    # drive: i = Yf (v_sum / beta - v_out), and Y_sum = Yf / beta.
    ratio = drive_sum / drive_out
    balance = (test_sum / ratio - test_out) / 2
    if balance == 0:
        raise RecordError(f"{path}: the test run gives no response")
    feedback = TEST_CURRENT / balance
    omega = 2 * np.pi * frequency
    cf = feedback.imag / omega
    summing = (feedback / ratio).imag / omega
    if summing <= 0:
        raise RecordError(f"{path}: summing-node capacitance {summing:.4g} F is not positive")
    beta = cf / summing

    if not BETA_RANGE[0] <= beta <= BETA_RANGE[1]:
        raise RecordError(f"{path}: beta {beta:.4g} outside {BETA_RANGE[0]} to {BETA_RANGE[1]}")
    if not CF_RANGE[0] <= cf <= CF_RANGE[1]:
        raise RecordError(f"{path}: Cf {1e15 * cf:.4g} fF outside "
                          f"{1e15 * CF_RANGE[0]:.0f} to {1e15 * CF_RANGE[1]:.0f} fF")
    return Capacitance(float(beta), float(cf))


# ---------------------------------------------------------------------
#  Estimate
# ---------------------------------------------------------------------

def estimate(path, temp, capacitance):
    # ngspice has no periodic noise analysis, so the hold-phase .noise spectrum
    # and the sampled kT/C are added as uncorrelated powers.
    frequency, density = read_spectrum(path)

    # The linear trapezoid needs a dense sweep that ends well past the
    # closed-loop bandwidth; the top-decade share shows a sweep cut too short.
    power = np.concatenate(([0.0], np.cumsum(
        np.diff(frequency) * (density[1:]**2 + density[:-1]**2) / 2)))
    if power[-1] <= 0:
        raise RecordError(f"{path}: the spectrum integrates to zero")
    decade = power[-1] - np.interp(frequency[-1] / 10, frequency, power)

    return Noise(float(np.sqrt(power[-1])),
                 summing_ktc(temp, capacitance.beta, capacitance.cf),
                 float(100 * decade / power[-1]), capacitance)


# ---------------------------------------------------------------------
#  Command line
# ---------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sahra.noise")
    parser.add_argument("spectrum")
    parser.add_argument("--capacitance", required=True)
    parser.add_argument("--temp", type=float, required=True)
    args = parser.parse_args(argv)

    if args.temp <= -ZERO_C:
        parser.error("--temp must lie above absolute zero")

    try:
        capacitance = read_capacitance(args.capacitance)
        noise = estimate(args.spectrum, args.temp, capacitance)
    except RecordError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"beta = {capacitance.beta:.6g}")
    print(f"cf_ff = {capacitance.cf * 1e15:.6g}")
    print(f"c_sum_ff = {capacitance.summing * 1e15:.6g}")
    print(f"hold_uvrms = {noise.hold * 1e6:.6g}")
    print(f"ktc_uvrms = {noise.ktc * 1e6:.6g}")
    print(f"top_decade_pct = {noise.top_decade:.6g}")
    print(f"total_uvrms = {noise.total * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
