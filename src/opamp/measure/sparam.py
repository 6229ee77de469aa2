"""Differential S-parameters and Rollett stability of the amplifier from the sparam bench's two ac runs."""

import argparse
import math
import sys

from sg13layout.measure import MeasureError, read_table, run

# 50 ohm a side
REFERENCE_OHMS = 100.0
BAND_HZ = (10e6, 20e9)
GAIN_HZ = 20e6
# A grid point within this share of a frequency counts as that frequency
TOLERANCE = 1e-6
# Runs whose incident waves are this close to dependent cannot be told apart
INDEPENDENCE = 1e-9
RUNS = ("drive1", "drive2")
QUANTITIES = ("v1", "i1", "v2", "i2")

EPILOG = """
figures:
  k_min          the least Rollett K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|) from 10 MHz to 20 GHz
  k_min_at_ghz   where K is least
  mu_min         the least mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|) over the same band
  mu_min_at_ghz  where mu is least
  s21_20mhz_db   |S21| at 20 MHz
S-parameters are differential, against 100 ohm (50 ohm a side). Port 1 is INP and INN, port 2 OUTP and OUTN.
The data holds each port's differential voltage and current into the port, real and imaginary parts,
for a run with port 1 driven (drive1) and one with port 2 driven (drive2).
"""


def column_names():
    return [f"{run}_{quantity}_{part}" for run in RUNS for quantity in QUANTITIES for part in ("re", "im")]


def read_sweep(path):
    """Frequencies and, for each run, each port quantity as complex values."""
    table = read_table(path, ["frequency", *column_names()])
    frequencies = table["frequency"]
    if frequencies[0] <= 0:
        raise MeasureError(f"{path}: frequency {frequencies[0]:.6e} Hz is not positive")
    for index, (before, after) in enumerate(zip(frequencies, frequencies[1:]), 1):
        if not after > before:
            raise MeasureError(f"{path}: frequency {after:.6e} Hz at point {index} does not rise")
    runs = {run: {quantity: [complex(real, imaginary) for real, imaginary in
                             zip(table[f"{run}_{quantity}_re"], table[f"{run}_{quantity}_im"])]
                  for quantity in QUANTITIES}
            for run in RUNS}
    return frequencies, runs


def waves(voltage, current):
    """Incident and reflected power waves of a port from its voltage and the current into it."""
    root = math.sqrt(REFERENCE_OHMS)
    return (voltage + REFERENCE_OHMS * current) / (2 * root), (voltage - REFERENCE_OHMS * current) / (2 * root)


def s_matrix(first, second, frequency):
    """S = B A^-1 from the waves of two runs, each a dict of port quantities at one frequency."""
    a1, b1 = zip(*(waves(run["v1"], run["i1"]) for run in (first, second)))
    a2, b2 = zip(*(waves(run["v2"], run["i2"]) for run in (first, second)))
    determinant = a1[0] * a2[1] - a1[1] * a2[0]
    if abs(determinant) <= INDEPENDENCE * max(map(abs, a1 + a2)) ** 2:
        raise MeasureError(f"the two runs drive the same incident waves at {frequency:.6e} Hz")
    s11 = (b1[0] * a2[1] - b1[1] * a2[0]) / determinant
    s12 = (b1[1] * a1[0] - b1[0] * a1[1]) / determinant
    s21 = (b2[0] * a2[1] - b2[1] * a2[0]) / determinant
    s22 = (b2[1] * a1[0] - b2[0] * a1[1]) / determinant
    return s11, s12, s21, s22


def parameters(frequencies, runs):
    """S11, S12, S21 and S22 at every frequency of the sweep."""
    found = []
    for index, frequency in enumerate(frequencies):
        first, second = ({quantity: values[index] for quantity, values in runs[run].items()} for run in RUNS)
        found.append(s_matrix(first, second, frequency))
    return found


def stability(s11, s12, s21, s22):
    """Rollett K, mu and |Delta| of one two-port."""
    delta = s11 * s22 - s12 * s21
    transfer = abs(s12 * s21)
    rollett = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * transfer) if transfer else math.inf
    mu_denominator = abs(s22 - delta * s11.conjugate()) + transfer
    mu = (1 - abs(s11) ** 2) / mu_denominator if mu_denominator else math.inf
    return rollett, mu, abs(delta)


def point_at(frequencies, target):
    for index, frequency in enumerate(frequencies):
        if abs(frequency / target - 1) <= TOLERANCE:
            return index
    raise MeasureError(f"no point at {target / 1e6:.6g} MHz in the sweep")


def in_band(frequencies):
    low, high = BAND_HZ
    if frequencies[0] > low * (1 + TOLERANCE):
        raise MeasureError(f"the sweep starts at {frequencies[0] / 1e6:.6g} MHz, above {low / 1e6:.6g} MHz")
    if frequencies[-1] < high * (1 - TOLERANCE):
        raise MeasureError(f"the sweep stops at {frequencies[-1] / 1e9:.6g} GHz, short of {high / 1e9:.6g} GHz")
    return [index for index, frequency in enumerate(frequencies)
            if low * (1 - TOLERANCE) <= frequency <= high * (1 + TOLERANCE)]


def least(values, frequencies, indices, name):
    for index in indices:
        if not math.isfinite(values[index]):
            raise MeasureError(f"{name} is {values[index]} at {frequencies[index] / 1e9:.6g} GHz")
    index = min(indices, key=lambda index: values[index])
    return values[index], frequencies[index] / 1e9


def measure(path):
    frequencies, runs = read_sweep(path)
    indices = in_band(frequencies)
    gain_index = point_at(frequencies, GAIN_HZ)
    found = parameters(frequencies, runs)

    rollett, mu = [], []
    for s11, s12, s21, s22 in found:
        k_value, mu_value, _ = stability(s11, s12, s21, s22)
        rollett.append(k_value)
        mu.append(mu_value)
    k_min, k_at = least(rollett, frequencies, indices, "K")
    mu_min, mu_at = least(mu, frequencies, indices, "mu")

    transmission = abs(found[gain_index][2])
    if transmission == 0:
        raise MeasureError(f"S21 is zero at {GAIN_HZ / 1e6:.6g} MHz")
    return {"k_min": k_min, "k_min_at_ghz": k_at, "mu_min": mu_min, "mu_min_at_ghz": mu_at,
            "s21_20mhz_db": 20 * math.log10(transmission)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opamp.measure.sparam", description=__doc__, epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("data", help="sparam.dat written by the sparam bench")
    arguments = parser.parse_args(argv)
    return run("sparam", lambda: measure(arguments.data))


if __name__ == "__main__":
    sys.exit(main())
