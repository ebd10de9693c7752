"""Wake-up timer cosimulation tests"""

import bisect
import os
import shutil
from pathlib import Path

import pytest

from latwick.timer import cosim

DECK = Path(__file__).parent / "cases" / "timer_cosim.sp"
WAVEFORMS = "timer_cosim.out"

# levels and timing of the deck
SUPPLY = 1.8
THRESHOLD = SUPPLY / 2
PERIOD = 100e-9
EDGES = 16

# constant buses that the deck wires
LOAD_VALUE = 65530
WINDOW_OPEN = 65534
WINDOW_LENGTH = 4

INPUT_PORTS = [("clk", 1), ("reset_n", 1), ("enable", 1), ("load", 1),
               ("load_value", 16), ("window_open", 16), ("window_length", 16)]
OUTPUT_PORTS = [("gated_clock", 1), ("window", 1), ("count", 16)]
COUNT_BITS = [f"v(count{bit})" for bit in range(15, -1, -1)]


def read_waveforms(path):
    """Return the columns of a wrdata file as a dict of name -> list of values."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        for name, value in zip(names, line.split()):
            columns[name].append(float(value))
    return columns


def level(columns, name, time):
    """Return the logic level of a column at a time, from the last point at or before it."""
    index = bisect.bisect_right(columns["time"], time) - 1
    return 1 if columns[name][index] > THRESHOLD else 0


def crossings(columns, name, rising):
    """Return the times at which a column crosses the threshold in one direction."""
    times, values = columns["time"], columns[name]
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] > THRESHOLD, values[index] > THRESHOLD
        if before != after and after == rising:
            fraction = (THRESHOLD - values[index - 1]) / (values[index] - values[index - 1])
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def sample(columns):
    """Return the inputs at each clock edge and the outputs after each rising edge."""
    rises = crossings(columns, "v(clk)", True)
    falls = crossings(columns, "v(clk)", False)
    assert len(rises) == EDGES, f"{len(rises)} rising clock edges, expected {EDGES}"
    cycles = []
    for rise in rises:
        fall = next((time for time in falls if time > rise), None)
        assert fall is not None, f"no falling edge after {rise * 1e9:.1f} ns"

        # outputs a quarter period before the next rising edge
        settled = rise + 0.75 * PERIOD
        count = int("".join(str(level(columns, bit, settled)) for bit in COUNT_BITS), 2)
        cycles.append({
            "time": rise,
            "reset_n": level(columns, "v(reset_n)", rise),
            "load": level(columns, "v(load)", rise),
            "fall_reset_n": level(columns, "v(reset_n)", fall),
            "fall_enable": level(columns, "v(enable)", fall),
            "fall_load": level(columns, "v(load)", fall),
            "count": count,
            "window": level(columns, "v(window)", settled),
            "gated": level(columns, "v(gated_clock)", rise + 0.25 * PERIOD),
        })
    return cycles


def reference(cycles):
    """Return the count and window after each rising edge, by the rules of rtl/wakeup_timer.v."""
    # The deck resets the timer before its first clock edge.
    count, window, gate = 0, 0, 0
    expected = []
    for cycle in cycles:

        # rising edge on the gated clock
        if not cycle["reset_n"]:
            count, window = 0, 0
        elif gate:
            following = LOAD_VALUE if cycle["load"] else (count + 1) % 65536
            window = 1 if (following - WINDOW_OPEN) % 65536 < WINDOW_LENGTH else 0
            count = following
        expected.append((count, window))

        # falling edge samples the gate
        gate = (cycle["fall_enable"] | cycle["fall_load"]) if cycle["fall_reset_n"] else 0
    return expected


def gates(cycles):
    """Return whether the gate lets each rising edge through, by the rules of rtl/wakeup_timer.v."""
    gate, found = 0, []
    for cycle in cycles:
        found.append(gate)
        gate = (cycle["fall_enable"] | cycle["fall_load"]) if cycle["fall_reset_n"] else 0
    return found


def compare(cycles, expected):
    """Print each cycle against the reference and fail on any mismatch."""
    misses = []
    for index, (cycle, (count, window)) in enumerate(zip(cycles, expected)):
        matched = cycle["count"] == count and cycle["window"] == window
        print(f"edge {index:2d} at {cycle['time'] * 1e9:7.1f} ns load {cycle['load']} "
              f"count {cycle['count']:5d} window {cycle['window']} "
              f"reference {count:5d} {window} {'ok' if matched else 'MISMATCH'}", flush=True)
        if not matched:
            misses.append(f"edge {index} count {cycle['count']} window {cycle['window']}, "
                          f"expected {count} {window}")
    assert len(cycles) == len(expected), f"{len(cycles)} cycles against {len(expected)} expected"
    assert not misses, "\n".join(misses)


def write_model(folder, library):
    """Write the d_cosim model line that the deck includes."""
    (folder / "timer_model.sp").write_text(f'.model timer d_cosim simulation="{library}"\n')


def path_with(folder, programs):
    """Return an environment whose PATH holds only links to the named programs."""
    folder.mkdir()
    for program in programs:
        os.symlink(shutil.which(program), folder / program)
    return dict(os.environ, PATH=str(folder))


@pytest.fixture(scope="module")
def library():
    print("building the timer library", flush=True)
    return cosim.build_library()


@pytest.fixture(scope="module")
def cycles(library, tmp_path_factory):
    folder = tmp_path_factory.mktemp("timer_cosim")
    print(f"running the deck with {library}", flush=True)
    write_model(folder, library)
    deck = folder / DECK.name
    shutil.copyfile(DECK, deck)
    cosim.run_deck(deck, folder)
    assert (folder / WAVEFORMS).is_file(), f"ngspice wrote no {WAVEFORMS} in {folder}"
    return sample(read_waveforms(folder / WAVEFORMS))


def test_library_ports_match_the_deck(library):
    print("ports of the built library in pin order", flush=True)
    inputs, outputs = cosim.port_order(library)
    print(f"inputs {inputs}\noutputs {outputs}", flush=True)
    assert inputs == INPUT_PORTS
    assert outputs == OUTPUT_PORTS


def test_count_and_window_follow_the_reference(cycles):
    print("count and window after each rising edge against the Python reference", flush=True)
    expected = reference(cycles)
    compare(cycles, expected)

    # the run covers the load, the wrap, both window edges and the gated clock
    counts = [count for count, _ in expected]
    windows = [window for _, window in expected]
    assert LOAD_VALUE in counts
    assert counts[counts.index(65535) + 1] == 0
    assert (0, 1) in zip(windows, windows[1:]) and (1, 0) in zip(windows, windows[1:])
    held = [index for index in range(1, len(counts)) if counts[index] == counts[index - 1]]
    assert any(index > counts.index(LOAD_VALUE) for index in held)


def test_gated_clock_follows_the_gate(cycles):
    print("the gated clock a quarter period after each rising edge against the gate", flush=True)
    expected = gates(cycles)
    for index, (cycle, gate) in enumerate(zip(cycles, expected)):
        print(f"edge {index:2d} gated clock {cycle['gated']} gate {gate}", flush=True)
    assert [cycle["gated"] for cycle in cycles] == expected
    assert 0 in expected[2:] and 1 in expected


def test_wrong_expected_value_fails(cycles):
    print("one count bit flipped in the reference must fail", flush=True)
    expected = reference(cycles)
    count, window = expected[8]
    expected[8] = (count ^ 1, window)
    with pytest.raises(AssertionError, match="edge 8"):
        compare(cycles, expected)


def test_wrong_window_fails(cycles):
    print("the window flipped at one edge must fail", flush=True)
    expected = reference(cycles)
    count, window = expected[10]
    expected[10] = (count, 1 - window)
    with pytest.raises(AssertionError, match="edge 10"):
        compare(cycles, expected)


def test_build_fails_without_ngspice(tmp_path):
    print("build with a PATH that holds verilator but not ngspice", flush=True)
    environment = path_with(tmp_path / "bin", ["verilator"])
    with pytest.raises(cosim.CosimError, match="ngspice not found"):
        cosim.build_library(folder=tmp_path / "cosim", environment=environment, force=True)


def test_build_fails_without_verilator(tmp_path):
    print("build with a PATH that holds ngspice but not verilator", flush=True)
    environment = path_with(tmp_path / "bin", ["ngspice"])
    with pytest.raises(cosim.CosimError, match="verilator not found"):
        cosim.build_library(folder=tmp_path / "cosim", environment=environment, force=True)


def test_run_fails_without_ngspice(tmp_path):
    print("deck run with a PATH that lacks ngspice", flush=True)
    environment = path_with(tmp_path / "bin", [])
    with pytest.raises(cosim.CosimError, match="ngspice not found"):
        cosim.run_deck(DECK, tmp_path, environment=environment)


def test_build_error_is_reported(tmp_path):
    print("build of a Verilog source with a syntax error", flush=True)
    source = tmp_path / "broken_timer.v"
    source.write_text("module broken_timer (input wire clk, output wire tick);\n  assign tick = ;\nendmodule\n")
    with pytest.raises(cosim.CosimError, match="build of broken_timer.so failed") as failure:
        cosim.build_library(source, tmp_path / "cosim")
    print(failure.value, flush=True)
    assert "syntax error" in str(failure.value)
