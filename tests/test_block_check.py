"""Second measure check tests"""

import shutil
from pathlib import Path

import pytest

from latwick.characterisation import block_check

CASES = Path(__file__).parent / "cases" / "block_check"


def case_folder(tmp_path, case, name):
    """Copy one case into a run folder, its logs under the names that signoff gives them."""
    folder = tmp_path / name
    folder.mkdir(parents=True)
    for source, target in (("run.txt", "run.log"), ("post.txt", "post.log")):
        shutil.copy(CASES / case / source, folder / target)
    return folder


def collect():
    results = []
    return results, lambda passed, text: results.append((passed, text))


def test_drift_frequencies_agree_with_the_measures(tmp_path):
    print("drift case whose frequencies lie 0.2 % above the meas")
    results, report = collect()
    block_check.check_drift_frequency(case_folder(tmp_path, "tt", "tt"), report)
    assert len(results) == 6 and all(passed for passed, _ in results)


def edited_drift(tmp_path, old, new):
    """Check the drift case with one line of its post log replaced, and return the results."""
    folder = case_folder(tmp_path, "tt", "tt")
    post = folder / "post.log"
    post.write_text(post.read_text().replace(old, new))
    results, report = collect()
    block_check.check_drift_frequency(folder, report)
    return results


def test_doubled_frequency_is_caught(tmp_path):
    print("drift case with the 27 C frequency doubled")
    results = edited_drift(tmp_path, "freq_27_khz = 200.4", "freq_27_khz = 400.8")
    assert [text for passed, text in results if not passed] == [results[2][1]]


def test_drift_percentage_off_by_a_factor_of_two_is_caught(tmp_path):
    print("drift case with freq_drift_pct halved")
    results = edited_drift(tmp_path, "freq_drift_pct = 2.73973", "freq_drift_pct = 1.36986")
    assert not results[-1][0]


def test_current_agrees_with_the_measure(tmp_path):
    print("current case 0.02 % from the meas")
    results, report = collect()
    block_check.check_current(case_folder(tmp_path, "current", "tt_temp_27_vdd_1.8"), report)
    assert results and all(passed for passed, _ in results)


def test_current_of_the_wrong_sense_is_caught(tmp_path):
    print("current case with the post's figure negated")
    folder = case_folder(tmp_path, "current", "tt_temp_27_vdd_1.8")
    (folder / "post.log").write_text("idd_ua = -4.0209\n")
    results, report = collect()
    block_check.check_current(folder, report)
    assert not results[0][0]


def leakage_case(tmp_path, text):
    folder = case_folder(tmp_path, "tt", "tt")
    (folder / "post.log").write_text(text)
    results, report = collect()
    block_check.check_leakage(folder, report)
    return results


def test_leakage_just_under_the_bound_passes(tmp_path):
    print("start-up leakage of 0.99 nA")
    assert leakage_case(tmp_path, "startup_leak_na = 0.99\n")[0][0]


def test_leakage_just_past_the_bound_fails(tmp_path):
    print("start-up leakage of 1.01 nA")
    assert not leakage_case(tmp_path, "startup_leak_na = 1.01\n")[0][0]


def test_missing_leakage_fails(tmp_path):
    print("drift post log with no leakage line")
    with pytest.raises(block_check.CheckError, match="startup_leak_na"):
        leakage_case(tmp_path, "vref_drift_pct = 0.2\n")


def test_missing_measure_fails(tmp_path):
    print("drift case whose run log lost the 80 C measure")
    folder = case_folder(tmp_path, "tt", "tt")
    run = folder / "run.log"
    run.write_text("\n".join(line for line in run.read_text().splitlines() if "period_80" not in line) + "\n")
    with pytest.raises(block_check.CheckError, match="period_80"):
        block_check.check_drift_frequency(folder, collect()[1])


def test_garbled_measure_fails(tmp_path):
    print("current case with a garbled measure")
    folder = case_folder(tmp_path, "current", "tt_temp_27_vdd_1.8")
    (folder / "run.log").write_text("supply_average      =  -4.02e-0x6 from=  4.0e-05 to=  1.0e-04\n")
    with pytest.raises(block_check.CheckError, match="not a number"):
        block_check.check_current(folder, collect()[1])


def test_spec_folder_without_drift_runs_fails(tmp_path, capsys):
    print("checking an empty spec folder")
    assert block_check.main([str(tmp_path)]) == 2
    assert "BLOCK CHECK ERROR" in capsys.readouterr().out


def rail_case(tmp_path, old=None, new=None):
    """Check the rail case, with one line of its post log replaced if asked, and return the results."""
    folder = case_folder(tmp_path, "rail", "tt")
    if old is not None:
        post = folder / "post.log"
        assert old in post.read_text()
        post.write_text(post.read_text().replace(old, new))
    results, report = collect()
    block_check.check_rail(folder, report)
    for passed, text in results:
        print(f"  {'pass' if passed else 'FAIL'} {text}")
    return results


def test_rail_figures_agree_with_the_measures(tmp_path):
    print("rail case from the tt run of the bench")
    results = rail_case(tmp_path)
    assert len(results) == 3 and all(passed for passed, _ in results)


@pytest.mark.parametrize("old, new, failed", [
    ("check_period_us = 5.00774", "check_period_us = 5.0179", 0),
    ("check_vref_v = 1.00125", "check_vref_v = 1.0015", 1),
    ("carry_dip_mv_27 = 11.3798", "carry_dip_mv_27 = 16.37", 2),
    ("carry_dip_mv_27 = 11.3798", "carry_dip_mv_27 = 4.08", 2),
])
def test_rail_figure_off_its_measure_is_caught(old, new, failed, tmp_path):
    print(f"rail case with {old} replaced by {new}")
    results = rail_case(tmp_path, old, new)
    assert [index for index, (passed, _) in enumerate(results) if not passed] == [failed]


def test_rail_run_without_its_measures_fails(tmp_path):
    print("rail case whose run log lost its meas lines")
    folder = case_folder(tmp_path, "rail", "tt")
    (folder / "run.log").write_text("ngspice run\n")
    with pytest.raises(block_check.CheckError, match="no measure check_start"):
        block_check.check_rail(folder, lambda passed, text: None)
