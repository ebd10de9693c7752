"""Block bench figure tests"""

import math

import pytest

from cases import waveforms
from latwick.characterisation import block
from latwick.waveforms import WaveformError


def parabola(cold, hot):
    """Return VREF(T) of 1 V at 27 C that is off by the given fractions at -25 and 80 C."""
    def vref(celsius):
        if celsius <= 27:
            return 1.0 + cold * ((27 - celsius) / 52) ** 2
        return 1.0 + hot * ((celsius - 27) / 53) ** 2
    return vref


def test_drift_takes_the_cold_end_when_it_is_worse(tmp_path):
    print("drift with the cold end 0.6 % off and the hot end 0.2 % off")
    waveforms.write_drift(tmp_path, parabola(-0.006, 0.002))
    figures, notes = block.drift_figures(tmp_path, 1.8)
    assert figures["vref_drift_pct"] == pytest.approx(0.6, abs=1e-6)
    assert not notes


def test_drift_takes_the_hot_end_when_it_is_worse(tmp_path):
    print("drift with the cold end 0.2 % off and the hot end 0.6 % off")
    waveforms.write_drift(tmp_path, parabola(-0.002, 0.006))
    figures, _ = block.drift_figures(tmp_path, 1.8)
    assert figures["vref_drift_pct"] == pytest.approx(0.6, abs=1e-6)


def test_drift_just_past_the_limit_reads_past_it(tmp_path):
    print("drift of 1.01 % at 80 C")
    waveforms.write_drift(tmp_path, parabola(0.0, -0.0101))
    figures, _ = block.drift_figures(tmp_path, 1.8)
    assert figures["vref_drift_pct"] == pytest.approx(1.01, abs=1e-6)
    assert figures["vref_drift_pct"] > 1.0


def test_frequency_drift_takes_the_worse_end_in_both_orders(tmp_path):
    for cold, hot, worst in ((208e3, 198e3, 4.0), (198e3, 208e3, 4.0)):
        print(f"frequency {cold / 1e3:g} kHz cold and {hot / 1e3:g} kHz hot against 200 kHz")
        directory = tmp_path / f"case_{int(cold)}"
        waveforms.write_drift(directory, frequencies={"m25": cold, "80": hot})
        figures, _ = block.drift_figures(directory, 1.8)
        assert figures["freq_drift_pct"] == pytest.approx(worst, abs=0.05)


def test_frequency_just_past_the_limit_reads_past_it(tmp_path):
    print("frequency 8.1 % high at 80 C")
    waveforms.write_drift(tmp_path, frequencies={"80": 216.2e3})
    figures, _ = block.drift_figures(tmp_path, 1.8)
    assert figures["freq_drift_pct"] > 8.0


def test_dead_ring_leaves_only_the_vref_figure(tmp_path):
    print("drift with the ring dead at 80 C")
    waveforms.write_drift(tmp_path, parabola(-0.002, 0.002), dead=("80",))
    figures, notes = block.drift_figures(tmp_path, 1.8)
    assert "vref_drift_pct" in figures
    assert "freq_drift_pct" not in figures
    assert any("80 C" in note for note in notes)


def test_leakage_is_the_largest_over_the_sweep(tmp_path):
    print("leakage rising with temperature")
    waveforms.write_drift(tmp_path, leak=1e-12)
    figures, _ = block.drift_figures(tmp_path, 1.8)
    assert figures["startup_leak_na"] == pytest.approx(1e-3 * 1.8, rel=1e-6)


def remove_sweep(directory):
    (directory / "drift_dc").unlink()


def garble_transient(directory):
    path = directory / "drift_tran_27"
    fields = ["1.0e-4", "nan?"] + ["1.0e-4", "0.9"] * 6
    path.write_text(path.read_text() + " ".join(fields) + "\n")


def shorten_sweep(directory):
    path = directory / "drift_dc"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")


@pytest.mark.parametrize("damage, message", [
    (remove_sweep, "not found"),
    (garble_transient, "unreadable"),
    (shorten_sweep, "not -25 to 80"),
])
def test_damaged_drift_files_fail(damage, message, tmp_path):
    print(f"drift files after {damage.__name__}: expect '{message}'")
    waveforms.write_drift(tmp_path)
    damage(tmp_path)
    with pytest.raises(WaveformError, match=message):
        block.drift_figures(tmp_path, 1.8)


def edit_column(path, column, change):
    """Rewrite one column of a wrdata file through a function of time and value."""
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        fields[column] = f"{change(float(fields[0]), float(fields[column])):.10e}"
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def spike(level, at=30e-6):
    """Return a column change that puts one point at a level."""
    return lambda time, value: level if abs(time - at) < 1.5e-8 else value


@pytest.mark.parametrize("column, level, passes", [
    (5, 1.8 + 0.29, True), (5, 1.8 + 0.31, False), (11, -0.29, True), (11, -0.31, False),
    (3, 2.11, False), (3, -0.31, False),
])
def test_ring_node_or_vref_past_the_rails_voids_the_run(tmp_path, column, level, passes):
    print(f"drift transient at 27 C with column {column} at {level:g} V once")
    waveforms.write_drift(tmp_path)
    path = tmp_path / "drift_tran_27"
    times = [float(line.split()[0]) for line in path.read_text().splitlines()]
    at = min(times, key=lambda time: abs(time - 30e-6))
    edit_column(path, column, spike(level, at))
    if passes:
        assert "freq_drift_pct" in block.drift_figures(tmp_path, 1.8)[0]
    else:
        with pytest.raises(WaveformError, match="outside -0.3 to 2.10 V, so the run is void"):
            block.drift_figures(tmp_path, 1.8)


@pytest.mark.parametrize("about, column, change, message", [
    ("ring5 at 40 V after 60 us, as a diverged transient gives", 13,
     lambda time, value: 40.0 if time > 60e-6 else value, "ring5 reaches 40.000 V"),
    ("a ring that stops after 30 us, four whole periods after 10 us", 5,
     lambda time, value: 1.8 if time > 30.5e-6 else value, "whole periods from 10 us, fewer than 5"),
])
def test_damaged_current_run_fails(tmp_path, about, column, change, message):
    print(f"current run with {about}")
    waveforms.write_current(tmp_path, 5e-6)
    edit_column(tmp_path / "current", column, change)
    with pytest.raises(WaveformError, match=message):
        block.current_figures(tmp_path, 1.8)


def test_supply_run_is_held_to_its_own_supply(tmp_path):
    print("ring node at 2.15 V in the 1.89 V run, inside its rails, and in the 1.71 V run, outside them")
    waveforms.write_supply(tmp_path, {"171": 200e3, "180": 200e3, "189": 200e3})
    edit_column(tmp_path / "supply_189", 5, spike(2.15))
    block.supply_figures(tmp_path)
    edit_column(tmp_path / "supply_171", 5, spike(2.15))
    with pytest.raises(WaveformError, match="supply_171: ring1 reaches 2.150 V"):
        block.supply_figures(tmp_path)


def test_transient_without_a_ring_node_fails(tmp_path):
    print("current run written without its fifth ring node")
    waveforms.write_current(tmp_path, 5e-6)
    path = tmp_path / "current"
    path.write_text("\n".join(" ".join(line.split()[:12] + line.split()[14:]) for line in path.read_text().splitlines()))
    with pytest.raises(WaveformError, match="expected 16 columns, found 14"):
        block.current_figures(tmp_path, 1.8)


@pytest.mark.parametrize("offset, kept", [(0.0099, True), (0.0101, False)])
def test_transient_vref_held_to_its_operating_point(tmp_path, offset, kept):
    print(f"transient VREF {100 * offset:g} % above the operating point at 80 C")
    waveforms.write_drift(tmp_path)
    edit_column(tmp_path / "drift_tran_80", 3, lambda time, value: value * (1 + offset))
    figures, notes = block.drift_figures(tmp_path, 1.8)
    assert ("freq_drift_pct" in figures) is kept
    assert any("operating point" in note for note in notes) is not kept


def test_clock_that_stops_fails(tmp_path):
    print("ring running with the clock flat")
    times, ring, _, _ = waveforms.oscillation(0, 60e-6, 200e3)
    with pytest.raises(WaveformError, match="clock gives 0 edges"):
        block.clock_frequency(times, ring, [0.0] * len(times), 1.8)


def test_supply_shift_takes_the_worse_supply_in_both_orders(tmp_path):
    for low, high in ((203e3, 199e3), (199e3, 203e3)):
        print(f"{low / 1e3:g} kHz at 1.71 V and {high / 1e3:g} kHz at 1.89 V against 200 kHz")
        directory = tmp_path / f"case_{int(low)}"
        waveforms.write_supply(directory, {"171": low, "180": 200e3, "189": high})
        figures, _ = block.supply_figures(directory)
        assert figures["freq_shift_pct"] == pytest.approx(1.5, abs=0.03)


def test_supply_shift_just_past_the_limit_reads_past_it(tmp_path):
    print("2.1 % shift at 1.89 V")
    waveforms.write_supply(tmp_path, {"171": 200e3, "180": 200e3, "189": 204.2e3})
    figures, _ = block.supply_figures(tmp_path)
    assert figures["freq_shift_pct"] > 2.0


def test_missing_supply_file_fails(tmp_path):
    print("supply bench with the 1.89 V file missing")
    waveforms.write_supply(tmp_path, {"171": 200e3, "180": 200e3})
    with pytest.raises(WaveformError, match="not found"):
        block.supply_figures(tmp_path)


def test_current_is_the_average_over_whole_periods(tmp_path):
    print("5 uA with a ripple at the VCO frequency")
    waveforms.write_current(tmp_path, 5e-6)
    figures, _ = block.current_figures(tmp_path, 1.8)
    assert figures["idd_ua"] == pytest.approx(5.0, rel=2e-3)


def test_current_just_past_the_limit_reads_past_it(tmp_path):
    print("20.1 uA")
    waveforms.write_current(tmp_path, 20.1e-6)
    figures, _ = block.current_figures(tmp_path, 1.8)
    assert figures["idd_ua"] > 20.0


def test_settle_time_follows_the_exponential_by_hand():
    print("frequency settling as 1 - exp(-t/tau) after a 1 us ramp")
    tau, ramp = 10e-6, 1e-6
    times, ring, clock, vref = waveforms.oscillation(
        0, 300e-6, 200e3, 200, frequency_at=lambda t: 200e3 * (1 - math.exp(-t / tau)) + 1e3)
    series = block.period_series(times, ring, vref, 1.8)
    frequency, level = block.final_values(series)

    # the last period outside 2 % ends about tau ln(1/0.02) after the start
    expected = tau * math.log(200e3 / (0.02 * frequency)) - ramp
    settled = block.settle_after(series, ramp, frequency, level)
    assert settled == pytest.approx(expected, abs=1 / frequency)


def test_settle_before_the_ramp_ends_reads_zero():
    print("block settled before a 1 ms ramp ends")
    times, ring, clock, vref = waveforms.oscillation(0, 1.15e-3, 200e3, 50)
    series = block.period_series(times, ring, vref, 1.8)
    frequency, level = block.final_values(series)
    assert block.settle_after(series, 1e-3, frequency, level) == 0.0


def test_vref_just_past_its_band_is_unsettled():
    print("VREF 1.01 % off until 30 us")
    times, ring, clock, vref = waveforms.oscillation(
        0, 160e-6, 200e3, 200, vref_at=lambda t: 1.0101 if t < 30e-6 else 1.0)
    series = block.period_series(times, ring, vref, 1.8)
    frequency, level = block.final_values(series)

    # the last period wholly at 1.0101 V runs from 22.5 to 27.5 us
    settled = block.settle_after(series, 1e-6, frequency, level)
    assert settled == pytest.approx(26.5e-6, abs=1e-8)


def test_vref_just_inside_its_band_is_settled():
    print("VREF 0.99 % off until 30 us")
    times, ring, clock, vref = waveforms.oscillation(
        0, 160e-6, 200e3, 200, vref_at=lambda t: 1.0099 if t < 30e-6 else 1.0)
    series = block.period_series(times, ring, vref, 1.8)
    frequency, level = block.final_values(series)

    # the block counts as settled from its first whole period, which starts at 2.5 us
    assert block.settle_after(series, 1e-6, frequency, level) == pytest.approx(1.5e-6, abs=1e-9)


def test_startup_final_vref_past_the_drift_value_leaves_the_figure_out(tmp_path):
    print("both ramps end 1.01 % above the DC VREF")
    steady = (None, lambda t: 1.0101)
    waveforms.write_startup(tmp_path, steady, steady, vref_op=1.0)
    figures, notes = block.startup_figures(tmp_path, 1.8)
    assert "settle_fast_us" not in figures and "settle_slow_us" not in figures
    assert len(notes) == 2


def test_startup_final_vref_inside_the_drift_value_gives_the_figures(tmp_path):
    print("both ramps end 0.99 % above the DC VREF")
    steady = (None, lambda t: 1.0099)
    waveforms.write_startup(tmp_path, steady, steady, vref_op=1.0)
    figures, notes = block.startup_figures(tmp_path, 1.8)
    assert figures["settle_fast_us"] == pytest.approx(1.5, abs=1e-6)
    assert figures["settle_slow_us"] == 0.0
    assert not notes


def test_startup_with_a_dead_clock_fails(tmp_path):
    print("start-up with the ring running and the clock flat at the end")
    steady = (None, None)
    waveforms.write_startup(tmp_path, steady, steady)
    path = tmp_path / "startup_slow"
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        fields[1] = "0.0"
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="clock gives 0 edges"):
        block.startup_figures(tmp_path, 1.8)


def test_startup_with_the_operating_point_missing_fails(tmp_path):
    print("start-up bench with no operating point file")
    steady = (None, None)
    waveforms.write_startup(tmp_path, steady, steady)
    (tmp_path / "startup_op").unlink()
    with pytest.raises(WaveformError, match="not found"):
        block.startup_figures(tmp_path, 1.8)


def test_command_without_a_run_folder_fails(monkeypatch, capsys):
    print("post script with SIGNOFF_DIR unset")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert block.main(["drift"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().out


def test_command_without_a_supply_fails(tmp_path, monkeypatch, capsys):
    print("post script with SIGNOFF_VDD unset")
    waveforms.write_drift(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert block.main(["drift", "--directory", str(tmp_path)]) == 2
    assert "SIGNOFF_VDD" in capsys.readouterr().out


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    print("post script on a clean drift run")
    waveforms.write_drift(tmp_path, parabola(-0.002, 0.002))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert block.main(["drift", "--directory", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "vref_drift_pct = 0.2" in out
    assert "freq_drift_pct = " in out
