"""ngspice runs on the kit's models"""

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

from latwick.technology import pdk_root

# Sheet resistance and temperature coefficients of the res_xhigh_po body, as the kit's model card states them
XHIGH_SHEET = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}
XHIGH_BODY_TC1 = "-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs"
XHIGH_BODY_TC2 = 2.7e-6
XHIGH_HEAD_TC1 = -4.3e-4
XHIGH_HEAD_TC2 = -1.3e-5
XHIGH_TNOM = 25.0

_PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_RESISTOR_INCLUDE = re.compile(r"^\.include\s+(\S*continuous/models_resistors\.spice)\s*$", re.M)
_XHIGH_BODY = "rbody t1 t2 resbody r = {rbody*("
_XHIGH_HEAD = "r = {rhead}"


class SimulationError(Exception):
    """A simulation could not run or gave no usable result."""


def read_corners(limits):
    """Return the corners of a limits file as a dict of name -> (process, res, cap)."""
    path = Path(limits)
    if not path.is_file():
        raise SimulationError(f"limits file {path} not found")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{path}: {error}") from None
    corners = {}
    for corner in table.get("corner", []):
        corners[corner["name"]] = (corner["process"], corner.get("res", "nom"), corner.get("cap", "nom"))
    if not corners:
        raise SimulationError(f"{path} names no corner")
    return corners


def model_header(process, res="nom", cap="nom", mismatch=False):
    """Return the model lines of one corner, in the order that signoff writes them."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SimulationError(f"unknown process corner {process}")
    if res not in XHIGH_SHEET or cap not in XHIGH_SHEET:
        raise SimulationError(f"unknown passive corner res={res} cap={cap}")
    combined = pdk_root() / "libs.tech" / "combined"
    if not (combined / "continuous").is_dir():
        raise SimulationError(f"combined models not found under {combined}")
    passive = {"nom": "typical", "high": "high", "low": "low"}
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{passive[res]}__cap_{passive[cap]}.spice",
        f".include {combined}/rescap/res_{passive[res]}__cap_{passive[cap]}__lin.spice",
    ]
    return "\n".join(lines) + "\n"


def xhigh_models(header):
    """Return the path of the resistor model file that a model header includes."""
    includes = _RESISTOR_INCLUDE.findall(header)
    if len(includes) != 1:
        raise SimulationError(f"the header holds {len(includes)} resistor model includes, expected 1")
    source = Path(includes[0])
    if not source.is_file():
        raise SimulationError(f"resistor models {source} not found")
    return source


def restored_xhigh(text, source="the resistor models"):
    """Return resistor model text whose res_xhigh_po subcircuit applies its temperature coefficients.

    ngspice drops tc1 and tc2 of a resistor whose value is an expression, so the
    body and both heads are multiplied by 1 + tc1 (T - 25) + tc2 (T - 25)^2 through
    temper, with the body's tc1 taken from the corner's own sheet resistance.
    """
    start = text.find(".subckt  sky130_fd_pr__res_xhigh_po ")
    end = text.find(".ends sky130_fd_pr__res_xhigh_po", start)
    if start < 0 or end < 0:
        raise SimulationError(f"{source}: the res_xhigh_po subcircuit is not where it was expected")
    subcircuit = text[start:end]
    if subcircuit.count(_XHIGH_BODY) != 1 or subcircuit.count(_XHIGH_HEAD) != 2:
        raise SimulationError(f"{source}: the res_xhigh_po body and head resistors are not where they were expected")

    # scale the body and the heads by the kit's own coefficients
    body = f"(1+({XHIGH_BODY_TC1})*(temper-{XHIGH_TNOM:g})+{XHIGH_BODY_TC2:g}*(temper-{XHIGH_TNOM:g})**2)"
    head = f"(1+({XHIGH_HEAD_TC1:g})*(temper-{XHIGH_TNOM:g})+({XHIGH_HEAD_TC2:g})*(temper-{XHIGH_TNOM:g})**2)"
    subcircuit = subcircuit.replace(_XHIGH_BODY, "rbody t1 t2 resbody r = {rbody*" + body + "*(")
    subcircuit = subcircuit.replace(_XHIGH_HEAD, "r = {rhead*" + head + "}")
    return text[:start] + subcircuit + text[end:]


def restore_resistor_tc(header, directory):
    """Return a model header whose resistor include points at a restored copy written into a folder.

    The restored subcircuit can not stand ahead of the kit's models: with a second
    definition of res_xhigh_po in the deck, ngspice fails on the kit's one.
    """
    source = xhigh_models(header)
    restored = restored_xhigh(source.read_text(), source)
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    copy = directory / "models_resistors_restored.spice"
    copy.write_text(f"* res_xhigh_po with its temperature coefficients restored, from {source}\n" + restored)
    return _RESISTOR_INCLUDE.sub(lambda match: f".include {copy.resolve()}", header)


def xhigh_ratio(temperature, sheet="nom"):
    """Return R(T)/R(27) of a res_xhigh_po body, written out from the kit's coefficients."""
    tc1 = -1.47e-3 - 5e-7 * XHIGH_SHEET[sheet]

    def factor(celsius):
        offset = celsius - XHIGH_TNOM
        return 1 + tc1 * offset + XHIGH_BODY_TC2 * offset * offset

    return factor(temperature) / factor(27.0)


def read_printed(source):
    """Return every 'name = number' line of a log as lists of floats by name."""
    path = Path(source)
    if not path.is_file():
        raise SimulationError(f"log {path} not found")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = _PRINTED.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{path}: value of {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{path}: value of {name} is not finite: {text!r}")
        figures.setdefault(name, []).append(value)
    return figures


def bench_body(bench):
    """Return the lines of a bench deck after its title, so that another deck can take them over."""
    bench = Path(bench)
    if not bench.is_file():
        raise SimulationError(f"bench {bench} not found")
    lines = bench.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimulationError(f"{bench} does not start with a title line")
    return lines[1:]


def single(figures, name):
    """Return the one value printed under a name, failing on none or several."""
    values = figures.get(name, [])
    if len(values) != 1:
        raise SimulationError(f"expected one {name} value, found {len(values)}")
    return values[0]


def spice_init(environment=os.environ):
    """Return ngspice's start-up lines: signoff's own where signoff runs the command, and one thread always.

    signoff names its start-up file's folder in SPICE_USERINIT_DIR. Its ngbehavior=hsa makes the
    kit's corner files read as in signoff's own decks, and without it the extracted ring ran 1.7 %
    faster at ss.
    """
    folder = environment.get("SPICE_USERINIT_DIR")
    path = Path(folder) / ".spiceinit" if folder else None
    lines = path.read_text().splitlines() if path is not None and path.is_file() else []
    if "set num_threads=1" not in lines:
        lines.insert(0, "set num_threads=1")
    return "\n".join(lines) + "\n"


def run_deck(text, directory, name):
    """Write one deck into its own folder, run ngspice on one thread and return its printed figures."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(spice_init())
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = directory / f"{name}.out"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True,
                            env=environment)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"^\s*(Error|Fatal)\b", line) or "simulation(s) aborted" in line:
            raise SimulationError(f"ngspice reported '{line.strip()}' on {deck}, see {log}")
    return read_printed(log)
