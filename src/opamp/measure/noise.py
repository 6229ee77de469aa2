"""Input-referred noise density of the amplifier from the spectra that the noise bench writes."""

import argparse
import math
import sys

from sg13layout.measure import MeasureError, read_table, run

FREQUENCY_HZ = 200e6
COLUMNS = ("frequency", "onoise_spectrum", "inoise_spectrum")
# A sweep point within this share of the frequency is taken as on it
ON_POINT = 1e-6
# Neighbours farther than this share of the frequency are too far apart to interpolate between
NEIGHBOURHOOD = 0.1

EPILOG = """
figures:
  vn_nv_rthz   input-referred density at 200 MHz, the differential output's noise over the gain
               from the differential source, in nV/sqrt(Hz)
  out_nv_rthz  density of the differential output at 200 MHz, in nV/sqrt(Hz)
Between sweep points the densities are interpolated linearly, from neighbours within 10 % of
200 MHz on both sides. A density that is not positive anywhere in the file is an error, since a
device with negative thermal noise makes the total read low or not a number.
"""


def read_spectra(path):
    """Frequencies and both densities, checked for a rising sweep and positive densities."""
    table = read_table(path, list(COLUMNS))
    frequencies = table["frequency"]
    for before, after in zip(frequencies, frequencies[1:]):
        if after <= before:
            raise MeasureError(f"{path}: frequency {after:.6g} Hz follows {before:.6g} Hz, so the sweep does not rise")
    for name in COLUMNS[1:]:
        for frequency, density in zip(frequencies, table[name]):
            if not density > 0:
                raise MeasureError(f"{path}: {name} is {density:.6g} V/sqrt(Hz) at {frequency:.6g} Hz, not positive")
    return table


def density_at(frequencies, densities, frequency):
    """The density at one frequency, from a point on it or the neighbours either side."""
    for point, density in zip(frequencies, densities):
        if abs(point - frequency) <= ON_POINT * frequency:
            return density
    below = [index for index, point in enumerate(frequencies) if point < frequency]
    above = [index for index, point in enumerate(frequencies) if point > frequency]
    if not below or not above:
        raise MeasureError(f"the sweep from {frequencies[0]:.6g} to {frequencies[-1]:.6g} Hz "
                           f"does not reach {frequency / 1e6:.6g} MHz")
    low, high = below[-1], above[0]
    for index in (low, high):
        if abs(frequencies[index] - frequency) > NEIGHBOURHOOD * frequency:
            raise MeasureError(f"no sweep point within {NEIGHBOURHOOD:.0%} of {frequency / 1e6:.6g} MHz on "
                               f"each side, the nearest are {frequencies[low]:.6g} and {frequencies[high]:.6g} Hz")
    share = (frequency - frequencies[low]) / (frequencies[high] - frequencies[low])
    return densities[low] + share * (densities[high] - densities[low])


def measure(path, frequency=FREQUENCY_HZ):
    if not math.isfinite(frequency) or frequency <= 0:
        raise MeasureError(f"frequency {frequency} Hz is not a positive number")
    table = read_spectra(path)
    found = {name: density_at(table["frequency"], table[name], frequency) for name in COLUMNS[1:]}
    return {"vn_nv_rthz": found["inoise_spectrum"] * 1e9, "out_nv_rthz": found["onoise_spectrum"] * 1e9}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opamp.measure.noise", description=__doc__, epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("data", help="noise.dat, written by the noise bench with wrdata")
    arguments = parser.parse_args(argv)
    return run("noise", lambda: measure(arguments.data))


if __name__ == "__main__":
    sys.exit(main())
