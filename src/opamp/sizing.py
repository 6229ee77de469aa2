"""The one parameter set of the simple-Miller amplifier; every view reads it."""

from dataclasses import dataclass

SUPPLY = 2.5
VICM = 1.55
LOAD = 100.0

# rppd model values of the kit at typical (resistors_mod.lib): sheet, head and width offset
SHEET = 260.0
HEAD = 35.0
WIDTH_OFFSET = 0.006
CAP_AREA = 1.5e-3
CAP_PERIMETER = 40e-6


@dataclass(frozen=True)
class Stage:
    """A differential pair of npn13G2 and its tail: devices of nx emitters, units per side."""
    nx: int
    units: int
    tail_ma: float

    @property
    def emitters(self):
        return self.nx * self.units


@dataclass(frozen=True)
class Resistor:
    """Two matched resistors of one rppd array: segments per resistor, each w x l um."""
    segments: int
    w: float
    l: float
    joining: str = "series"

    @property
    def segment_ohms(self):
        return SHEET * self.l / (self.w + WIDTH_OFFSET) + 2 * HEAD / self.w

    @property
    def ohms(self):
        if self.joining == "series":
            return self.segments * self.segment_ohms
        return self.segment_ohms / self.segments


@dataclass(frozen=True)
class Capacitor:
    """Two matched capacitors of one cap_cmim array: units of unit x unit um."""
    unit: float
    units: int
    rows: int

    @property
    def farads(self):
        return self.units * (CAP_AREA * self.unit ** 2 + CAP_PERIMETER * 4 * self.unit) * 1e-12


# Signal path, P and N halves in one primitive each
GM1 = Stage(nx=2, units=2, tail_ma=3.0)
GM2 = Stage(nx=1, units=2, tail_ma=1.0)
FOLLOWER = Stage(nx=1, units=2, tail_ma=1.0)
GM3 = Stage(nx=5, units=2, tail_ma=14.5)

LOAD1 = Resistor(2, 2.0, 1.47)
SHUNT = Resistor(4, 1.0, 1.66)
LOAD2 = Resistor(2, 2.0, 1.85)
LOAD3 = Resistor(2, 10.0, 2.62)
FEEDBACK = Resistor(2, 4.0, 1.58)
INPUT = Resistor(2, 4.0, 1.24, "parallel")
PADDING = Resistor(2, 10.0, 0.5, "parallel")
ZERO = Resistor(2, 4.0, 0.81, "parallel")
CINT = Capacitor(5.0, 8, 4)

# Bias: every tail mirrors one unit NMOS, and each mirror's input unit hangs on the common gate line
BIAS_UNIT_MA = 0.25
BIAS_W, BIAS_L, BIAS_FINGERS = 5.0, 0.5, 2

# Largest current of each tail over the corners and the 85 C cases, rounded up to 0.1 mA, which sizes the
# wires; from the op runs of tests/test_largest_current.py, which fail once a tail leaves its step. The
# follower sinks peak at fast_cold_high, where their outputs see the most VDS, and the others at its
# process and supply at 85 C.
LARGEST_MA = {"E1": 3.2, "E2": 1.1, "B3P": 1.2, "B3N": 1.2, "E3": 15.2}

# Reference: a VBE current and a delta-VBE current, each over rppd, summed by one PMOS mirror. The sum is
# flat over temperature and supply, so the tails follow only the rppd sheet.
DELTA_UNITS = 8
REFERENCE_W, REFERENCE_L = 1.0, 2.5
REFERENCE_SEGMENTS = {"delta": 4, "vbe": 14, "collector": 20}
REFERENCE_PMOS_W, REFERENCE_PMOS_L, REFERENCE_PMOS_FINGERS = 10.0, 1.0, 2
REFERENCE_OUTPUT_UNITS = 10

# Start-up: every tail hangs on a gate line that a switch holds low until the detector sees VCC above two
# VBE and a threshold of the reference's current in rppd, which tracks the supply that the output stage
# needs. Switches tie the gm1 and gm3 collectors to their emitters until the gate line carries the tails.
DETECTOR_SEGMENTS = {"threshold": 6, "hysteresis": 1, "load": 16}
DETECTOR_W, DETECTOR_L = 1.0, 2.5
ENABLE_SEGMENTS = {"diodes": 8, "hold": 16, "release": 40, "kick": 48, "clamp": 44}
ENABLE_W, ENABLE_L = 0.5, 4.56
COMPARATOR_W, COMPARATOR_L, COMPARATOR_FINGERS = 40.0, 0.5, 2
LOGIC_W, LOGIC_L = 2.0, 0.5
SWITCH_W, SWITCH_L = 20.0, 0.13
COLLECTOR_SWITCH_W = {"gm1": 2.0, "gm3": 10.0}
# The clamps let go once a 1/0.5 um device on the gate line sinks their pull-up's current, near half the bias
CLAMP_SENSE_W, CLAMP_SENSE_L = 1.0, 0.5
KICK_W, KICK_L = 10.0, 0.5
KICK_SENSE_W, KICK_SENSE_L = 2.0, 1.0
# cap_cmim sides in um: the kick into the start-up gate, the hold and clamp lines' edges, the release filter
KICK_CAP, HOLD_CAP, CLAMP_CAP, FILTER_CAP = 5.0, 8.0, 8.0, 14.0


def ratio(stage_ma):
    """Mirror ratio that gives a tail current from bias units."""
    units = stage_ma / BIAS_UNIT_MA
    if abs(units - round(units)) > 1e-9:
        raise ValueError(f"tail of {stage_ma} mA is not a whole number of {BIAS_UNIT_MA} mA units")
    # The mirror draws an odd ratio with two input units, and on the shared gate line that doubles the tail
    if round(units) % 2:
        raise ValueError(f"tail of {stage_ma} mA is {round(units)} bias units, an odd count, which the mirror "
                         "draws with two input units on the shared gate line")
    return round(units)


TAILS = {"E1": GM1.tail_ma, "E2": GM2.tail_ma, "B3P": FOLLOWER.tail_ma, "B3N": FOLLOWER.tail_ma,
         "E3": GM3.tail_ma}
