# Every tail's current over the corners and the 85 C cases against the current its cell's wires are sized for
import pytest

from conftest import CORNERS, LIBRARIES, SCHEMATIC, finish_ngspice, libraries, start_ngspice
from opamp import cells, hand_model, sizing

# Tail instances as the schematic writes them, with the outputs each one sinks
TAILS = {
    "tail_e1": ("XTAIL1 GATE E1 GND", ["E1"]),
    "tail_e2": ("XTAIL2 GATE E2 GND", ["E2"]),
    "sinks": ("XSINKS1 GATE B3P B3N GND", ["B3P", "B3N"]),
    "tail_e3": ("XTAIL3 GATE E3 GND", ["E3"]),
}
CASES = [(name, temp) for name in CORNERS for temp in (CORNERS[name].temp, hand_model.HOT_TEMP)]


def probed(text):
    """The schematic with a 0 V source between every tail output and the net it sinks from."""
    for role, (head, nets) in TAILS.items():
        line = f"{head} {cells.cells()[role][0]}\n"
        assert text.count(line) == 1, line
        fields = line.split()
        for net in nets:
            fields[fields.index(net)] = f"{net}_TAIL"
        probes = "".join(f"Vtail_{net.lower()} {net} {net}_TAIL 0\n" for net in nets)
        text = text.replace(line, probes + " ".join(fields) + "\n")
    return text


def deck(name, temp):
    mos, passive = LIBRARIES[name]
    prints = []
    for _, nets in TAILS.values():
        for net in nets:
            prints += [f"let {net.lower()}_ma = i(v.xdut.vtail_{net.lower()}) * 1000",
                       f'echo "{net.lower()}_ma = $&{net.lower()}_ma"']
    return "\n".join(["tail currents", libraries(mos, passive, passive, temp, CORNERS[name].vdd) + probed(SCHEMATIC.read_text()),
                      "Vvcc vcc 0 {vdd}", f"Vcm cm 0 {sizing.VICM}", "Xdut cm cm outp outn vcc 0 miller_opamp",
                      "Rload outp outn 100", ".control", "op", *prints, ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tails")
    runs = {case: start_ngspice(folder / f"{case[0]}_{case[1]:g}", deck(*case)) for case in CASES}
    return {case: finish_ngspice(run) for case, run in runs.items()}


def largest(currents, net):
    return max(currents.values(), key=lambda found: found[f"{net.lower()}_ma"])[f"{net.lower()}_ma"]


@pytest.mark.parametrize("net", ["E1", "E2", "B3P", "B3N", "E3"])
def test_wires_cover_the_largest_case_within_a_step(currents, net):
    """The sized current covers every case, and the largest case lies within one 0.1 mA step under it."""
    sized = sizing.LARGEST_MA[net]
    found = largest(currents, net)
    assert found <= sized
    assert found > sized - 0.1


def test_largest_cases(currents):
    """The follower sinks peak where their outputs see the most VDS, the other tails where the reference is
    largest."""
    for net in ("E1", "E2", "E3"):
        assert max(currents, key=lambda case: currents[case][f"{net.lower()}_ma"]) == ("fast_cold_high", 85.0)
    assert max(currents, key=lambda case: currents[case]["b3p_ma"]) == ("fast_cold_high", -40.0)


def test_cells_carry_the_table(currents):
    found = {role: parameters.get("current_ma") for role, (_, _, parameters) in cells.cells().items()}
    assert found["tail_e3"] == sizing.LARGEST_MA["E3"]
    assert found["sinks"] == pytest.approx(sizing.LARGEST_MA["B3P"] + sizing.LARGEST_MA["B3N"])
    # Each gm3 side carries half the tail, balanced at the operating point
    assert found["gm3"] >= largest(currents, "E3") / 2


def test_largest_picks_the_larger_in_either_order():
    low, high = {"e3_ma": 14.0}, {"e3_ma": 15.0}
    assert largest({"a": low, "b": high}, "E3") == largest({"a": high, "b": low}, "E3") == 15.0
