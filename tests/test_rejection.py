"""Rejection pair and rejection check tests"""

import math

import pytest

from cases import rejection as cases
from latwick.characterisation import rejection, rejection_check
from latwick.waveforms import WaveformError

SIGNAL_10K = 50e-6
SIGNAL_1M = 450e-6


def expected_db(signal, tone="10k"):
    return 20 * math.log10(cases.TONES[tone] / signal)


def figures(directory):
    print(f"reading the pair in {directory}")
    values, notes = rejection.rejection_figures(directory, cases.SUPPLY)
    for name, value in values.items():
        print(f"  {name} = {value:.6g}")
    for note in notes:
        print(f"  {note}")
    return values, notes


def test_projection_reads_a_sine_and_ignores_a_constant():
    times = [index * 50e-9 for index in range(2601)]
    for phase in (0.0, 1.0, 2.5):
        values = [0.7 + 3e-3 * math.sin(2 * math.pi * 1e6 * time + phase) for time in times]
        amplitude = abs(rejection.projection(times, values, 1e6))
        print(f"phase {phase}: {amplitude:.6e}")

        # straight segments every 50 ns read a 1 MHz sine 0.8 % low, as a hand sum of sinc squared gives
        assert amplitude == pytest.approx(3e-3 * (math.sin(math.pi / 20) / (math.pi / 20)) ** 2, rel=1e-6)
    assert abs(rejection.projection(times, [0.7] * len(times), 10e3)) < 1e-12


TONES = [(10e3, SIGNAL_10K, "10k"), (1e6, SIGNAL_1M, "1m")]


def test_runs_read_the_tones_as_a_hand_sum_gives(tmp_path):
    values, notes = figures(cases.write_runs(tmp_path, TONES))
    assert notes == []
    assert values["psrr_10k_db"] == pytest.approx(expected_db(SIGNAL_10K), abs=0.01)
    assert values["psrr_1m_db"] == pytest.approx(expected_db(SIGNAL_1M, "1m"), abs=0.01)
    assert values["psrr_10k_signal_uv"] == pytest.approx(50.0, rel=1e-3)
    assert values["psrr_1m_residue_uv"] < 0.01


@pytest.mark.parametrize("share, measured", [(0.099, True), (0.101, False)])
def test_residue_just_either_side_of_a_tenth(share, measured, tmp_path):
    print(f"case a common part at 1 MHz of {share} of the signal")
    values, notes = figures(cases.write_runs(tmp_path, TONES + [(1e6, share * SIGNAL_1M, None)]))
    assert ("psrr_1m_db" in values) is measured
    assert "psrr_10k_db" in values
    if not measured:
        assert len(notes) == 1
        assert notes[0].startswith("psrr_1m_db not measured: the residue of 45.4 uV exceeds a tenth of the signal")


@pytest.mark.parametrize("share, measured", [(0.099, True), (0.101, False)])
def test_floor_just_either_side_of_a_tenth(share, measured, tmp_path):
    print(f"case a part at 30 kHz, flipping with the tone, of {share} of the 10 kHz signal")
    values, notes = figures(cases.write_runs(tmp_path, TONES + [(30e3, share * SIGNAL_10K, "10k")]))
    assert ("psrr_10k_db" in values) is measured
    if not measured:
        assert "psrr_10k_db not measured: the floor of" in notes[0] and "at 30000 Hz" in notes[0]


@pytest.mark.parametrize("larger", ["signal", "residue"])
def test_signal_and_residue_stay_apart_in_either_order(larger, tmp_path):
    signal, common = (SIGNAL_10K, 2e-6) if larger == "signal" else (2e-6, SIGNAL_10K)
    print(f"case a 10 kHz signal of {signal:g} V beside a common part of {common:g} V")
    values, _ = figures(cases.write_runs(tmp_path, [(10e3, signal, "10k"), (1e6, SIGNAL_1M, "1m"), (10e3, common, None)]))
    assert values["psrr_10k_signal_uv"] == pytest.approx(1e6 * signal, rel=1e-3)
    assert values["psrr_10k_residue_uv"] == pytest.approx(1e6 * common, rel=1e-3)
    assert ("psrr_10k_db" in values) is (larger == "signal")


def test_wrong_tone_on_the_supply_fails(tmp_path):
    print("case tones twice as large as the post script expects")
    cases.write_runs(tmp_path, TONES, scale=2.0)
    with pytest.raises(WaveformError, match="tone on VDD reads"):
        rejection.rejection_figures(tmp_path, cases.SUPPLY)


def test_missing_run_fails(tmp_path):
    print("case the third run missing")
    cases.write_runs(tmp_path, TONES, files=("rejection_a", "rejection_b", "other"))
    with pytest.raises(WaveformError, match="rejection_c not found"):
        rejection.rejection_figures(tmp_path, cases.SUPPLY)


def test_short_run_fails(tmp_path):
    print("case a run that ends before its window")
    for name in rejection.RUNS:
        (tmp_path / name).write_text(" 0 1.0 0 1.8 \n 1e-6 1.0 1e-6 1.8 \n")
    with pytest.raises(WaveformError, match="not the window"):
        rejection.rejection_figures(tmp_path, cases.SUPPLY)


def test_garbled_run_fails_the_command(tmp_path, capsys, monkeypatch):
    print("case a garbled run file, through the command")
    for name in rejection.RUNS:
        (tmp_path / name).write_text("not a number\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert rejection.main(["--directory", str(tmp_path)]) == 2
    assert "rejection: ERROR" in capsys.readouterr().out


def test_window_of_no_whole_period_fails():
    with pytest.raises(WaveformError, match="not a whole number"):
        rejection.projection([0.0, 1e-3], [0.0, 0.0], 15e3)


# The check of the method on the bandgap alone
def write_check(directory, transient, ac):
    transient_folder = directory / "transient" / "spec" / "bandgap_rejection" / "tt"
    ac_folder = directory / "ac" / "spec" / "bandgap_psrr" / "tt_temp_27.0"
    for folder in (transient_folder, ac_folder):
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("ngspice run\n")
    (transient_folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in transient.items()))
    (ac_folder / "run.log").write_text("".join(f"{name}              =  {value}\n" for name, value in ac.items()))
    return directory / "transient", directory / "ac"


@pytest.mark.parametrize("transient_10k, ac_10k, status", [
    (45.9, 46.89, 0),
    (45.9, 46.91, 1),
    (46.91, 45.9, 1),
    (46.89, 45.9, 0),
])
def test_rejection_check_limit_in_either_order(transient_10k, ac_10k, status, tmp_path, capsys):
    print(f"case transient {transient_10k} dB against AC {ac_10k} dB")
    paths = write_check(tmp_path, {"psrr_10k_db": transient_10k, "psrr_1m_db": 26.8},
                        {"psrr_10k_db": ac_10k, "psrr_1m_db": 30.0})
    assert rejection_check.main([str(path) for path in paths]) == status
    output = capsys.readouterr().out
    print(output)
    assert output.strip().splitlines()[-1] == ("REJECTION CHECK PASS" if status == 0 else
                                               output.strip().splitlines()[-1])
    if status:
        assert "REJECTION CHECK FAIL" in output


@pytest.mark.parametrize("case, message", [
    ("missing", "not found"),
    ("no_figure", "expected one psrr_1m_db value, found 0"),
    ("garbled", "is not a number"),
    ("two_runs", "holds 2 runs of bandgap_psrr"),
])
def test_rejection_check_refuses_bad_inputs(case, message, tmp_path, capsys):
    print(f"case {case}")
    transient, ac = write_check(tmp_path, {"psrr_10k_db": 45.9, "psrr_1m_db": 26.8},
                                {"psrr_10k_db": 45.9, "psrr_1m_db": 26.8})
    if case == "missing":
        ac = tmp_path / "nowhere"
    elif case == "no_figure":
        (transient / "spec" / "bandgap_rejection" / "tt" / "post.log").write_text("psrr_10k_db = 45.9\n")
    elif case == "garbled":
        (ac / "spec" / "bandgap_psrr" / "tt_temp_27.0" / "run.log").write_text("psrr_10k_db = nan_value\n")
    else:
        other = ac / "spec" / "bandgap_psrr" / "tt_temp_80.0"
        other.mkdir()
        (other / "run.log").write_text("psrr_10k_db = 45.9\n")
    assert rejection_check.main([str(transient), str(ac)]) == 2
    output = capsys.readouterr().out
    print(output)
    assert "REJECTION CHECK ERROR" in output and message in output


def test_a_part_that_follows_the_1m_tone_stays_out_of_the_10k_figure(tmp_path):
    print("case a 4 uV part at 10 kHz that follows the 1 MHz tone, as the ring's mixing can give")
    values, notes = figures(cases.write_runs(tmp_path, TONES + [(10e3, 4e-6, "1m")]))
    assert values["psrr_10k_signal_uv"] == pytest.approx(1e6 * SIGNAL_10K, rel=1e-3)
    assert values["psrr_10k_db"] == pytest.approx(expected_db(SIGNAL_10K), abs=0.01)
