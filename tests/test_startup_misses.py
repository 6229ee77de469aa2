# Start-up cases the amplifier does not meet yet
import os

import pytest

from conftest import CORNERS, ROOT, SCHEMATIC, header, libraries
from test_startup import row_limit
from opamp import sizing
from opamp.measure import loop, op, startup
from opamp.measure.spice import run_ngspice
from sg13layout.measure import MeasureError, read_table

PAIRS = op.read_pairs(ROOT / startup.NETS)

# Supply dip from the operating point at the full supply
DIP_V = 1.6
DIP_EDGE_S = 1e-9
DIP_LENGTH_S = 200e-9
DIP_AFTER_S = 100e-9

# The kit rates the thin oxide of sg13_lv_nmos and sg13_lv_pmos for 1.2 V; the check allows 10 % over it
THIN_OXIDE_RATING_V = 1.2
THIN_OXIDE_LIMIT_V = 1.1 * THIN_OXIDE_RATING_V
THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")


@pytest.fixture(autouse=True)
def kit_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def write_header(folder, text):
    path = folder / "header.spice"
    path.write_text(text)
    return path


def bench_decks(folder, header_text, vdd, vectors):
    """The start-up bench's own decks on the schematic, by name."""
    ports = startup.cell_ports(SCHEMATIC, startup.CELL)
    return startup.decks(write_header(folder, header_text), SCHEMATIC, ports, startup.CELL, vdd, vectors,
                         sizing.VICM)


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    run_ngspice(folder, path, startup.TIMEOUT_SECONDS)
    return folder / f"{name}.dat"


def thin_oxide_groups():
    """Names of the thin-oxide MOS of the amplifier, subcircuits expanded, by drain, gate and source net."""
    _, devices = loop.flatten(loop.read_netlist(SCHEMATIC.read_text()), startup.CELL)
    groups = {}
    for device in devices:
        if device.model in THIN_OXIDE:
            groups.setdefault(tuple(device.nodes[:3]), []).append(device.name)
    return groups


def voltage(vectors, net):
    name = op.vector_name(net)
    return 0.0 if name is None else vectors[name]


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="misses:startup_falling")
def test_supply_dip_keeps_every_vce_under_the_limit(tmp_path):
    corner = "typical"
    vdd = CORNERS[corner].vdd
    back = DIP_EDGE_S + DIP_LENGTH_S
    supply = (f"Vvcc vcc 0 pwl(0 {vdd!r} {DIP_EDGE_S:g} {DIP_V!r} {back:g} {DIP_V!r} "
              f"{back + DIP_EDGE_S:g} {vdd!r})")
    # Without uic the run starts from the operating point at the full supply
    step = startup.RAMPS["fast"].step
    analysis = f"tran {step:g} {back + DIP_EDGE_S + DIP_AFTER_S:g} 0 {step:g}"
    ports = startup.cell_ports(SCHEMATIC, startup.CELL)
    text = startup.deck_text("dip_held", write_header(tmp_path, header(corner)), SCHEMATIC, ports, startup.CELL,
                             supply, "held", analysis, startup.saved_vectors(PAIRS), sizing.VICM)

    table = startup.read_run(simulate(tmp_path, "dip_held", text), "fast", PAIRS)
    worst = startup.worst_in_run(table, PAIRS)
    assert worst.vce <= row_limit("vce_startup"), (
        f"{worst.collector} to {worst.emitter} reaches {worst.vce:.4f} V at {worst.time * 1e9:.3f} ns, "
        f"VCC {worst.vcc:.3f} V")


def test_slow_ramp_finishes_ff_bcs_low_cold(tmp_path):
    vdd = 2.375
    texts = bench_decks(tmp_path, libraries("ff", "bcs", "bcs", -40, vdd), vdd, startup.saved_vectors(PAIRS))

    # Run the ramp with the inputs tracking VCC, since the one with the inputs held finishes here
    try:
        path = simulate(tmp_path, "slow_track", texts["slow_track"])
        failure = None
    except MeasureError as error:
        failure = str(error)
    assert failure is None, failure
    table = startup.read_run(path, "slow", PAIRS)
    assert table["time"][-1] == pytest.approx(startup.RAMPS["slow"].stop, rel=1e-6)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="misses:device_voltages")
def test_thin_oxide_devices_stay_within_their_rating(tmp_path):
    corner = "fast_cold_high"
    groups = thin_oxide_groups()
    names = [op.vector_name(net) for nets in groups for net in nets] + ["vcc"]
    vectors = list(dict.fromkeys(name for name in names if name))
    texts = bench_decks(tmp_path, header(corner), CORNERS[corner].vdd, vectors)

    table = read_table(simulate(tmp_path, "fast_track", texts["fast_track"]), ["time", *vectors])
    worst = {}
    for time, point in zip(table["time"], startup.points(table)):
        for nets in groups:
            drain, gate, source = (voltage(point, net) for net in nets)
            for terminals, value in (("VGS", gate - source), ("VGD", gate - drain), ("VDS", drain - source)):
                if nets not in worst or abs(value) > worst[nets][0]:
                    worst[nets] = (abs(value), terminals, time, point["vcc"])

    # Units in parallel see the same voltages, so each group is one line
    over = sorted((nets for nets, found in worst.items() if found[0] > THIN_OXIDE_LIMIT_V),
                  key=lambda nets: worst[nets][0], reverse=True)
    lines = []
    for nets in over:
        value, terminals, time, vcc = worst[nets]
        units = groups[nets][0] + (f" and {len(groups[nets]) - 1} in parallel" if len(groups[nets]) > 1 else "")
        lines.append(f"{units} ({' '.join(nets)}): |{terminals}| {value:.3f} V, {value - THIN_OXIDE_LIMIT_V:.3f} V "
                     f"over, at {time * 1e9:.3f} ns, VCC {vcc:.3f} V")
    assert not over, "\n".join(lines)
