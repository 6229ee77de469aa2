"""Hand analysis of the simple-Miller amplifier at the three corners, from the parameter set."""

import argparse
import math
import sys
from dataclasses import dataclass

from . import sizing

BOLTZMANN_OVER_CHARGE = 8.617333e-5
# npn13G2 internal emitter resistance of one emitter (model card re), scaled by Nx
EMITTER_OHMS = 7.13 * 4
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


def gm(stage, side_ma, corner):
    """Transconductance in S of one side of a pair, internal emitter resistance included."""
    re = EMITTER_OHMS / stage.emitters * corner.emitter
    return 1.0 / (thermal_voltage(corner.temp) / (side_ma * 1e-3) + re)


def vbe(emitter_ma, corner):
    """VBE at a current per emitter, from 0.875 V at 1 mA and 27 C and about -1.5 mV/K."""
    return (VBE_1MA + thermal_voltage(corner.temp) * math.log(emitter_ma / 1.0)
            + VBE_TEMPCO * (corner.temp - 27))


def parallel(*values):
    return 1.0 / sum(1.0 / value for value in values)


def analyse(corner):
    """Every figure of the hand model at one corner, as a dict."""
    total_ref, unit, diodes = reference(corner)
    tails = {node: sizing.ratio(stage_ma) * unit for node, stage_ma in sizing.TAILS.items()}
    top, bottom, pull_up = sizing.ENABLE
    enable_segment = resistance(sizing.Resistor(1, sizing.ENABLE_W, sizing.ENABLE_L), corner)
    enable_ma = corner.vdd / (enable_segment * (top + bottom)) * 1e3 + corner.vdd / (enable_segment * pull_up) * 1e3
    supply_ma = sum(tails.values()) + total_ref + enable_ma

    r = {name: resistance(getattr(sizing, name), corner)
         for name in ("LOAD1", "SHUNT", "LOAD2", "LOAD3", "FEEDBACK", "INPUT", "PADDING", "ZERO")}
    cint = sizing.CINT.farads * corner.cap
    gm1 = gm(sizing.GM1, tails["E1"] / 2, corner)
    gm2 = gm(sizing.GM2, tails["E2"] / 2, corner)
    gm3 = gm(sizing.GM3, tails["E3"] / 2, corner)

    # Transimpedance input stage
    input_ohms = (r["SHUNT"] + r["LOAD1"]) / (1 + gm1 * r["LOAD1"])
    share = r["INPUT"] / (r["INPUT"] + input_ohms)
    transimpedance = r["SHUNT"] * gm1 * r["LOAD1"] / (1 + gm1 * r["LOAD1"])
    node = parallel(r["INPUT"], input_ohms)

    # Output node of one half
    load_half = sizing.LOAD / 2 + r["PADDING"]
    output_ohms = parallel(r["LOAD3"], load_half, r["FEEDBACK"] + node)
    gain3 = gm3 * output_ohms
    loop0 = share * transimpedance / (r["FEEDBACK"] + node) * gm2 * r["LOAD2"] * gain3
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

    # gm3 intercept at the load
    side3_ma = tails["E3"] / 2
    intercept_ma = 2 * side3_ma
    open_volts = intercept_ma * 1e-3 * output_ohms * sizing.LOAD / (sizing.LOAD + 2 * r["PADDING"])
    open_dbm = 10 * math.log10((2 * open_volts) ** 2 / (2 * sizing.LOAD) / 1e-3)
    oip3 = {f: open_dbm + 10 * math.log10(1 + loop_at[f]) for f in TONES_HZ}
    im3 = {f: 3 * TONE_DBM - 2 * oip3[f] for f in TONES_HZ}

    # gm3 VCE at partial bias
    vce3 = {}
    for fraction in (0.05, 0.1, 0.2, 0.3, 1.0):
        follower = vbe(tails["B3P"] * fraction / sizing.FOLLOWER.emitters, corner)
        output = vbe(tails["E3"] / 2 * fraction / sizing.GM3.emitters, corner)
        drop3 = tails["E3"] / 2 * fraction * 1e-3 * r["LOAD3"]
        drop2 = tails["E2"] / 2 * fraction * 1e-3 * r["LOAD2"]
        vce3[fraction] = follower + output - (drop3 - drop2)

    return {
        "reference_ma": total_ref, "unit_ma": unit, "supply_ma": supply_ma,
        "gm1_ms": gm1 * 1e3, "gm2_ms": gm2 * 1e3, "gm3_ms": gm3 * 1e3,
        "t0_db": 20 * math.log10(loop0), "t200_db": 20 * math.log10(loop_at[200e6]),
        "t1g_db": 20 * math.log10(loop_at[1e9]),
        "miller_pole_mhz": pole / 1e6, "crossover_ghz": crossover / 1e9, "inner_ghz": inner / 1e9,
        "pm_deg": margin, "gain_db": 20 * math.log10(gain), "ideal_gain_db": 20 * math.log10(ideal),
        "oip3_dbm": oip3[200e6], "oip3_1ghz_dbm": oip3[1e9], "im3_dbm": im3[200e6],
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
