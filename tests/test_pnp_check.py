"""PNP array hand check tests"""

import math
from pathlib import Path

import pytest

from latwick.characterisation import pnp_check

CASES = Path(__file__).parent / "cases" / "pnp_check"
IDEAL = {"W0p68L0p68": 1.0, "W3p40L3p40": 1.0}
DVEB_IDEAL = 1000 * pnp_check.thermal_voltage(27.0) * math.log(8)


def figures(ratios=(8.0, 8.0, 8.0), small=DVEB_IDEAL, large=DVEB_IDEAL, block=DVEB_IDEAL):
    return {"area_ratio": list(ratios), "dveb_mv_w0p68": [small], "dveb_mv_w3p40": [large],
            "dveb_mv_bandgap": [block]}


def test_reads_typical_log():
    print("reading the typical case log")
    read = pnp_check.read_printed(CASES / "typical.txt")
    assert read["area_ratio"] == [8.012, 7.991]
    assert read["dveb_mv_w0p68"] == [56.72]


def test_garbled_log_fails():
    print("reading a log with a garbled value")
    with pytest.raises(pnp_check.MeasurementError, match="not"):
        pnp_check.read_printed(CASES / "garbled.txt")


def test_missing_log_fails(tmp_path):
    print("reading a missing log")
    with pytest.raises(pnp_check.MeasurementError, match="not found"):
        pnp_check.read_printed(tmp_path / "absent.log")


def test_ideal_figures_pass():
    print("comparing ideal figures")
    assert pnp_check.compare(figures(), IDEAL) == []


@pytest.mark.parametrize("ratios", [(8.0, 8.41, 8.0), (8.41, 8.0, 8.0), (7.59, 8.0, 8.0), (8.0, 7.59, 8.0),
                                    (8.0, 8.0, 8.41), (8.0, 8.0, 7.59)])
def test_area_ratio_just_past_tolerance_fails(ratios):
    print(f"comparing area ratios {ratios}")
    failures = pnp_check.compare(figures(ratios=ratios), IDEAL)
    assert len(failures) == 1 and "area_ratio" in failures[0]


@pytest.mark.parametrize("ratios", [(8.0, 8.39, 8.0), (7.61, 8.0, 8.0), (8.0, 8.0, 8.39)])
def test_area_ratio_just_inside_tolerance_passes(ratios):
    print(f"comparing area ratios {ratios}")
    assert pnp_check.compare(figures(ratios=ratios), IDEAL) == []


@pytest.mark.parametrize("scale", [1.021, 0.979])
def test_dveb_just_past_tolerance_fails(scale):
    print(f"comparing dVEB scaled by {scale}")
    small = pnp_check.compare(figures(small=DVEB_IDEAL * scale), IDEAL)
    large = pnp_check.compare(figures(large=DVEB_IDEAL * scale), IDEAL)
    block = pnp_check.compare(figures(block=DVEB_IDEAL * scale), IDEAL)
    assert len(small) == 1 and "w0p68" in small[0]
    assert len(large) == 1 and "w3p40" in large[0]
    assert len(block) == 1 and "bandgap" in block[0]


@pytest.mark.parametrize("scale", [1.019, 0.981])
def test_dveb_just_inside_tolerance_passes(scale):
    print(f"comparing dVEB scaled by {scale}")
    assert pnp_check.compare(figures(small=DVEB_IDEAL * scale), IDEAL) == []


def test_swapped_sense_fails():
    print("comparing a dVEB of the wrong sign")
    assert pnp_check.compare(figures(small=-DVEB_IDEAL), IDEAL)


def test_missing_figure_fails():
    print("comparing with no W3p40 dVEB")
    case = figures()
    del case["dveb_mv_w3p40"]
    assert any("dveb_mv_w3p40" in failure for failure in pnp_check.compare(case, IDEAL))


def test_missing_area_ratio_fails():
    print("comparing with two area ratios in place of three")
    assert pnp_check.compare(figures(ratios=(8.0, 8.0)), IDEAL)


def test_unit_ideality_matches_the_specification_note(tmp_path):
    print("simulating one W0p68 unit")
    ideality, low, high = pnp_check.unit_ideality("W0p68L0p68", tmp_path)
    assert high > low
    assert ideality == pytest.approx(1.055, abs=0.005)


def test_unknown_unit_fails(tmp_path):
    print("simulating an unknown unit")
    with pytest.raises(pnp_check.MeasurementError, match="unknown"):
        pnp_check.unit_ideality("W9p99L9p99", tmp_path)


def test_command_fails_on_missing_log(tmp_path, capsys):
    print("running the command on a missing log")
    assert pnp_check.main([str(tmp_path / "absent.log"), "--directory", str(tmp_path)]) == 2
    assert "PNP HAND CHECK ERROR" in capsys.readouterr().out
