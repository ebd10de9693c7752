"""VREF spread tests"""

import json
import shutil
from pathlib import Path

import pytest

from latwick.characterisation import vref_spread

CASES = Path(__file__).parent / "cases" / "vref_spread"
POINT = json.loads((CASES / "point.json").read_text())
SIGMAS = {"pair_offset_sigma_w10_l3": 0.5, "mirror_sigma_load_d2": 2.0, "mirror_sigma_bandgap_d2": 0.1,
          "mirror_sigma_bandgap_d3": 0.1, "resistor_sigma_bandgap_r2": 0.1, "resistor_sigma_bandgap_r3": 0.1}


def progress(capsys, text):
    with capsys.disabled():
        print(text)


def last_line(capsys):
    return capsys.readouterr().out.strip().splitlines()[-1]


def test_largest_term_in_either_order():
    print("sum of two unequal terms, given in both orders")
    for parts in ([("pair offset", 0.004), ("M3 against M2", 0.003)],
                  [("M3 against M2", 0.003), ("pair offset", 0.004)]):
        total, largest = vref_spread.root_sum(parts)
        assert total == pytest.approx(0.005)
        assert largest == "pair offset"


def test_largest_term_follows_the_sigmas():
    print("pair offset against load mismatch, each the larger in turn")
    gain = vref_spread.hand_gain(POINT) / POINT["vref"]
    parts = dict(vref_spread.terms(POINT, SIGMAS))
    assert parts["pair offset"] == pytest.approx(gain * 0.5e-3)
    assert vref_spread.root_sum(list(parts.items()))[1] == "load M13 against M12"
    swapped = dict(SIGMAS, pair_offset_sigma_w10_l3=1.0, mirror_sigma_load_d2=0.5)
    assert vref_spread.root_sum(vref_spread.terms(POINT, swapped))[1] == "pair offset"


def test_missing_row_fails(tmp_path, capsys):
    progress(capsys, "report and table without mirror_sigma_load_d2")
    shutil.copytree(CASES / "complete", tmp_path / "run")
    report = tmp_path / "run" / "report.json"
    data = json.loads(report.read_text())
    spec = data["checks"]["spec"]
    del spec["figures"]["spec.mirror_sigma_load_d2"]
    spec["notes"] = [note for note in spec["notes"] if "mirror_sigma_load_d2" not in note]
    report.write_text(json.dumps(data))
    table = tmp_path / "run" / "spec" / "values.csv"
    table.write_text("".join(line for line in table.read_text().splitlines(True) if "load_d2" not in line))
    assert vref_spread.main([str(report)]) == 2
    assert last_line(capsys) == f"VREF SPREAD ERROR: {report}: no measured row mirror_sigma_load_d2"


def test_garbled_report_fails(capsys):
    progress(capsys, "report cut off halfway")
    assert vref_spread.main([str(CASES / "garbled" / "report.json")]) == 2
    assert last_line(capsys).startswith("VREF SPREAD ERROR: ")


def test_agreement_flag_at_15_percent():
    print("root sums 14.9 % and 15.1 % from vref_sigma, on either side")
    for sign in (1, -1):
        assert vref_spread.sum_agrees(0.0080 * (1 + sign * 0.149), 0.0080)
        assert not vref_spread.sum_agrees(0.0080 * (1 + sign * 0.151), 0.0080)


@pytest.mark.parametrize("ratio, status, verdict", [(1.099, 0, "VREF SPREAD PASS"), (0.901, 0, "VREF SPREAD PASS"),
                                                    (1.101, 1, "VREF SPREAD FAIL"), (0.899, 1, "VREF SPREAD FAIL")])
def test_gain_cross_check_at_10_percent(tmp_path, monkeypatch, capsys, ratio, status, verdict):
    progress(capsys, f"offset run giving the hand gain over {ratio}")
    simulated = vref_spread.hand_gain(POINT) / ratio
    monkeypatch.setattr(vref_spread, "operating_point", lambda directory: dict(POINT))
    monkeypatch.setattr(vref_spread, "load_bench_gm_over_id", lambda directory: POINT["load_bench_gm_over_id"])
    monkeypatch.setattr(vref_spread, "offset_vref",
                        lambda directory: (POINT["vref"] - simulated * vref_spread.OFFSET, POINT["veb3"]))
    assert vref_spread.main([str(CASES / "complete" / "report.json"), "--directory", str(tmp_path)]) == status
    assert last_line(capsys).startswith(verdict)
