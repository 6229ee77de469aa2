"""Hand analysis of the simple-Miller amplifier at the three corners, from the parameter set."""

import argparse
import math
import sys
from dataclasses import dataclass

from . import sizing

BOLTZMANN_OVER_CHARGE = 8.617333e-5
NOMINAL_TEMP = 27.0
# npn13G2 model card, for one emitter: re and its temperature exponent xre, the ideality nf and its
# coefficient tnf, and the knee current ikf where high injection starts
EMITTER_OHMS = 7.13 * 4
EMITTER_EXPONENT = -0.42
IDEALITY = 1.018
IDEALITY_TEMPCO = 1.5e-4
KNEE_MA = 9.0 / 4
RPPD_TC1 = 170e-6
TONES_HZ = (200e6, 1e9)
# VBE of one npn13G2 emitter at 1 mA and 27 C (kit notes) and its usual temperature coefficient
VBE_1MA = 0.875
VBE_TEMPCO = -1.5e-3
TONE_DBM = -15.0


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    sheet: float
    cap: float
    emitter: float
    # VGS of one bias unit (5/0.5 um, two fingers) at 0.23 mA, from an ngspice .op of the kit's models;
    # tests/test_hand_model.py runs it again
    unit_vgs: float


CORNERS = [
    Corner("typical", 2.5, 27.0, 260.0, 1.0, 1.0, 0.6614),
    Corner("slow_hot_low", 2.375, 85.0, 286.0, 1.1, 1.27, 0.7354),
    Corner("fast_cold_high", 2.625, -40.0, 234.0, 0.9, 0.73, 0.5947),
]


class ModelError(ValueError):
    """A parameter set that the hand model cannot analyse."""


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def resistance(resistor, corner):
    """An rppd resistor at a corner: the body follows the sheet and its temperature coefficient."""
    body = sizing.SHEET * resistor.l / (resistor.w + sizing.WIDTH_OFFSET)
    segment = body * corner.sheet / sizing.SHEET * (1 + RPPD_TC1 * (corner.temp - 27)) + 2 * sizing.HEAD / resistor.w
    return resistor.segments * segment if resistor.joining == "series" else segment / resistor.segments


def reference(corner):
    """Reference current in mA, the bias unit's current and the number of diode units."""
    diodes = len(sizing.TAILS)
    ohms = 2 * resistance(sizing.REFERENCE, corner)
    total = (corner.vdd - corner.unit_vgs) / ohms * 1e3
    return total, total / diodes, diodes


def emitter_ohms(stage, corner):
    """Internal emitter resistance of one side of a pair at a corner."""
    scale = ((corner.temp + 273.15) / (NOMINAL_TEMP + 273.15)) ** EMITTER_EXPONENT
    return EMITTER_OHMS / stage.emitters * corner.emitter * scale


def junction_gm(side_ma, corner):
    """Slope of the ideal junction, I / (nf VT)."""
    ideality = IDEALITY * (1 + IDEALITY_TEMPCO * (corner.temp - NOMINAL_TEMP))
    return side_ma * 1e-3 / (ideality * thermal_voltage(corner.temp))


def gm(stage, side_ma, corner):
    """Transconductance in S of one side of a pair, with high injection and the internal emitter resistance."""
    # The base charge grows as 1 + Ic/ikf, which takes (1 + k)/(1 + 2k) of the junction's slope
    knee = side_ma / (KNEE_MA * stage.emitters)
    intrinsic = junction_gm(side_ma, corner) * (1 + knee) / (1 + 2 * knee)
    return 1.0 / (1.0 / intrinsic + emitter_ohms(stage, corner))


def intercept_ma(stage, tail_ma, corner):
    """Output current intercept of a pair, one side's amplitude in mA.

    A bare pair's intercept is its tail current, and the internal emitter resistance is local
    feedback of loop gain gm re, which raises it by sqrt(1 + gm re)."""
    local = junction_gm(tail_ma / 2, corner) * emitter_ohms(stage, corner)
    return tail_ma * math.sqrt(1 + local)


def vbe(emitter_ma, corner):
    """VBE at a current per emitter, from 0.875 V at 1 mA and 27 C and about -1.5 mV/K."""
    return (VBE_1MA + thermal_voltage(corner.temp) * math.log(emitter_ma / 1.0)
            + VBE_TEMPCO * (corner.temp - 27))


def parallel(*values):
    return 1.0 / sum(1.0 / value for value in values)


@dataclass(frozen=True)
class Design:
    """The values that the sizing direction sets; everything else comes from the parameter set."""
    gm3: sizing.Stage = sizing.GM3
    cint: sizing.Capacitor = sizing.CINT
    input: sizing.Resistor = sizing.INPUT

    @property
    def tails(self):
        return dict(sizing.TAILS, E3=self.gm3.tail_ma)


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for the small complex systems below."""
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    size = len(rows)
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in rows[column + 1:]:
            factor = row[column] / rows[column][column]
            row[column:] = [value - factor * top for value, top in zip(row[column:], rows[column][column:])]
    result = [0j] * size
    for index in reversed(range(size)):
        known = sum(rows[index][column] * result[column] for column in range(index + 1, size))
        result[index] = (rows[index][size] - known) / rows[index][index]
    return result


def transfers(half, frequency):
    """Collector currents per output volt and collector-to-output transimpedances of gm2 and gm3.

    Nodes of one half: the gm1 input FB, the gm2 collector C2 and the gm3 collector COL, with the
    loop closed. y is a collector current per volt at COL when the input is driven; z is the volt at
    COL per ampere drawn from a collector, the way a distortion current is drawn."""
    r = half["r"]
    zc = r["ZERO"] + 1 / (2j * math.pi * frequency * half["cint"])
    gm2, gm3, gain1 = half["gm2"], half["gm3"], half["gain1"]
    matrix = [
        [1 / r["INPUT"] + 1 / half["input_ohms"] + 1 / r["FEEDBACK"], 0, -1 / r["FEEDBACK"]],
        [-gm2 * gain1, 1 / r["LOAD2"] + 1 / zc, -1 / zc],
        [-1 / r["FEEDBACK"], gm3 - 1 / zc, 1 / r["LOAD3"] + 1 / half["load_half"] + 1 / r["FEEDBACK"] + 1 / zc],
    ]
    feedback, collector2, output = solve(matrix, [1 / r["INPUT"], 0, 0])
    return {
        "y3": gm3 * collector2 / output,
        "y2": -gm2 * gain1 * feedback / output,
        "z3": solve(matrix, [0, 0, -1])[2],
        "z2": solve(matrix, [0, -1, 0])[2],
    }


def load_dbm(collector_volts, half):
    """Power into the load of a collector amplitude on each half, in opposite phase."""
    volts = 2 * collector_volts * sizing.LOAD / (sizing.LOAD + 2 * half["r"]["PADDING"])
    return 10 * math.log10(volts ** 2 / (2 * sizing.LOAD) / 1e-3)


def intercepts(half, frequency):
    """OIP3 at the load in dBm, of gm3 alone, gm2 alone and both."""
    found = transfers(half, frequency)
    # Each stage draws y^2 y* V^3 / Iip^2 at 2f1 - f2, which reaches COL through z
    terms = {name: abs(found[f"y{name[-1]}"]) ** 2 * found[f"y{name[-1]}"] * found[f"z{name[-1]}"]
             / (half[f"{name}_intercept_ma"] * 1e-3) ** 2 for name in ("gm3", "gm2")}
    terms["both"] = terms["gm3"] + terms["gm2"]
    found = {name: load_dbm(1 / math.sqrt(abs(term)), half) for name, term in terms.items()}
    found["gm3_open"] = load_dbm(half["gm3_intercept_ma"] * 1e-3 * half["output_ohms"], half)
    return found


def half_circuit(corner, design):
    """Resistors, Cint, transconductances and stage gains of one half at a corner."""
    total_ref, unit, diodes = reference(corner)
    tails = {node: sizing.ratio(stage_ma) * unit for node, stage_ma in design.tails.items()}
    r = {name: resistance(getattr(sizing, name), corner)
         for name in ("LOAD1", "SHUNT", "LOAD2", "LOAD3", "FEEDBACK", "PADDING", "ZERO")}
    r["INPUT"] = resistance(design.input, corner)
    gm1 = gm(sizing.GM1, tails["E1"] / 2, corner)

    # Transimpedance input stage
    input_ohms = (r["SHUNT"] + r["LOAD1"]) / (1 + gm1 * r["LOAD1"])
    transimpedance = r["SHUNT"] * gm1 * r["LOAD1"] / (1 + gm1 * r["LOAD1"])

    return {
        "reference_ma": total_ref, "unit_ma": unit, "tails": tails, "r": r,
        "cint": design.cint.farads * corner.cap,
        "gm1": gm1, "gm2": gm(sizing.GM2, tails["E2"] / 2, corner), "gm3": gm(design.gm3, tails["E3"] / 2, corner),
        "gm2_intercept_ma": intercept_ma(sizing.GM2, tails["E2"], corner),
        "gm3_intercept_ma": intercept_ma(design.gm3, tails["E3"], corner),
        "input_ohms": input_ohms, "transimpedance": transimpedance, "gain1": transimpedance / input_ohms,
        "load_half": sizing.LOAD / 2 + r["PADDING"],
        "output_ohms": parallel(r["LOAD3"], sizing.LOAD / 2 + r["PADDING"],
                                r["FEEDBACK"] + parallel(r["INPUT"], input_ohms)),
    }


def analyse(corner, design=Design()):
    """Every figure of the hand model at one corner, as a dict."""
    half = half_circuit(corner, design)
    tails, r, cint = half["tails"], half["r"], half["cint"]
    top, bottom, pull_up = sizing.ENABLE
    enable_segment = resistance(sizing.Resistor(1, sizing.ENABLE_W, sizing.ENABLE_L), corner)
    enable_ma = corner.vdd / (enable_segment * (top + bottom)) * 1e3 + corner.vdd / (enable_segment * pull_up) * 1e3
    supply_ma = sum(tails.values()) + half["reference_ma"] + enable_ma
    gm1, gm2, gm3 = half["gm1"], half["gm2"], half["gm3"]

    # Loop gain at DC
    node = parallel(r["INPUT"], half["input_ohms"])
    share = r["INPUT"] / (r["INPUT"] + half["input_ohms"])
    gain3 = gm3 * half["output_ohms"]
    loop0 = share * half["transimpedance"] / (r["FEEDBACK"] + node) * gm2 * r["LOAD2"] * gain3
    if loop0 <= 1:
        raise ModelError(f"DC loop gain T0 = {loop0:.3g} at {corner.name} is 1 or less, "
                         "so the loop has no crossover and no phase margin")

    # Miller pole and loop crossover
    pole = 1.0 / (2 * math.pi * r["LOAD2"] * cint * (1 + gain3))
    crossover = pole * math.sqrt(loop0 ** 2 - 1)
    inner = gm3 / (2 * math.pi * cint)
    loop_at = {f: abs(loop0 / (1 + 1j * f / pole)) for f in TONES_HZ}
    # Only the inner loop takes phase, as the zero resistor moves the right-half-plane zero away
    margin = 90.0 - math.degrees(math.atan(crossover / inner))

    ideal = r["FEEDBACK"] / r["INPUT"] * sizing.LOAD / (sizing.LOAD + 2 * r["PADDING"])
    gain = ideal * loop0 / (1 + loop0)

    # Intercepts at the load, from the distortion of gm3 and gm2 with the loop closed
    oip3 = {f: intercepts(half, f) for f in TONES_HZ}
    im3 = 3 * TONE_DBM - 2 * oip3[200e6]["both"]

    # gm3 VCE at partial bias
    vce3 = {}
    for fraction in (0.05, 0.1, 0.2, 0.3, 1.0):
        follower = vbe(tails["B3P"] * fraction / sizing.FOLLOWER.emitters, corner)
        output = vbe(tails["E3"] / 2 * fraction / design.gm3.emitters, corner)
        drop3 = tails["E3"] / 2 * fraction * 1e-3 * r["LOAD3"]
        drop2 = tails["E2"] / 2 * fraction * 1e-3 * r["LOAD2"]
        vce3[fraction] = follower + output - (drop3 - drop2)

    return {
        "reference_ma": half["reference_ma"], "unit_ma": half["unit_ma"], "supply_ma": supply_ma,
        "gm1_ms": gm1 * 1e3, "gm2_ms": gm2 * 1e3, "gm3_ms": gm3 * 1e3,
        "t0_db": 20 * math.log10(loop0), "t200_db": 20 * math.log10(loop_at[200e6]),
        "t1g_db": 20 * math.log10(loop_at[1e9]),
        "miller_pole_mhz": pole / 1e6, "crossover_ghz": crossover / 1e9, "inner_ghz": inner / 1e9,
        "pm_deg": margin, "gain_db": 20 * math.log10(gain), "ideal_gain_db": 20 * math.log10(ideal),
        "gm3_intercept_ma": half["gm3_intercept_ma"], "gm2_intercept_ma": half["gm2_intercept_ma"],
        "oip3_gm3_open_dbm": oip3[200e6]["gm3_open"], "oip3_gm3_dbm": oip3[200e6]["gm3"],
        "oip3_gm2_dbm": oip3[200e6]["gm2"],
        "oip3_dbm": oip3[200e6]["both"], "oip3_1ghz_dbm": oip3[1e9]["both"], "im3_dbm": im3,
        "vce3_v": vce3,
    }


def table(results):
    names = [corner.name for corner in CORNERS]
    lines = [f"{'figure':<18}" + "".join(f"{name:>16}" for name in names)]
    for key in results[names[0]]:
        if key == "vce3_v":
            continue
        lines.append(f"{key:<18}" + "".join(f"{results[name][key]:16.3f}" for name in names))
    for fraction in results[names[0]]["vce3_v"]:
        label = f"vce3 at {fraction:.0%}"
        lines.append(f"{label:<18}" + "".join(f"{results[name]['vce3_v'][fraction]:16.3f}" for name in names))
    return "\n".join(lines)


def main(argv=None):
    argparse.ArgumentParser(prog="python -m opamp.hand_model", description=__doc__).parse_args(argv)
    try:
        results = {corner.name: analyse(corner) for corner in CORNERS}
    except ModelError as error:
        print(f"hand_model: {error}", file=sys.stderr)
        return 1
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
