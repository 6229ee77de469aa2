"""Two-tone intermodulation of the amplifier from the records that the two-tone bench writes."""

import argparse
import cmath
import math
import sys
from pathlib import Path

from opamp.sizing import LOAD
from sg13layout.measure import MeasureError, read_table, run

# Fitted slopes outside these bands mean the products are not third order
FUNDAMENTAL_SLOPE = (0.9, 1.1)
PRODUCT_SLOPE = (2.7, 3.3)
# A window within a millionth of a period of whole periods counts as coherent
COHERENCE = 1e-6
# Sample times may sit off the uniform grid by this share of a step
GRID = 1e-3
# Harmonics of either tone that an IM3 bin must keep clear of
HARMONICS = range(2, 6)

EPILOG = """
figures:
  oip3_dbm      Pfund + (Pfund - PIM3) / 2 at the formula level, with the worse IM3 sideband
  fund_dbm      output power of each tone at the formula level, the mean of the two in dB
  im3_dbm       the worse IM3 sideband at the formula level
  oip3_fit_dbm  where straight-line fits of Pfund and of the worse PIM3 over the levels meet
  fund_slope    fitted slope of Pfund against the level, which must lie in 1 +- 0.1
  im3_slope     fitted slope of PIM3 against the level, which must lie in 3 +- 0.3
The fit and its slopes need two levels or more. Powers are into the 100 ohm differential load.
"""


def record_name(level):
    """File name of the record at a level in dBm a tone, as the bench writes it."""
    if level != round(level):
        raise MeasureError(f"level {level} dBm is not a whole number")
    return f"twotone_{'m' if level < 0 else 'p'}{abs(round(level))}.dat"


def read_record(path):
    """Times and differential output of one record; the last sample closes the window and is dropped."""
    table = read_table(path, ["time", "out"])
    times, values = table["time"], table["out"]
    count = len(times) - 1
    if count < 2 or count & (count - 1):
        raise MeasureError(f"{path}: {count} samples in the window, not a power of two")
    span = times[-1] - times[0]
    step = span / count
    if step <= 0:
        raise MeasureError(f"{path}: time does not increase")
    for index, time in enumerate(times):
        if abs(time - (times[0] + index * step)) > GRID * step:
            raise MeasureError(f"{path}: sample {index} at {time:.6e} s is off the uniform grid of {step:.6e} s")
    return span, values[:count]


def check_coherent(span, frequencies):
    for frequency in frequencies:
        periods = frequency * span
        if abs(periods - round(periods)) > COHERENCE * max(1.0, periods):
            raise MeasureError(f"window of {span * 1e9:.6g} ns holds {periods:.6g} periods of "
                               f"{frequency / 1e6:.6g} MHz, not a whole number")


def bin_amplitude(samples, index):
    """Peak amplitude of one DFT bin of a record that holds whole periods."""
    turn = cmath.exp(-2j * math.pi * index / len(samples))
    total, phase = 0j, 1 + 0j
    for value in samples:
        total += value * phase
        phase *= turn
    return 2 * abs(total) / len(samples)


def bin_index(frequency, span, count):
    index = round(frequency * span)
    if not 0 < index < count / 2:
        raise MeasureError(f"{frequency / 1e6:.6g} MHz lies outside the record's band")
    return index


def folded_bin(index, count):
    """Bin where a component at this bin index shows once the sampling aliases it."""
    index %= count
    return min(index, count - index)


def tone_dbm(samples, span, frequency):
    """Power of the tone at one frequency into the load, from the DFT at its exact bin."""
    amplitude = bin_amplitude(samples, bin_index(frequency, span, len(samples)))
    if amplitude == 0:
        raise MeasureError(f"no signal at all at {frequency / 1e6:.6g} MHz")
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD) / 1e-3)


def products(low, high):
    return (2 * low - high, 2 * high - low)


def check_plan(span, count, low, high):
    """Refuse tones whose IM3 bins share a bin with a tone, a harmonic or each other."""
    rate = count / span
    neighbours = []
    for tone in (low, high):
        index = bin_index(tone, span, count)
        neighbours.append((index, f"the tone at {tone / 1e6:.6g} MHz"))
        for order in HARMONICS:
            name = f"harmonic {order} of {tone / 1e6:.6g} MHz"
            if order * index >= count / 2:
                name += f", folded from {order * tone / 1e6:.6g} MHz at {rate / 1e9:.6g} GHz sampling"
            neighbours.append((folded_bin(order * index, count), name))

    sidebands = products(low, high)
    indices = [bin_index(frequency, span, count) for frequency in sidebands]
    for label, frequency, index, other in zip(("2 f1 - f2", "2 f2 - f1"), sidebands, indices, reversed(indices)):
        shared = [name for neighbour, name in neighbours if neighbour == index]
        if other == index:
            shared.append("the other IM3 product")
        if shared:
            raise MeasureError(f"IM3 product {label} at {frequency / 1e6:.6g} MHz shares bin {index} with "
                               f"{' and '.join(shared)}, so the tone plan cannot tell them apart")


def measure_level(path, low, high):
    """Both tones and both IM3 sidebands of one record, in dBm."""
    span, samples = read_record(path)
    check_coherent(span, (low, high, *products(low, high)))
    check_plan(span, len(samples), low, high)
    fundamental = [tone_dbm(samples, span, frequency) for frequency in (low, high)]
    sidebands = [tone_dbm(samples, span, frequency) for frequency in products(low, high)]
    return {"fund_dbm": sum(fundamental) / 2, "im3_dbm": max(sidebands),
            "im3_low_dbm": sidebands[0], "im3_high_dbm": sidebands[1]}


def intercept(fund_dbm, im3_dbm):
    return fund_dbm + (fund_dbm - im3_dbm) / 2


def line_fit(xs, ys):
    """Least-squares slope and offset."""
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def fit(levels, found):
    """Both slopes and the output power where the fitted lines meet."""
    fund_slope, fund_offset = line_fit(levels, [found[level]["fund_dbm"] for level in levels])
    im3_slope, im3_offset = line_fit(levels, [found[level]["im3_dbm"] for level in levels])
    for name, slope, (least, greatest) in (("fundamental", fund_slope, FUNDAMENTAL_SLOPE),
                                           ("IM3", im3_slope, PRODUCT_SLOPE)):
        if not least <= slope <= greatest:
            raise MeasureError(f"{name} slope {slope:.3f} lies outside {least} to {greatest}, "
                               "so the products are not third order over these levels")
    crossing = (fund_offset - im3_offset) / (im3_slope - fund_slope)
    return {"oip3_fit_dbm": fund_offset + fund_slope * crossing, "fund_slope": fund_slope, "im3_slope": im3_slope}


def measure(folder, tones, levels, formula_level):
    for tone in tones:
        if not math.isfinite(tone):
            raise MeasureError(f"tone {tone} Hz is not a frequency")
    low, high = sorted(tones)
    if low == high:
        raise MeasureError("the two tones are at the same frequency")
    if formula_level not in levels:
        raise MeasureError(f"formula level {formula_level} dBm is not one of the levels")
    if len(set(levels)) != len(levels):
        raise MeasureError("a level is given twice")
    found = {level: measure_level(Path(folder) / record_name(level), low, high) for level in levels}
    at = found[formula_level]
    figures = {"oip3_dbm": intercept(at["fund_dbm"], at["im3_dbm"]), "fund_dbm": at["fund_dbm"],
               "im3_dbm": at["im3_dbm"]}
    if len(levels) > 1:
        figures.update(fit(levels, found))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opamp.measure.twotone", description=__doc__, epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", help="the run folder that holds the bench's records")
    parser.add_argument("--tones", nargs=2, type=float, required=True, metavar="HZ")
    parser.add_argument("--levels", nargs="+", type=float, required=True, metavar="DBM",
                        help="output level of each tone in every record, one record a level")
    parser.add_argument("--formula-level", type=float, required=True, metavar="DBM")
    arguments = parser.parse_args(argv)
    return run("twotone", lambda: measure(arguments.folder, arguments.tones, arguments.levels,
                                          arguments.formula_level))


if __name__ == "__main__":
    sys.exit(main())
