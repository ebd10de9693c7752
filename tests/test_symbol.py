"""xschem symbol tests"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "views" / "bandgap_vco.sym"
CASE = Path(__file__).parent / "cases" / "symbol" / "top.sch"

# The test schematic joins each port of the symbol to a net named for it
NETS = {"VDD": "supply", "VSS": "ground", "VREF": "reference", "CLK": "clock"}


def subcircuit_ports():
    """Return the ports of bandgap_vco in the order of its committed subcircuit."""
    for line in (ROOT / "cells" / "bandgap_vco.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "bandgap_vco"]:
            return words[2:]
    raise AssertionError("cells/bandgap_vco.spice holds no .subckt bandgap_vco")


def netlist(tmp_path, symbol=SYMBOL):
    """Netlist the test schematic with xschem and return the instance line of the symbol."""
    if shutil.which("xschem") is None:
        raise AssertionError("xschem is not on PATH")
    devices = Path(shutil.which("xschem")).resolve().parents[1] / "share" / "xschem" / "xschem_library" / "devices"
    work = tmp_path / "work"
    (tmp_path / "home" / ".xschem").mkdir(parents=True)
    work.mkdir()
    shutil.copy(CASE, work / "top.sch")
    rc = tmp_path / "xschemrc"
    rc.write_text(f"append XSCHEM_LIBRARY_PATH :{symbol.parent}\nappend XSCHEM_LIBRARY_PATH :{devices}\n")
    print(f"netlisting {CASE.name} with the symbol in {symbol.parent}")
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "-o", str(work),
                             "--tcl", "set undo_type memory", str(work / "top.sch")],
                            env={"HOME": str(tmp_path / "home"), "PATH": "/usr/bin:/bin:/usr/local/bin"},
                            capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    spice = work / "top.spice"
    assert result.returncode == 0 and spice.is_file(), "xschem wrote no netlist"
    text = spice.read_text()
    print(text)
    assert ".subckt bandgap_vco" not in text.lower(), "the symbol writes a subcircuit of its own"
    lines = [line.split() for line in text.splitlines() if line.lower().startswith("x1 ")]
    assert len(lines) == 1, "the netlist holds no single instance x1"
    return lines[0]


def test_instance_follows_the_subcircuit_port_order(tmp_path):
    words = netlist(tmp_path)
    ports = subcircuit_ports()
    print(f"subcircuit ports {ports}, instance {words}")
    assert words[-1] == "bandgap_vco"
    assert words[1:-1] == [NETS[port] for port in ports]


def test_symbol_with_two_pins_swapped_is_caught(tmp_path):
    print("a copy of the symbol that draws CLK before VREF")
    lines = SYMBOL.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if "name=VREF " in line)
    second = next(index for index, line in enumerate(lines) if "name=CLK " in line)
    lines[first], lines[second] = lines[second], lines[first]
    swapped = tmp_path / "views" / "bandgap_vco.sym"
    swapped.parent.mkdir()
    swapped.write_text("\n".join(lines) + "\n")
    words = netlist(tmp_path, swapped)
    assert words[1:-1] != [NETS[port] for port in subcircuit_ports()]


def test_symbol_pins_and_directions():
    pins = [line for line in SYMBOL.read_text().splitlines() if line.startswith("B 5 ")]
    found = {}
    for line in pins:
        attributes = dict(item.split("=") for item in line[line.index("{") + 1:line.rindex("}")].split())
        found[attributes["name"]] = attributes["dir"]
    print(found)
    assert found == {"VDD": "inout", "VSS": "inout", "VREF": "out", "CLK": "out"}


@pytest.mark.parametrize("name", ["VDD", "VSS", "VREF", "CLK"])
def test_every_port_is_drawn_once(name):
    assert sum(f"name={name} " in line for line in SYMBOL.read_text().splitlines()) == 1
