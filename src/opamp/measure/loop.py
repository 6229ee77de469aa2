"""Differential loop gain of the amplifier from a Tian probe in both feedback paths."""

import argparse
import cmath
import math
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from opamp.measure.spice import add_run_options, from_environment, run_ngspice, seconds
from opamp.sizing import VICM
from sg13layout.measure import MeasureError, read_table, run

CELL = "miller_opamp"
PORTS = ("INP", "INN", "OUTP", "OUTN", "VCC", "GND")
HALVES = (("p", "COLP", "FBP"), ("n", "COLN", "FBN"))

RESISTOR_MODELS = {"rppd", "rsil", "rhigh", "rparasitic"}
CAPACITOR_MODELS = {"cap_cmim", "cap_rfcmim", "cparasitic"}

START_HZ = 1e5
STOP_HZ = 1e11
POINTS_PER_DECADE = 40
SPOT_HZ = 200e6
# A guard only, since a run of the amplifier takes about a second
TIMEOUT_SECONDS = 300

DESCRIPTION = __doc__ + """
The block is driven as in the ac bench: VCC from the corner's supply, both inputs at VICM from
ideal sources, and a 100 ohm differential load. On each half the feedback resistor's terminal
on the base net (FBP, FBN) is found by a walk from the collector net (COLP, COLN) through
resistors only and moved onto a new node, and a voltage injection in series and a current
injection in shunt are placed there. The N half is driven in opposite phase, so the
differential-mode loop is measured. A missing net, a path not found and a path closed by more
than one device are errors. The sweep runs from {start:g} kHz to {stop:g} GHz at {points} points
a decade.
""".format(start=START_HZ / 1e3, stop=STOP_HZ / 1e9, points=POINTS_PER_DECADE)

EPILOG = """
figures:
  pm_deg         least phase margin over every 0 dB crossing of the loop gain T, from the
                 phase of T to the nearest odd multiple of 180 deg
  crossover_ghz  the crossing that sets pm_deg
  t200_db        |T| at 200 MHz, from an analysis at exactly that frequency
  gm_db          gain margin where the phase of T passes -180 deg inside the sweep (the least one);
                 not printed when the phase never passes it
  t0_db          |T| at the lowest swept frequency
"""


# Netlist

@dataclass
class Device:
    name: str
    nodes: list
    tail: list
    model: str = ""

    @property
    def letter(self):
        return self.name[0].upper()

    def line(self):
        return " ".join([self.name, *self.nodes, *self.tail])


@dataclass
class Subcircuit:
    name: str
    ports: list
    cards: list
    parameters: bool


def logical_lines(text):
    """(line number, card) with continuations joined and comments dropped."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise MeasureError(f"line {number}: continuation with no card before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
            continue
        cards.append((number, line))
    return cards


def read_netlist(text):
    """Every subcircuit of a netlist by its lower-case name; cards outside them are left to ngspice."""
    subcircuits = {}
    current = None
    for number, card in logical_lines(text):
        tokens = card.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"line {number}: .subckt inside subcircuit {current.name}")
            if len(tokens) < 2:
                raise MeasureError(f"line {number}: .subckt without a name")
            ports, parameters = [], False
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    parameters = True
                    break
                ports.append(token)
            if tokens[1].lower() in subcircuits:
                raise MeasureError(f"line {number}: subcircuit {tokens[1]} is defined twice")
            current = Subcircuit(tokens[1], ports, [], parameters)
            subcircuits[tokens[1].lower()] = current
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"line {number}: .ends outside any subcircuit")
            current = None
        elif current is not None:
            current.cards.append((number, tokens))
    if current is not None:
        raise MeasureError(f"subcircuit {current.name} has no .ends")
    return subcircuits


def parse_device(number, tokens):
    name = tokens[0]
    letter = name[0].upper()
    if letter in "RCLD":
        count, least = 2, 4
    elif letter in "VI":
        count, least = 2, 3
    elif letter in "EG":
        count, least = 4, 6
        if len(tokens) >= 4 and (tokens[3].lower().startswith(("poly", "value", "vol", "cur", "table"))
                                 or any("=" in token for token in tokens[1:5])):
            raise MeasureError(f"line {number}: {name} is not a linear four-node controlled source")
    elif letter == "M":
        count, least = 4, 6
    elif letter == "X":
        end = next((index for index, token in enumerate(tokens)
                    if "=" in token or token.lower() == "params:"), len(tokens))
        if end < 3:
            raise MeasureError(f"line {number}: {name} has no nodes or no subcircuit name")
        return Device(name, tokens[1:end - 1], tokens[end - 1:], tokens[end - 1].lower())
    elif letter == ".":
        raise MeasureError(f"line {number}: {name} inside a subcircuit is not carried into the probed copy")
    else:
        raise MeasureError(f"line {number}: element {name} is of a kind that the probe insertion does not read")
    if len(tokens) < least:
        raise MeasureError(f"line {number}: {name} has {len(tokens)} fields, fewer than {least}")
    return Device(name, tokens[1:1 + count], tokens[1 + count:])


def flatten(subcircuits, cell):
    """Ports and devices of a cell with every subcircuit of the netlist expanded.

    Nets inside an instance are named INSTANCE_NET, as in an extracted netlist, and devices
    NAME_INSTANCE, so each keeps its element letter.
    """
    top = subcircuits.get(cell.lower())
    if top is None:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    if top.parameters:
        raise MeasureError(f"subcircuit {top.name} takes parameters, which the probed copy cannot carry")

    devices = []

    def expand(subcircuit, mapping, path, stack):
        def flat(node):
            if node == "0":
                return node
            mapped = mapping.get(node.lower())
            if mapped is not None:
                return mapped
            return f"{path}_{node}" if path else node

        for number, tokens in subcircuit.cards:
            device = parse_device(number, tokens)
            nodes = [flat(node) for node in device.nodes]
            child = subcircuits.get(device.model) if device.letter == "X" else None
            if child is None:
                name = f"{device.name}_{path}" if path else device.name
                devices.append(Device(name, nodes, device.tail, device.model))
                continue
            if child.name.lower() in stack:
                raise MeasureError(f"line {number}: subcircuit {child.name} instantiates itself")
            if child.parameters or len(device.tail) > 1:
                raise MeasureError(f"line {number}: {device.name} passes parameters to {child.name}, "
                                   "which the probed copy cannot flatten")
            if len(nodes) != len(child.ports):
                raise MeasureError(f"line {number}: {device.name} has {len(nodes)} nodes, "
                                   f"{child.name} has {len(child.ports)} ports")
            child_mapping = {port.lower(): node for port, node in zip(child.ports, nodes)}
            child_path = f"{path}_{device.name}" if path else device.name
            expand(child, child_mapping, child_path, stack | {child.name.lower()})

    expand(top, {port.lower(): port for port in top.ports}, "", {top.name.lower()})

    names = defaultdict(int)
    for device in devices:
        names[device.name.lower()] += 1
    doubled = sorted(name for name, count in names.items() if count > 1)
    if doubled:
        raise MeasureError(f"device names repeat after flattening: {', '.join(doubled)}")
    return top.ports, devices


# Terminal search

def in_group(node, net):
    """True for a net and its extracted pieces NET__*."""
    key, net = node.lower(), net.lower()
    return key == net or key.startswith(net + "__")


def resistor_terminals(device):
    """Indices of the two main terminals of a resistor, or () for any other device."""
    if device.letter == "R" or (device.letter == "X" and device.model in RESISTOR_MODELS):
        return (0, 1)
    return ()


def is_capacitor(device):
    return device.letter == "C" or (device.letter == "X" and device.model in CAPACITOR_MODELS)


def feedback_terminal(devices, ports, collector, base):
    """(device index, terminal index) of the feedback resistor's terminal on the base net.

    The walk runs from the collector net and its pieces through resistors only, and stops at
    ports and at nodes that any device other than a resistor or a capacitor touches.
    """
    nodes = {node.lower() for device in devices for node in device.nodes}
    for net in (collector, base):
        if not any(in_group(node, net) for node in nodes):
            raise MeasureError(f"net {net} is missing from the netlist")

    through = defaultdict(list)
    blocked = {port.lower() for port in ports} | {"0"}
    for index, device in enumerate(devices):
        main = resistor_terminals(device)
        for terminal, node in enumerate(device.nodes):
            if terminal in main:
                through[node.lower()].append((index, terminal))
            elif not is_capacitor(device):
                blocked.add(node.lower())

    frontier = sorted(node for node in nodes if in_group(node, collector))
    visited = set(frontier)
    closing = {}
    while frontier:
        node = frontier.pop()
        for index, terminal in through[node]:
            other_terminal = 1 - terminal
            other = devices[index].nodes[other_terminal].lower()
            if in_group(other, collector):
                continue
            if in_group(other, base):
                closing[index] = other_terminal
                continue
            if other in visited:
                continue
            visited.add(other)
            if other not in blocked:
                frontier.append(other)

    if not closing:
        raise MeasureError(f"no path through resistors from {collector} to {base}")
    if len(closing) > 1:
        listed = ", ".join(sorted(devices[index].name for index in closing))
        raise MeasureError(f"{len(closing)} devices close the path from {collector} to {base} ({listed}), "
                           "where one was expected")
    ((index, terminal),) = closing.items()
    return index, terminal


def probed_copy(cell, ports, devices, moves):
    """Text of subcircuit CELL_tian, with each moved terminal on a new node.

    moves maps each half to its (device index, terminal index). Each half adds two ports after
    the cell's own, the new node (resistor side) and then the old node (base side).
    """
    nodes = {node.lower() for device in devices for node in device.nodes}
    devices = [Device(device.name, list(device.nodes), device.tail, device.model) for device in devices]
    extra = []
    for half, (index, terminal) in moves.items():
        new = f"tian_{half}"
        if new in nodes:
            raise MeasureError(f"node {new} already exists in {cell}")
        old = devices[index].nodes[terminal]
        if old.lower() in {port.lower() for port in ports}:
            raise MeasureError(f"the feedback resistor {devices[index].name} ends on the port {old}")
        devices[index].nodes[terminal] = new
        extra += [new, old]

    name = f"{cell}_tian"
    lines = [f"* {cell} with the feedback resistors' base-side terminals brought out for the probe",
             f".subckt {name} {' '.join([*ports, *extra])}"]
    lines += [device.line() for device in devices]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# Deck

def deck_text(header, netlist, copy, cell, ports, vicm):
    outside = {"INP": "inp", "INN": "inn", "OUTP": "outp", "OUTN": "outn", "VCC": "vcc", "GND": "0"}
    connections = [outside[port.upper()] for port in ports]
    connections += ["tian_a_p", "tian_b_p", "tian_a_n", "tian_b_n"]

    columns = []
    for half in ("p", "n"):
        columns += [(f"va_{half}", f"v(tian_a_{half})"), (f"vb_{half}", f"v(tian_b_{half})"),
                    (f"i_{half}", f"i(vtian_{half})")]
    lets = [f"let {vector}_{part} = {function}({quantity})"
            for vector, quantity in columns for part, function in (("re", "real"), ("im", "imag"))]
    names = " ".join(f"{vector}_re {vector}_im" for vector, _ in columns)
    sweep = f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"
    spot = f"ac lin 1 {SPOT_HZ:g} {SPOT_HZ:g}"

    def analyses(mode):
        return "\n".join([sweep, *lets, f"wrdata {mode}_sweep.dat {names}",
                          spot, *lets, f"wrdata {mode}_spot.dat {names}"])

    return f"""* loop bench: differential Tian probe in both feedback paths of {cell}
.include {header}
.include {netlist}
.include {copy}

Vcc vcc 0 {{vdd}}
Vinp inp 0 dc {vicm:g}
Vinn inn 0 dc {vicm:g}
* load centre left floating, since a differential load draws no common-mode current
Rload_p outp load_centre 50
Rload_n outn load_centre 50
Xdut {' '.join(connections)} {cell}_tian

* voltage injection in series, current injection in shunt, N half in opposite phase
Vtian_p tian_b_p tian_a_p dc 0 ac 1
Itian_p 0 tian_a_p dc 0 ac 0
Vtian_n tian_b_n tian_a_n dc 0 ac 1 180
Itian_n 0 tian_a_n dc 0 ac 0 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analyses("voltage")}
alter @vtian_p[acmag] = 0
alter @vtian_n[acmag] = 0
alter @itian_p[acmag] = 1
alter @itian_n[acmag] = 1
{analyses("current")}
.endc
.end
"""


# Tian algebra

def half_vectors(table, name):
    return [complex(real, imaginary) for real, imaginary in zip(table[f"{name}_re"], table[f"{name}_im"])]


def read_run(path):
    columns = ["frequency"] + [f"{name}_{part}" for half in ("p", "n")
                               for name in (f"va_{half}", f"vb_{half}", f"i_{half}") for part in ("re", "im")]
    table = read_table(path, columns)
    return table["frequency"], {name: half_vectors(table, name)
                                for name in ("va_p", "vb_p", "i_p", "va_n", "vb_n", "i_n")}


def tian_gain(voltage_run, current_run):
    """Loop gain T at each row from the voltage and the current injection runs.

    With a the resistor side and b the base side of the probe, Ia and Ib the differential
    currents into the circuit and Va, Vb the differential voltages:
    Tv = -Va / Vb with the voltage injection, Ti = Ia / Ib with the current injection, and
    T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    gains = []
    for row in range(len(voltage_run["va_p"])):
        va = voltage_run["va_p"][row] - voltage_run["va_n"][row]
        vb = voltage_run["vb_p"][row] - voltage_run["vb_n"][row]
        if abs(vb - va - 2) > 1e-6:
            raise MeasureError(f"row {row + 1}: the injected differential voltage reads {abs(vb - va):g}, not 2")
        current = current_run["i_p"][row] - current_run["i_n"][row]
        ia = 2 + current
        ib = -current
        if vb == 0 or ib == 0:
            raise MeasureError(f"row {row + 1}: the probe reads zero at the base side")
        voltage_ratio = -va / vb
        current_ratio = ia / ib
        denominator = voltage_ratio + current_ratio + 2
        if denominator == 0:
            raise MeasureError(f"row {row + 1}: Tian's formula divides by zero")
        gains.append((voltage_ratio * current_ratio - 1) / denominator)
    return gains


def loop_gain(directory):
    """Frequencies, T over the sweep and T at the spot frequency from the run's data files."""
    sweeps = [read_run(directory / f"{mode}_sweep.dat") for mode in ("voltage", "current")]
    spots = [read_run(directory / f"{mode}_spot.dat") for mode in ("voltage", "current")]
    frequencies = sweeps[0][0]
    if sweeps[1][0] != frequencies:
        raise MeasureError("the voltage and current injection sweeps have different frequencies")
    for frequency_list, _ in spots:
        if len(frequency_list) != 1 or not math.isclose(frequency_list[0], SPOT_HZ, rel_tol=1e-9):
            raise MeasureError(f"the spot analysis is not one point at {SPOT_HZ:g} Hz")
    gains = tian_gain(sweeps[0][1], sweeps[1][1])
    (spot,) = tian_gain(spots[0][1], spots[1][1])
    return frequencies, gains, spot


# Margins

def crossings(values, level):
    """(index, fraction) where values pass through level; a point exactly on it counts once."""
    found = [(index, 0.0) for index, value in enumerate(values) if value == level]
    for index in range(len(values) - 1):
        before, after = values[index] - level, values[index + 1] - level
        if before * after < 0:
            found.append((index, before / (before - after)))
    return sorted(found)


def at(values, index, fraction):
    if fraction == 0:
        return values[index]
    return values[index] + fraction * (values[index + 1] - values[index])


def unwrapped_phase(gains):
    phases = [math.degrees(cmath.phase(gains[0]))]
    for before, after in zip(gains, gains[1:]):
        step = math.degrees(cmath.phase(after / before))
        phases.append(phases[-1] + step)
    return phases


def margins(frequencies, gains):
    """Phase margin, its crossover in Hz, gain margin in dB, and whether the phase crossed -180 deg.

    At each 0 dB crossing the phase margin is the distance from the phase to the nearest odd
    multiple of 180 deg, positive while the phase is nearer zero than that multiple, so 180 plus
    the phase for a lagging loop and 180 minus it for a leading one. Every 0 dB crossing is
    judged and the least phase margin kept; likewise the least gain margin over every crossing
    of an odd multiple of 180 deg. Where the phase crosses none inside the sweep, the gain
    margin is None.
    """
    if len(frequencies) != len(gains):
        raise MeasureError(f"{len(frequencies)} frequencies but {len(gains)} values of T")
    if len(frequencies) < 2:
        raise MeasureError("the sweep has fewer than two points")
    if any(not math.isfinite(frequency) or frequency <= 0 for frequency in frequencies):
        raise MeasureError("a frequency of the sweep is not a positive number")
    if any(after <= before for before, after in zip(frequencies, frequencies[1:])):
        raise MeasureError("the sweep's frequencies are not strictly rising")
    if any(not (math.isfinite(gain.real) and math.isfinite(gain.imag)) or gain == 0 for gain in gains):
        raise MeasureError("T is zero, NaN or infinite somewhere in the sweep")

    logs = [math.log10(frequency) for frequency in frequencies]
    magnitudes = [20 * math.log10(abs(gain)) for gain in gains]
    phases = unwrapped_phase(gains)
    if abs(phases[0]) >= 90:
        raise MeasureError(f"T has a phase of {phases[0]:.1f} deg at {frequencies[0]:g} Hz, "
                           "so the loop is not negative feedback there")

    lowest = math.floor((min(phases) - 180) / 360)
    highest = math.ceil((max(phases) + 180) / 360)
    levels = [180 + 360 * turn for turn in range(lowest, highest + 1)]

    def folded(phase):
        nearest = min(levels, key=lambda level: (abs(phase - level), abs(level)))
        return abs(nearest) - abs(phase)

    unity = [(folded(at(phases, index, fraction)), 10 ** at(logs, index, fraction))
             for index, fraction in crossings(magnitudes, 0.0)]
    if not unity:
        raise MeasureError(f"|T| does not pass 0 dB between {frequencies[0]:g} and {frequencies[-1]:g} Hz")
    phase_margin, crossover = min(unity)

    inverted = [-at(magnitudes, index, fraction) for level in levels
                for index, fraction in crossings(phases, level)]
    if inverted:
        return phase_margin, crossover, min(inverted), True
    return phase_margin, crossover, None, False


def figures(frequencies, gains, spot):
    phase_margin, crossover, gain_margin, crossed = margins(frequencies, gains)
    found = {
        "pm_deg": phase_margin,
        "crossover_ghz": crossover / 1e9,
        "t200_db": 20 * math.log10(abs(spot)),
    }
    if crossed:
        found["gm_db"] = gain_margin
    found["t0_db"] = 20 * math.log10(abs(gains[0]))
    return found


# Bench

def measure(header, netlist, directory, cell=CELL, vicm=VICM, timeout=TIMEOUT_SECONDS):
    """Insert the probe into a copy of the netlist, simulate in directory and return the loop gain."""
    header, netlist, directory = Path(header).resolve(), Path(netlist).resolve(), Path(directory).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"cannot read {path}")
    if not directory.is_dir():
        raise MeasureError(f"no run folder {directory}")

    subcircuits = read_netlist(netlist.read_text())
    if f"{cell}_tian".lower() in subcircuits:
        raise MeasureError(f"the netlist already holds a subcircuit {cell}_tian")
    ports, devices = flatten(subcircuits, cell)
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise MeasureError(f"{cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")

    moves = {half: feedback_terminal(devices, ports, collector, base) for half, collector, base in HALVES}
    copy = directory / "loop_tian.spice"
    deck = directory / "loop.sp"
    try:
        copy.write_text(probed_copy(cell, ports, devices, moves))
        deck.write_text(deck_text(header, netlist, copy, cell, ports, vicm))
        for name in ("voltage_sweep", "voltage_spot", "current_sweep", "current_spot"):
            (directory / f"{name}.dat").unlink(missing_ok=True)
    except OSError as error:
        raise MeasureError(f"cannot write in {directory}: {error.strerror}") from error

    run_ngspice(directory, deck, timeout)
    return loop_gain(directory)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loop", description=DESCRIPTION, epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    add_run_options(parser)
    parser.add_argument("--cell", default=CELL, help=f"subcircuit to probe (default {CELL})")
    parser.add_argument("--vicm", type=float, default=VICM,
                        help=f"input common-mode voltage in V (default {VICM}, from opamp.sizing)")
    parser.add_argument("--timeout", type=seconds, default=TIMEOUT_SECONDS,
                        help=f"seconds that ngspice may take before the bench fails (default {TIMEOUT_SECONDS})")
    arguments = parser.parse_args(argv)

    def compute():
        header = from_environment(arguments.header, "SIGNOFF_HEADER")
        netlist = from_environment(arguments.netlist, "SIGNOFF_NETLIST")
        directory = from_environment(arguments.dir, "SIGNOFF_DIR")
        return figures(*measure(header, netlist, directory, arguments.cell, arguments.vicm, arguments.timeout))

    return run("loop", compute)


if __name__ == "__main__":
    sys.exit(main())
