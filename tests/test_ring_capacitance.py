"""Ring capacitance check tests"""

from pathlib import Path

import pytest

from latwick.characterisation import ring_capacitance as check
from latwick.simulation import SimulationError

CASES = Path(__file__).parent / "cases" / "ring_capacitance"
NODES = [f"ring{index}" for index in range(1, 6)]
WIRE = {node: 40.0 for node in NODES}


def test_wire_capacitance_sums_every_piece_and_unit():
    print("summing the wire capacitors of each ring node, pieces and units mixed")
    totals = check.node_capacitance(CASES / "extracted.spice", NODES)
    assert totals == pytest.approx(WIRE)


def test_hand_shift_by_hand():
    print("460 fF of load and 40 fF of wire a node")
    expected, measured, failures = check.compare(460.0, WIRE, 200.0, 184.0)
    assert expected == pytest.approx(-8.0)
    assert measured == pytest.approx(-8.0)
    assert failures == []


@pytest.mark.parametrize("extracted, passed", [(200.0 * (1 - 0.08 * 1.29), True),
                                               (200.0 * (1 - 0.08 * 1.31), False),
                                               (200.0 * (1 - 0.08 * 0.71), True),
                                               (200.0 * (1 - 0.08 * 0.69), False)])
def test_shift_at_the_tolerance(extracted, passed):
    print(f"extracted frequency {extracted:.3f} kHz against 200 kHz, hand shift -8 %")
    _, _, failures = check.compare(460.0, WIRE, 200.0, extracted)
    assert (failures == []) is passed


def test_swapped_sense_fails():
    print("the extracted ring faster than the schematic by the hand shift")
    _, _, failures = check.compare(460.0, WIRE, 200.0, 216.0)
    assert failures


def test_twice_the_shift_fails():
    print("a shift twice the hand estimate")
    _, _, failures = check.compare(460.0, WIRE, 200.0, 168.0)
    assert failures


@pytest.mark.parametrize("name, message", [("missing.spice", "not found"), ("no_wire.spice", "no wire capacitor"),
                                           ("four_nodes.spice", "no wire capacitance on ring5")])
def test_bad_netlists_fail(name, message):
    print(f"reading {name}")
    with pytest.raises(SimulationError, match=message):
        check.node_capacitance(CASES / name, NODES)


def test_garbled_frequency_fails():
    print("a frequency that is not a number")
    with pytest.raises(SimulationError):
        check.frequency(CASES / "garbled.txt")


def test_command(capsys):
    print("running the command on the case files")
    status = check.main([str(CASES / "extracted.spice"), str(CASES / "extracted.txt"), str(CASES / "schematic.txt"),
                         "--sizes", str(CASES / "sizes.json")])
    output = capsys.readouterr().out
    print(output)
    assert status == 0 and output.strip().splitlines()[-1] == "RING CAPACITANCE CHECK PASS"
