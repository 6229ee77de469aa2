"""Start-up of the amplifier: the largest npn13G2 VCE while the supply comes up, and where it settles."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from opamp import sizing
from opamp.measure import loop, op
from opamp.measure.spice import add_run_options, from_environment, run_ngspice, seconds
from sg13layout.measure import MeasureError, read_table, run

CELL = "miller_opamp"
NETS = "cells/opamp/miller_opamp.vce"
SUPPLY = "vvcc#branch"
OUTSIDE = {"INP": "cm", "INN": "cm", "OUTP": "outp", "OUTN": "outn", "VCC": "vcc", "GND": "0"}

MODES = ("track", "held")
# A driver on the same supply puts the inputs at this fraction of VCC
TRACK_FRACTION = sizing.VICM / sizing.SUPPLY

SWEEP_STEP_V = 0.01

# The live point is the end of a sweep with the start-up's hold net pinned at ground, so that a start-up
# that never lets go is not compared with a point held alike. A plain op with the pin fails to converge
# at slow_hot_low, and the sweep walks into it from VCC at 0 V.
HOLD_NET = "hold"
LIVE = tuple(f"live_{mode}" for mode in MODES)


@dataclass(frozen=True)
class Ramp:
    """VCC from 0 V to the supply in rise seconds, then held for settle seconds, at most step seconds a step."""
    rise: float
    settle: float
    step: float

    @property
    def stop(self):
        return self.rise + self.settle


# The settling after each ramp covers the start-up design's delays of up to about 100 ns.
# Steps chosen by halving, on the schematic of commit 1c84d54 at typical, typical at -40 C, slow_hot_low
# and fast_cold_high: from 80 to 40 ps the largest VCE of a fast ramp moved by 0.41 mV at most, and from
# 160 to 80 ps by up to 2.6 mV (typical at -40 C); from 4 to 2 ns a slow ramp's moved by 0.01 mV at most.
RAMPS = {
    "fast": Ramp(rise=1e-9, settle=300e-9, step=80e-12),
    "slow": Ramp(rise=10e-6, settle=1e-6, step=4e-9),
}
SCENARIOS = ("sweep", *RAMPS)
RUNS = tuple(f"{scenario}_{mode}" for scenario in SCENARIOS for mode in MODES)

# A guard only, since the longest run takes about 20 s
TIMEOUT_SECONDS = 300
# wrdata writes nine significant digits
END_TOLERANCE_V = 1e-6

EPILOG = """
figures:
  vce_max_v          largest VCE of every npn13G2 over the six runs
  vce_RUN_v          largest VCE of one run (sweep, fast, slow; track, held)
  settle_pct         largest distance of supply current and output common mode at the end of a run
                     from the live point of the same common-mode mode, in percent
  vce_end_v          largest VCE at the last point of the slow ramp with the common mode held
  reverse_ma         current out of the block's VCC pin with VCC at 0 V and the inputs at VICM
"""


@dataclass(frozen=True)
class Worst:
    """The largest VCE of a run, the nets it is across, and VCC and the time where it occurred."""
    vce: float
    collector: str
    emitter: str
    vcc: float
    time: float | None


# Decks

def sweep_step(vdd):
    """The largest step of at most SWEEP_STEP_V that reaches vdd in whole steps."""
    # Take 1e-9 off, since a supply on the grid can divide to just over a whole number (0.07 / 0.01)
    return vdd / math.ceil(vdd / SWEEP_STEP_V - 1e-9)


def common_mode_source(mode, vicm):
    if mode == "track":
        return f"Ecm cm 0 vcc 0 {TRACK_FRACTION:.12g}"
    return f"Vcm cm 0 dc {vicm!r}"


def saved_vectors(pairs):
    """Every collector and emitter net of the VCE list, vcc, outp, outn and the supply current."""
    nets = [net for pair in pairs for net in pair] + ["VCC", "OUTP", "OUTN"]
    names = [op.vector_name(net) for net in nets]
    return list(dict.fromkeys(name for name in names if name)) + [SUPPLY]


def deck_text(name, header, netlist, ports, cell, supply, mode, analysis, vectors, vicm):
    connections = " ".join(OUTSIDE[port.upper()] for port in ports)
    names = " ".join(vectors)
    return f"""* startup bench: {name} of {cell}
.include {header}
.include {netlist}

{supply}
{common_mode_source(mode, vicm)}
Xdut {connections} {cell}
Rload outp outn {sizing.LOAD:g}
* ngspice's default reltol of 1e-3 stopped the 10 us ramps at -40 C on a time step too small at the release
.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {names}
{analysis}
wrdata {name}.dat {names}
.endc
.end
"""


def decks(header, netlist, ports, cell, vdd, vectors, vicm):
    """Text of every deck by its name: the six runs, the two live sweeps and the reverse operating point."""
    found = {}
    sweep = f"dc vvcc 0 {vdd!r} {sweep_step(vdd)!r}"
    for scenario in SCENARIOS:
        if scenario == "sweep":
            supply, analysis = "Vvcc vcc 0 dc 0", sweep
        else:
            ramp = RAMPS[scenario]
            supply = f"Vvcc vcc 0 pwl(0 0 {ramp.rise:g} {vdd!r})"
            analysis = f"tran {ramp.step:g} {ramp.stop:g} 0 {ramp.step:g}"
        for mode in MODES:
            name = f"{scenario}_{mode}"
            found[name] = deck_text(name, header, netlist, ports, cell, supply, mode, analysis, vectors, vicm)
    for mode, name in zip(MODES, LIVE):
        supply = f"Vvcc vcc 0 dc 0\nVlive xdut.{HOLD_NET} 0 dc 0"
        found[name] = deck_text(name, header, netlist, ports, cell, supply, mode, sweep, vectors, vicm)
    found["reverse"] = deck_text("reverse", header, netlist, ports, cell, "Vvcc vcc 0 dc 0", "held", "op",
                                 vectors, vicm)
    return found


def cell_ports(netlist, cell):
    subcircuit = loop.read_netlist(netlist.read_text()).get(cell.lower())
    if subcircuit is None:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    if sorted(port.upper() for port in subcircuit.ports) != sorted(op.PORTS):
        raise MeasureError(f"{cell} has ports {' '.join(subcircuit.ports)}, not {' '.join(op.PORTS)}")
    # ngspice makes a new node of a name it does not know, so a lost net would leave the pin hanging
    if not any(HOLD_NET in (token.lower() for token in tokens[1:]) for _, tokens in subcircuit.cards):
        raise MeasureError(f"{cell} has no net {HOLD_NET.upper()} to pin for the live point")
    return subcircuit.ports


def simulate(header, netlist, directory, pairs, vdd, cell=CELL, vicm=sizing.VICM, timeout=TIMEOUT_SECONDS):
    """Write and run every deck in directory, one ngspice after the other."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"cannot read {path}")
    ports = cell_ports(netlist, cell)

    texts = decks(header, netlist, ports, cell, vdd, saved_vectors(pairs), vicm)
    try:
        (directory / "startup.txt").unlink(missing_ok=True)
        for name, text in texts.items():
            (directory / f"{name}.dat").unlink(missing_ok=True)
            (directory / f"{name}.sp").write_text(text)
    except OSError as error:
        raise MeasureError(f"cannot write in {directory}: {error.strerror}") from error

    # The operating point first, since it takes a second and shows a broken netlist early
    for name in ("reverse", *LIVE, *RUNS):
        run_ngspice(directory, directory / f"{name}.sp", timeout)


# Data

def read_run(path, scenario, pairs):
    """A run's table: its scale (VCC of the sweep, or time) and every saved vector."""
    scale = "v-sweep" if scenario == "sweep" else "time"
    return read_table(path, [scale, *saved_vectors(pairs)])


def points(table):
    """The vectors at each point of a run's table, one dict a point."""
    names = list(table)
    return [dict(zip(names, row)) for row in zip(*table.values())]


def check_end(path, scenario, table, vdd):
    """A run must end at the supply, and a ramp at its stop time."""
    end = table["vcc"][-1]
    if abs(end - vdd) > END_TOLERANCE_V:
        raise MeasureError(f"{path}: the run ends at VCC = {end:g} V, not at the supply of {vdd:g} V")
    if scenario != "sweep":
        stop = RAMPS[scenario].stop
        if not math.isclose(table["time"][-1], stop, rel_tol=1e-6):
            raise MeasureError(f"{path}: the run ends at {table['time'][-1]:g} s, not at {stop:g} s")


def worst_in_run(table, pairs):
    """The largest VCE over every device and every point of one run; the first point wins a tie."""
    worst = None
    for index, vectors in enumerate(points(table)):
        vce, collector, emitter = op.worst_vce(vectors, pairs)
        if worst is None or vce > worst.vce:
            time = table["time"][index] if "time" in table else None
            worst = Worst(vce, collector, emitter, vectors["vcc"], time)
    return worst


def worst_of_runs(worsts):
    """The run and the record of the largest VCE over every run; the first run wins a tie."""
    return max(worsts.items(), key=lambda item: item[1].vce)


def read_operating_point(path, vcc):
    """An operating point's vectors; VCC must read vcc."""
    vectors = op.read_vectors(path)
    for name in ("vcc", "outp", "outn", SUPPLY):
        if name not in vectors:
            raise MeasureError(f"{path}: no vector {name} in the operating point")
    if abs(vectors["vcc"] - vcc) > END_TOLERANCE_V:
        raise MeasureError(f"{path}: VCC reads {vectors['vcc']:g} V where {vcc:g} V was set")
    return vectors


def supply_ma(vectors):
    return -1000 * vectors[SUPPLY]


def output_common_mode(vectors):
    return (vectors["outp"] + vectors["outn"]) / 2


def settle_pct(end, reference):
    """How far a run's last point is from the live point, in percent of the latter."""
    idd, vocm = supply_ma(reference), output_common_mode(reference)
    if idd <= 0 or vocm <= 0:
        raise MeasureError(f"the live point draws {idd:g} mA with the outputs at {vocm:g} V, "
                           "so it is not a live one")
    return 100 * max(abs(supply_ma(end) - idd) / idd, abs(output_common_mode(end) - vocm) / vocm)


def report(worsts, settles, reverse):
    lines = ["largest npn13G2 VCE of each start-up run",
             f"{'run':<12} {'VCE (V)':>8}  {'collector':<9} {'emitter':<9} {'VCC (V)':>8} {'time (ns)':>10}"]
    for name, worst in worsts.items():
        time = "-" if worst.time is None else f"{worst.time * 1e9:.3f}"
        lines.append(f"{name:<12} {worst.vce:8.4f}  {worst.collector:<9} {worst.emitter:<9} "
                     f"{worst.vcc:8.3f} {time:>10}")
    lines += ["", "end of each run against the live point of its common-mode mode",
              f"{'run':<12} {'Idd (mA)':>9} {'live (mA)':>9} {'Vocm (V)':>9} {'live (V)':>9} {'off (%)':>8}"]
    for name, (end, reference, percent) in settles.items():
        lines.append(f"{name:<12} {supply_ma(end):9.3f} {supply_ma(reference):9.3f} "
                     f"{output_common_mode(end):9.4f} {output_common_mode(reference):9.4f} {percent:8.3f}")
    lines += ["", f"out of the VCC pin at VCC = 0 V with the inputs held: {reverse:.3f} mA"]
    return "\n".join(lines) + "\n"


def evaluate(directory, pairs, vdd):
    """Figures from the data files in directory, with the report written beside them."""
    references = {}
    for mode, name in zip(MODES, LIVE):
        path = directory / f"{name}.dat"
        table = read_run(path, "sweep", pairs)
        check_end(path, "sweep", table, vdd)
        references[mode] = {vector: values[-1] for vector, values in table.items()}
    reverse = 1000 * read_operating_point(directory / "reverse.dat", 0.0)[SUPPLY]

    worsts, settles, ends = {}, {}, {}
    for scenario in SCENARIOS:
        for mode in MODES:
            name = f"{scenario}_{mode}"
            path = directory / f"{name}.dat"
            table = read_run(path, scenario, pairs)
            check_end(path, scenario, table, vdd)
            worsts[name] = worst_in_run(table, pairs)
            ends[name] = {vector: values[-1] for vector, values in table.items()}
            settles[name] = (ends[name], references[mode], settle_pct(ends[name], references[mode]))
    end_vce, _, _ = op.worst_vce(ends["slow_held"], pairs)

    text = report(worsts, settles, reverse)
    try:
        (directory / "startup.txt").write_text(text)
    except OSError as error:
        raise MeasureError(f"cannot write in {directory}: {error.strerror}") from error
    print(text, end="", file=sys.stderr)

    _, worst = worst_of_runs(worsts)
    figures = {"vce_max_v": worst.vce}
    figures.update({f"vce_{name}_v": found.vce for name, found in worsts.items()})
    figures["settle_pct"] = max(percent for _, _, percent in settles.values())
    figures["vce_end_v"] = end_vce
    figures["reverse_ma"] = reverse
    return figures


# Bench

def supply_volts(text):
    if not text:
        raise MeasureError("neither --vdd nor $SIGNOFF_VDD gives the supply")
    try:
        value = float(text)
    except ValueError as error:
        raise MeasureError(f"the supply {text!r} is not a number") from error
    if not value > 0 or math.isinf(value):
        raise MeasureError(f"the supply {text} V is not a positive number")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="startup", description=__doc__, epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    add_run_options(parser)
    parser.add_argument("--vdd", help="the corner's supply in V (default $SIGNOFF_VDD)")
    parser.add_argument("--nets", default=NETS, help=f"collector and emitter list (default {NETS})")
    parser.add_argument("--cell", default=CELL, help=f"subcircuit to start (default {CELL})")
    parser.add_argument("--timeout", type=seconds, default=TIMEOUT_SECONDS,
                        help=f"seconds that each ngspice run may take before the bench fails "
                             f"(default {TIMEOUT_SECONDS})")
    parser.add_argument("--reread", action="store_true",
                        help="judge the data files that an earlier run left in the run folder, "
                             "and simulate nothing")
    arguments = parser.parse_args(argv)

    def compute():
        directory = Path(from_environment(arguments.dir, "SIGNOFF_DIR")).resolve()
        if not directory.is_dir():
            raise MeasureError(f"no run folder {directory}")
        vdd = supply_volts(arguments.vdd or os.environ.get("SIGNOFF_VDD"))
        pairs = op.read_pairs(arguments.nets)
        if not arguments.reread:
            header = from_environment(arguments.header, "SIGNOFF_HEADER")
            netlist = from_environment(arguments.netlist, "SIGNOFF_NETLIST")
            simulate(header, netlist, directory, pairs, vdd, arguments.cell, timeout=arguments.timeout)
        return evaluate(directory, pairs, vdd)

    return run("startup", compute)


if __name__ == "__main__":
    sys.exit(main())
