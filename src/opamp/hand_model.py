"""Hand analysis of the simple-Miller amplifier at the three corners, and its sizing from the specification."""

import argparse
import dataclasses
import functools
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sg13layout.capacitor_array import CapacitorArrayError, check_counts

from . import sizing

BOLTZMANN_OVER_CHARGE = 8.617333e-5
NOMINAL_TEMP = 27.0
# npn13G2 model card, for one emitter: re and its temperature exponent xre, the ideality nf and its
# coefficient tnf, the knee current ikf where high injection starts, and the saturation current is with
# its temperature law (xis and ea)
EMITTER_OHMS = 7.13 * 4
EMITTER_EXPONENT = -0.42
IDEALITY = 1.018
IDEALITY_TEMPCO = 1.5e-4
KNEE_MA = 9.0 / 4
SATURATION_A = 4.81e-17 / 4
SATURATION_EXPONENT = 2.3
GAP_EV = 1.056
RPPD_TC1 = 170e-6
TONES_HZ = (200e6, 1e9)
# Saturation voltage of the gm3 tail's 5/0.5 um units at their current, from the third review's op point
TAIL_SATURATION_V = 0.26
# The start-up detector's tail and threshold, each a unit of the reference's PMOS mirror
DETECTOR_UNITS = 2
TONE_DBM = -15.0
# A current is found by halving 1e-9 to 1e3 mA on a log scale, to about 1e-14 of its value
HALVINGS = 50
LEAST_MA, MOST_MA = 1e-9, 1e3


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    sheet: float
    cap: float
    emitter: float
    saturation: float


# Process factors of the kit's corner libraries: rppd sheet, cap_cmim, npn13G2 re and is
CORNERS = [
    Corner("typical", 2.5, 27.0, 260.0, 1.0, 1.0, 1.0),
    Corner("slow_hot_low", 2.375, 85.0, 286.0, 1.1, 1.27, 0.74),
    Corner("fast_cold_high", 2.625, -40.0, 234.0, 0.9, 0.73, 1.26),
]


# The supply_current_hot row's temperature, at each corner's process, resistors and supply
HOT_TEMP = 85.0


def hot(corner):
    return dataclasses.replace(corner, name=f"{corner.name} at {HOT_TEMP:g} C", temp=HOT_TEMP)


class ModelError(ValueError):
    """A parameter set that the hand model cannot analyse."""


def kelvin(temp):
    return temp + 273.15


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * kelvin(temp)


def resistance(resistor, corner):
    """An rppd resistor at a corner: the body follows the sheet and its temperature coefficient."""
    body = sizing.SHEET * resistor.l / (resistor.w + sizing.WIDTH_OFFSET)
    segment = body * corner.sheet / sizing.SHEET * (1 + RPPD_TC1 * (corner.temp - 27)) + 2 * sizing.HEAD / resistor.w
    return resistor.segments * segment if resistor.joining == "series" else segment / resistor.segments


def emitter_resistance(corner):
    """Internal emitter resistance of one emitter at a corner."""
    return EMITTER_OHMS * corner.emitter * (kelvin(corner.temp) / kelvin(NOMINAL_TEMP)) ** EMITTER_EXPONENT


def emitter_ohms(stage, corner):
    """Internal emitter resistance of one side of a pair at a corner."""
    return emitter_resistance(corner) / stage.emitters


def ideality(corner):
    return IDEALITY * (1 + IDEALITY_TEMPCO * (corner.temp - NOMINAL_TEMP))


def junction_gm(side_ma, corner):
    """Slope of the ideal junction, I / (nf VT)."""
    return side_ma * 1e-3 / (ideality(corner) * thermal_voltage(corner.temp))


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


def saturation_current(corner):
    """is of one emitter in A at a corner, by the model card's temperature law."""
    ratio = kelvin(corner.temp) / kelvin(NOMINAL_TEMP)
    law = ratio ** SATURATION_EXPONENT * math.exp(-GAP_EV * (1 - ratio) / thermal_voltage(corner.temp))
    return SATURATION_A * corner.saturation * law ** (1 / IDEALITY)


def vbe(emitter_ma, corner):
    """VBE at a current per emitter, with high injection and the internal emitter resistance."""
    # Base charge of 1 + Ic/ikf needs a forward current of Ic (1 + Ic/ikf) at the junction
    forward = emitter_ma * 1e-3 * (1 + emitter_ma / KNEE_MA)
    junction = ideality(corner) * thermal_voltage(corner.temp) * math.log(forward / saturation_current(corner))
    return junction + emitter_ma * 1e-3 * emitter_resistance(corner)


@dataclass(frozen=True)
class Reference:
    """Currents of the bias reference at a corner, in mA."""
    delta_ma: float
    vbe_ma: float
    diodes: int

    @property
    def branch_ma(self):
        """The PMOS diode's current, which each PMOS unit copies."""
        return self.delta_ma + self.vbe_ma

    @property
    def gate_ma(self):
        return sizing.REFERENCE_OUTPUT_UNITS * self.branch_ma

    @property
    def unit_ma(self):
        return self.gate_ma / self.diodes

    @property
    def supply_ma(self):
        """The diode, the stack fed by its copy, the detector's two units and the output into the gate line."""
        return (2 + DETECTOR_UNITS) * self.branch_ma + self.gate_ma


def rising_root(function, what, corner, high=MOST_MA):
    """The current in mA where a rising function of it crosses zero, by halving on a log scale."""
    low = LEAST_MA
    if not function(low) < 0 < function(high):
        raise ModelError(f"the {what} of the reference has no root between {low:g} and {high:g} mA at {corner.name}")
    for _ in range(HALVINGS):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if function(middle) < 0 else (low, middle)
    return math.sqrt(low * high)


# The sizing direction asks for the same corners hundreds of times, so each corner is solved once
@functools.cache
def reference(corner):
    """The reference's delta-VBE and VBE currents, and what reaches the gate line.

    The stack's two diodes carry the PMOS copy. The eight delta units at
    MIDDLE run at the current where their VBE and the drop on R2 make the lower diode's VBE, and the
    follower at STACK at the one where its VBE and the drop on R3 make the stack's two. The stack's
    current is found where the two branches add up to it; base currents are left out, and the
    start-up kick is off once the reference conducts."""
    segment = sizing.Resistor(1, sizing.REFERENCE_W, sizing.REFERENCE_L)
    segments = sizing.REFERENCE_SEGMENTS
    delta_ohms = segments["delta"] * resistance(segment, corner)
    vbe_ohms = segments["vbe"] * resistance(segment, corner)

    def branches(stack):
        diode = vbe(stack, corner)
        # The delta units carry less than their count times the diode, where R2 would drop nothing
        delta = rising_root(lambda current: vbe(current / sizing.DELTA_UNITS, corner) + current * 1e-3 * delta_ohms
                            - diode, "delta-VBE branch", corner, sizing.DELTA_UNITS * stack)
        follower = rising_root(lambda current: vbe(current, corner) + current * 1e-3 * vbe_ohms - 2 * diode,
                               "VBE branch", corner)
        return delta, follower

    # The stack's two VBE stay under VCC, which bounds its current
    most = rising_root(lambda current: 2 * vbe(current, corner) - corner.vdd, "stack's headroom", corner)
    stack = rising_root(lambda current: current - sum(branches(current)), "stack", corner, most)
    return Reference(*branches(stack), len(sizing.TAILS))


def enable_current(corner):
    """What the released start-up draws besides its two reference units: the sense diodes, and the
    pull-ups of HOLD, KICK and CLAMP, each held at ground."""
    segment = resistance(sizing.Resistor(1, sizing.ENABLE_W, sizing.ENABLE_L), corner)
    segments = sizing.ENABLE_SEGMENTS
    sense_ma = rising_root(lambda current: 2 * vbe(current, corner) + current * 1e-3 * segments["diodes"] * segment
                           - corner.vdd, "sense diodes", corner)
    pull_ups = (segments["hold"], segments["kick"], segments["clamp"])
    return sense_ma + sum(corner.vdd / (segment * count) * 1e3 for count in pull_ups)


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
    bias = reference(corner)
    try:
        ratios = {node: sizing.ratio(stage_ma) for node, stage_ma in design.tails.items()}
    except ValueError as error:
        raise ModelError(str(error)) from error
    tails = {node: ratio * bias.unit_ma for node, ratio in ratios.items()}
    r = {name: resistance(getattr(sizing, name), corner)
         for name in ("LOAD1", "SHUNT", "LOAD2", "LOAD3", "FEEDBACK", "PADDING", "ZERO")}
    r["INPUT"] = resistance(design.input, corner)
    gm1 = gm(sizing.GM1, tails["E1"] / 2, corner)

    # Transimpedance input stage
    input_ohms = (r["SHUNT"] + r["LOAD1"]) / (1 + gm1 * r["LOAD1"])
    transimpedance = r["SHUNT"] * gm1 * r["LOAD1"] / (1 + gm1 * r["LOAD1"])

    load_half = sizing.LOAD / 2 + r["PADDING"]
    return {
        "reference": bias, "tails": tails, "r": r,
        "cint": design.cint.farads * corner.cap,
        "gm1": gm1, "gm2": gm(sizing.GM2, tails["E2"] / 2, corner), "gm3": gm(design.gm3, tails["E3"] / 2, corner),
        "gm2_intercept_ma": intercept_ma(sizing.GM2, tails["E2"], corner),
        "gm3_intercept_ma": intercept_ma(design.gm3, tails["E3"], corner),
        "input_ohms": input_ohms, "transimpedance": transimpedance, "gain1": transimpedance / input_ohms,
        "load_half": load_half,
        "output_ohms": parallel(r["LOAD3"], load_half,
                                r["FEEDBACK"] + parallel(r["INPUT"], input_ohms)),
    }


def release(corner, design=Design()):
    """The supply at which the start-up lets the tails go, and gm3's VCE there with every tail at its
    current and the inputs at VICM.

    The detector lets go where SENSE, two VBE under VCC, meets THRESHOLD, one reference unit in the
    threshold and hysteresis segments. The gm3 collector sits between its pull-up from VCC and the
    feedback path through Rf and Rin to the inputs, and E3 two VBE under the gm2 collector."""
    half = half_circuit(corner, design)
    tails, r = half["tails"], half["r"]
    detector = sizing.Resistor(1, sizing.DETECTOR_W, sizing.DETECTOR_L)
    segments = sizing.DETECTOR_SEGMENTS
    threshold = half["reference"].branch_ma * 1e-3 * (segments["threshold"] + segments["hysteresis"]) \
        * resistance(detector, corner)
    sense_ohms = sizing.ENABLE_SEGMENTS["diodes"] * resistance(sizing.Resistor(1, sizing.ENABLE_W, sizing.ENABLE_L),
                                                               corner)
    supply = 2 * vbe(threshold / sense_ohms * 1e3, corner) + threshold

    # Just above the release E3 sits under the tail's saturation voltage, so the tail carries less
    def emitter_error(emitter):
        share = 1 - (1 - min(emitter, TAIL_SATURATION_V) / TAIL_SATURATION_V) ** 2
        output = vbe(tails["E3"] / 2 * share / design.gm3.emitters, corner)
        return supply - tails["E2"] / 2 * 1e-3 * r["LOAD2"] - follower - output - emitter, share

    follower = vbe(tails["B3P"] / sizing.FOLLOWER.emitters, corner)
    low, high = 1e-6, supply
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        low, high = (middle, high) if emitter_error(middle)[0] > 0 else (low, middle)
    emitter = (low + high) / 2
    share = emitter_error(emitter)[1]
    feedback_ohms = r["FEEDBACK"] + r["INPUT"]
    collector = ((supply / r["LOAD3"] + sizing.VICM / feedback_ohms - tails["E3"] / 2 * share * 1e-3)
                 / (1 / r["LOAD3"] + 1 / feedback_ohms))
    return supply, collector - emitter


def analyse(corner, design=Design()):
    """Every figure of the hand model at one corner, as a dict."""
    half = half_circuit(corner, design)
    tails, r, cint = half["tails"], half["r"], half["cint"]
    enable_ma = enable_current(corner)
    supply_ma = sum(tails.values()) + half["reference"].supply_ma + enable_ma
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
        "delta_branch_ma": half["reference"].delta_ma, "vbe_branch_ma": half["reference"].vbe_ma,
        "reference_ma": half["reference"].gate_ma, "unit_ma": half["reference"].unit_ma, "supply_ma": supply_ma,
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


# Sizing direction

SPECIFICATION = Path(__file__).resolve().parents[2] / "signoff" / "miller_opamp.limits.toml"
# On the committed set and the derived one (a 12 mA gm3 tail) the model's margin reads 9.5 to 15.6 deg
# above the loop bench, its OIP3 from 0.54 dB under to 0.71 dB over two-tone transients, and its supply
# current from 0.46 mA over to 2.22 mA under the op bench. It leaves out the current that leaves
# through Rin into the inputs' common-mode source, 0.70 mA on the committed set at fast_cold_high.
MARGIN_DEG = 20.0
OIP3_MARGIN_DB = 1.0
SUPPLY_MARGIN_MA = 1.0
# Section II of the reference paper on InP DHBT op-amps finds a loop of 25 to 40 GHz feasible with a
# 350 GHz fT; the low end, scaled to the npn13G2's fT (kit notes), is the highest crossover we allow
FT_GHZ = 321.0
CROSSOVER_SHARE = 25.0 / 350.0
MOST_CINT_UNITS = 400
MOST_TAIL_UNITS = 200
SETTLE_STEPS = 20
# rppd segments at least 0.5 um long (rules Rppd.a and Rppd.e)
SEGMENT_MINIMUM_UM = 0.5


class SizingError(ValueError):
    """Targets that the sizing direction cannot read or that make no sense."""


@dataclass(frozen=True)
class Targets:
    gain_db: float
    gain_least_db: float
    gain_most_db: float
    pm_deg: float
    oip3_dbm: float
    supply_ma: float
    crossover_ghz: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"target {field.name} = {value!r} is not a finite number")
        if not 0 < self.pm_deg < 90:
            raise SizingError(f"a phase margin of {self.pm_deg} deg cannot be asked of a loop with one dominant pole")
        for name in ("supply_ma", "crossover_ghz"):
            if getattr(self, name) <= 0:
                raise SizingError(f"target {name} = {getattr(self, name)} is not positive")
        if not self.gain_least_db <= self.gain_db <= self.gain_most_db:
            raise SizingError(f"a gain of {self.gain_db} dB is outside its window of {self.gain_least_db} to "
                              f"{self.gain_most_db} dB")


def specification_targets(path=SPECIFICATION):
    """The targets from the locked specification, with our margins."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SizingError(f"{path}: no specification rows ({error})") from error

    def bound(name, key):
        found = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
        if len(found) != 1:
            raise SizingError(f"{path}: {len(found)} rows named {name} where one was expected")
        value = found[0].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{path}: row {name} has no number {key}")
        return float(value)

    low, high = bound("gain", "min"), bound("gain", "max")
    if low >= high:
        raise SizingError(f"{path}: the gain row's window {low} to {high} dB is empty")
    return Targets(gain_db=(low + high) / 2, gain_least_db=low, gain_most_db=high, pm_deg=bound("phase_margin", "min") + MARGIN_DEG,
                   oip3_dbm=bound("oip3", "min") + OIP3_MARGIN_DB,
                   supply_ma=bound("supply_current", "max") - SUPPLY_MARGIN_MA,
                   crossover_ghz=FT_GHZ * CROSSOVER_SHARE)


def worst(figures, key, least):
    """The corner with the least (or greatest) figure, and that figure."""
    name = (min if least else max)(figures, key=lambda corner: figures[corner][key])
    return name, figures[name][key]


def figures_of(design, corners):
    """The model at every corner, or None where a corner has no loop to analyse."""
    try:
        return {corner.name: analyse(corner, design) for corner in corners}
    except ModelError:
        return None


def with_tail(design, units):
    return dataclasses.replace(design, gm3=dataclasses.replace(design.gm3, tail_ma=units * sizing.BIAS_UNIT_MA))


def drawable(units, rows):
    try:
        check_counts("CINT", units, rows)
    except CapacitorArrayError:
        return False
    return True


def with_cint(design, units):
    try:
        check_counts("CINT", units, design.cint.rows)
    except CapacitorArrayError as error:
        raise SizingError(str(error)) from error
    return dataclasses.replace(design, cint=dataclasses.replace(design.cint, units=units))


def least_count(counts, build, meets, corners):
    """The first count whose design meets a test at every corner, with its figures."""
    for count in counts:
        figures = figures_of(build(count), corners)
        if figures is not None and meets(figures):
            return count, figures
    return None, None


def segment_length(resistor, ohms):
    """Segment length in um that gives a resistor of this value at typical, before rounding."""
    segment = ohms / resistor.segments if resistor.joining == "series" else ohms * resistor.segments
    return (segment - 2 * sizing.HEAD / resistor.w) * (resistor.w + sizing.WIDTH_OFFSET) / sizing.SHEET


@dataclass
class Sizing:
    targets: Targets
    design: Design
    input_exact_um: float
    floors: dict
    refusals: list
    figures: dict
    # Supply current at each corner and at each corner at HOT_TEMP
    supplies: dict


def size(targets, corners=None):
    """The gm3 tail, Cint and Rin that the targets need by the model; the rest is taken as given."""
    corners = list(CORNERS if corners is None else corners)
    design = Design()
    for _ in range(SETTLE_STEPS):
        start = design
        refusals = []

        # Crossover at the worst corner sets Cint, in the counts that the array draws in its rows
        counts = [count for count in range(1, MOST_CINT_UNITS + 1) if drawable(count, design.cint.rows)]
        units, _ = least_count(counts, lambda count: with_cint(design, count),
                               lambda found: worst(found, "crossover_ghz", False)[1] <= targets.crossover_ghz,
                               corners)
        if units is None:
            refusals.append(f"no Cint up to {MOST_CINT_UNITS} units holds the crossover to "
                            f"{targets.crossover_ghz:.1f} GHz")
        else:
            design = with_cint(design, units)

        # Margin and OIP3 at their worst corners set gm3's tail, in even numbers of bias units since a
        # mirror of odd ratio takes two input units
        tails = range(2, MOST_TAIL_UNITS + 1, 2)
        margin_units, _ = least_count(tails, lambda count: with_tail(design, count),
                                      lambda found: worst(found, "pm_deg", True)[1] >= targets.pm_deg, corners)
        oip3_units, _ = least_count(tails, lambda count: with_tail(design, count),
                                    lambda found: worst(found, "oip3_dbm", True)[1] >= targets.oip3_dbm, corners)
        if margin_units is None:
            refusals.append(f"no gm3 tail up to {MOST_TAIL_UNITS * sizing.BIAS_UNIT_MA:g} mA gives a margin of "
                            f"{targets.pm_deg:g} deg")
        if oip3_units is None:
            refusals.append(f"no gm3 tail up to {MOST_TAIL_UNITS * sizing.BIAS_UNIT_MA:g} mA gives OIP3 of "
                            f"{targets.oip3_dbm:g} dBm")
        floors = {"margin": margin_units, "oip3": oip3_units}
        if margin_units is not None and oip3_units is not None:
            design = with_tail(design, max(margin_units, oip3_units))

        # Gain in the middle of the window at the two extreme corners sets Rin, since Rf/Rin tracks
        found = figures_of(design, corners)
        if found is None:
            raise SizingError("the derived set has no loop gain at some corner")
        middle = (worst(found, "gain_db", True)[1] + worst(found, "gain_db", False)[1]) / 2
        exact = segment_length(design.input, design.input.ohms * 10 ** ((middle - targets.gain_db) / 20))
        design = dataclasses.replace(design, input=dataclasses.replace(design.input, l=round(exact, 2)))
        if design == start:
            break
    else:
        raise SizingError(f"the sizing did not settle in {SETTLE_STEPS} steps")

    figures = figures_of(design, corners)
    if figures is None:
        raise SizingError("the derived set has no loop gain at some corner")
    supply_corners = corners + [hot(corner) for corner in corners]
    supplies = figures_of(design, supply_corners)
    if supplies is None:
        raise SizingError(f"the derived set has no loop gain at {HOT_TEMP:g} C at some corner")
    for least, bound in ((True, targets.gain_least_db), (False, targets.gain_most_db)):
        name, gain = worst(figures, "gain_db", least)
        if (gain < bound) if least else (gain > bound):
            refusals.append(f"the gain is {gain:.2f} dB at {name}, {'under' if least else 'over'} the row's "
                            f"{bound:g} dB")
    if design.input.l < SEGMENT_MINIMUM_UM:
        refusals.append(f"Rin needs segments of {design.input.l} um, under the kit's {SEGMENT_MINIMUM_UM} um")
    name, supply = worst(supplies, "supply_ma", False)
    if supply > targets.supply_ma:
        within, _ = least_count(range(MOST_TAIL_UNITS // 2 * 2, 0, -2), lambda count: with_tail(design, count),
                                lambda found: worst(found, "supply_ma", False)[1] <= targets.supply_ma,
                                supply_corners)
        text = (f"the gm3 tail of {design.gm3.tail_ma:g} mA puts the supply current at {supply:.2f} mA at {name}, "
                f"over the {targets.supply_ma:g} mA allowed")
        if within is not None:
            held = figures_of(with_tail(design, within), corners)
            corner, oip3 = worst(held, "oip3_dbm", True)
            text += (f"; the most that fits is {within * sizing.BIAS_UNIT_MA:g} mA, "
                     f"with OIP3 of {oip3:.2f} dBm at {corner}")
        refusals.append(text)
    return Sizing(targets, design, exact, floors, refusals, figures, supplies)


def steps(result):
    """The chain from the targets to the values, as lines."""
    design, figures, targets = result.design, result.figures, result.targets
    floors = {key: "none" if units is None else f"{units * sizing.BIAS_UNIT_MA:g} mA"
              for key, units in result.floors.items()}
    lines = []
    corner, crossover = worst(figures, "crossover_ghz", False)
    lines.append(f"crossover -> Cint: {design.cint.units} units of {design.cint.unit:g} um put the crossover at "
                 f"{crossover:.2f} GHz at {corner} (at most {targets.crossover_ghz:.2f} GHz)")
    corner, margin = worst(figures, "pm_deg", True)
    found = figures[corner]
    lines.append(f"margin -> gm3/Cint -> gm3 tail: the inner loop at {found['inner_ghz']:.1f} GHz over a "
                 f"{found['crossover_ghz']:.2f} GHz crossover leaves {margin:.1f} deg at {corner}; "
                 f"{targets.pm_deg:g} deg needs a tail of {floors['margin']}")
    corner, oip3 = worst(figures, "oip3_dbm", True)
    found = figures[corner]
    lines.append(f"OIP3 -> gm3 tail: at {corner} a tail of {design.gm3.tail_ma:g} mA gives gm3 an intercept of "
                 f"{found['gm3_intercept_ma']:.2f} mA, {found['oip3_gm3_open_dbm']:.2f} dBm at the load without the "
                 f"loop; the loop raises it by {found['oip3_gm3_dbm'] - found['oip3_gm3_open_dbm']:.2f} dB "
                 f"(10 log10(1 + T) at 200 MHz would give {10 * math.log10(1 + 10 ** (found['t200_db'] / 20)):.2f}) "
                 f"to {found['oip3_gm3_dbm']:.2f} dBm, and with gm2's {found['oip3_gm2_dbm']:.2f} dBm OIP3 is "
                 f"{oip3:.2f} dBm; {targets.oip3_dbm:g} dBm needs a tail of {floors['oip3']}")
    low, high = worst(figures, "gain_db", True), worst(figures, "gain_db", False)
    ratio = sizing.FEEDBACK.ohms / design.input.ohms
    lines.append(f"gain -> Rf/Rin: {ratio:.3f} with Rin of {design.input.ohms:.2f} ohm ({design.input.segments} "
                 f"segments of {design.input.w:g} x {design.input.l:.2f} um, {design.input.joining}) puts the gain "
                 f"at {low[1]:.2f} dB at {low[0]} and {high[1]:.2f} dB at {high[0]} "
                 f"(middle {targets.gain_db:.2f} dB)")
    corner, supply = worst(result.supplies, "supply_ma", False)
    lines.append(f"supply current: {supply:.2f} mA at {corner}, the most of the corners and of each at "
                 f"{HOT_TEMP:g} C (at most {targets.supply_ma:g} mA)")
    return lines


def sizing_report(result):
    committed = {corner.name: analyse(corner) for corner in CORNERS if corner.name in result.figures}
    targets = result.targets
    lines = [
        "targets",
        f"  gain {targets.gain_db:.2f} dB, the middle of the gain row, and every corner from {targets.gain_least_db:g} "
        f"to {targets.gain_most_db:g} dB",
        f"  phase margin {targets.pm_deg:g} deg, the row's limit and {MARGIN_DEG:g} deg",
        f"  OIP3 {targets.oip3_dbm:g} dBm at the worst corner, the row's limit and {OIP3_MARGIN_DB:g} dB",
        f"  supply current {targets.supply_ma:g} mA at the worst corner, cold or at {HOT_TEMP:g} C, the row's limit "
        f"less {SUPPLY_MARGIN_MA:g} mA",
        f"  crossover at most {targets.crossover_ghz:.2f} GHz at the worst corner",
        "taken as given: the gm1, gm2 and follower tails, Rf and every other resistor of sizing.py",
        "",
    ]
    lines += [f"{index}. {line}" for index, line in enumerate(steps(result), 1)]
    design = result.design
    ratios = sizing.FEEDBACK.ohms / design.input.ohms, sizing.FEEDBACK.ohms / sizing.INPUT.ohms
    lines += ["", f"{'value':<16}{'derived':>12}{'committed':>12}",
              f"{'Rf/Rin':<16}{ratios[0]:12.3f}{ratios[1]:12.3f}",
              f"{'INPUT l um':<16}{design.input.l:12.2f}{sizing.INPUT.l:12.2f}",
              f"{'CINT units':<16}{design.cint.units:12d}{sizing.CINT.units:12d}",
              f"{'GM3 tail mA':<16}{design.gm3.tail_ma:12.2f}{sizing.GM3.tail_ma:12.2f}", ""]
    names = list(result.figures)
    lines.append(f"{'figure':<24}" + "".join(f"{name:>16}" for name in names))
    for key in ("oip3_dbm", "im3_dbm", "pm_deg", "crossover_ghz", "gain_db", "supply_ma"):
        for which, found in (("derived", result.figures), ("committed", committed)):
            lines.append(f"{key + ' ' + which:<24}" + "".join(f"{found[name][key]:16.3f}" for name in names))
    lines.append(f"im3_dbm is IM3 at {TONE_DBM:g} dBm a tone at the load, tones at 200 and 205 MHz")
    return "\n".join(lines)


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
    parser = argparse.ArgumentParser(prog="python -m opamp.hand_model", description=__doc__)
    parser.add_argument("--size", action="store_true",
                        help="derive Rin, Cint and gm3's tail from the specification's targets")
    parser.add_argument("--limits", default=SPECIFICATION, help="the locked specification (default %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.size:
            print(table({corner.name: analyse(corner) for corner in CORNERS}))
            return 0
        result = size(specification_targets(arguments.limits))
    except (ModelError, SizingError) as error:
        print(f"hand_model: {error}", file=sys.stderr)
        return 1
    print(sizing_report(result))
    for refusal in result.refusals:
        print(f"hand_model: refused: {refusal}", file=sys.stderr)
    return 1 if result.refusals else 0


if __name__ == "__main__":
    sys.exit(main())
