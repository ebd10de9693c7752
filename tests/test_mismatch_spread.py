"""Mismatch spread study tests"""

import pytest

from latwick.studies import mismatch_spread


def write_samples(directory, values, extra=None):
    """Write sample folders as signoff sim leaves them, one run.log each."""
    for number, value in enumerate(values, 1):
        folder = directory / "spec" / "mismatch" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"Circuit: mismatch bench\nvref_v = {value}\n")
    for number, text in (extra or {}).items():
        folder = directory / "spec" / "mismatch" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return directory


def test_spread_matches_a_hand_figure(tmp_path, capsys):
    print("case three samples of 1.00, 1.02 and 0.98 V: sigma/mean 0.02 and a standard error of 0.01")
    folder = write_samples(tmp_path, [1.0, 1.02, 0.98])
    assert mismatch_spread.main([str(folder), "--first", "2"]) == 0
    output = capsys.readouterr().out
    print(output)
    count, mean, ratio, error = mismatch_spread.spread([1.0, 1.02, 0.98])
    assert (count, mean) == (3, pytest.approx(1.0))
    assert ratio == pytest.approx(0.02) and error == pytest.approx(0.01)
    assert "   0.02000   0.01000" in output


@pytest.mark.parametrize("text", ["Error: out of range for ^\nvref_v = 0.99\n", "no figure\n",
                                  "vref_v = 0.99\nvref_v = 0.98\n", "vref_v = garbled\n"])
def test_failed_sample_is_listed_and_fails(text, tmp_path, capsys):
    print(f"case a fourth sample whose log reads {text!r}")
    folder = write_samples(tmp_path, [1.0, 1.02, 0.98], {4: text})
    assert mismatch_spread.main([str(folder)]) == 1
    output = capsys.readouterr().out
    print(output)
    assert "failed samples: 4" in output


def test_missing_or_empty_folder_fails(tmp_path, capsys):
    assert mismatch_spread.main([str(tmp_path / "nowhere")]) == 2
    (tmp_path / "empty" / "spec" / "mismatch").mkdir(parents=True)
    assert mismatch_spread.main([str(tmp_path / "empty")]) == 2
    output = capsys.readouterr().out
    print(output)
    assert output.count("mismatch spread: ERROR") == 2
