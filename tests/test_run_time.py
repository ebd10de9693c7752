"""Run time table tests"""

import os

import pytest

from latwick.studies import run_time

START = 1_800_000_000.0


def write_run(folder, seconds, command="run.log.cmd", log="run.log", extra=None):
    """Write a run folder whose command file is START and whose last file is START + seconds."""
    folder.mkdir(parents=True)
    (folder / command).write_text("ngspice -b run.sp\n")
    os.utime(folder / command, (START, START))
    (folder / log).write_text("done\n")
    os.utime(folder / log, (START + seconds / 2, START + seconds / 2))
    last = folder / (extra or "post.log")
    last.parent.mkdir(parents=True, exist_ok=True)
    last.write_text("figure = 1\n")
    os.utime(last, (START + seconds, START + seconds))


def test_seconds_run_from_the_command_file_to_the_last_file(tmp_path):
    print("a run of 120 s whose post log is written last")
    write_run(tmp_path / "spec" / "drift" / "tt", 120.0)
    records = run_time.collect(tmp_path)
    assert records == [{"fault": "", "bench": "drift", "corner": "tt", "temp": "", "vdd": "", "sample": "",
                        "seconds": pytest.approx(120.0)}]


def test_command_bench_counts_its_nested_files(tmp_path):
    print("a command bench whose drift deck writes last in a folder of its own")
    write_run(tmp_path / "spec" / "resistor_tc" / "ff", 400.0, "command.log.cmd", "command.log", "drift/drift.out")
    assert run_time.collect(tmp_path)[0]["seconds"] == pytest.approx(400.0)


@pytest.mark.parametrize("first, second", [(30.0, 50.0), (50.0, 30.0)])
def test_summary_sums_and_takes_the_longest_in_both_orders(tmp_path, first, second):
    print(f"two current runs of {first:g} and {second:g} s")
    write_run(tmp_path / "spec" / "current" / "tt_temp_27_vdd_1.71", first)
    write_run(tmp_path / "spec" / "current" / "tt_temp_27_vdd_1.8", second)
    table = run_time.summary(run_time.collect(tmp_path))
    assert table[("", "current")] == (2, pytest.approx(80.0), pytest.approx(50.0))


def test_benches_are_listed_longest_first(tmp_path):
    print("a short psrr bench and a long startup bench")
    write_run(tmp_path / "spec" / "psrr" / "tt_temp_27", 3.0)
    write_run(tmp_path / "spec" / "startup" / "tt_temp_27", 300.0)
    assert list(run_time.summary(run_time.collect(tmp_path))) == [("", "startup"), ("", "psrr")]


def test_fault_runs_are_read_apart(tmp_path):
    print("a drift run of the design and one under a fault")
    write_run(tmp_path / "spec" / "drift" / "tt", 200.0)
    write_run(tmp_path / "faults" / "r2_halved" / "run" / "spec" / "drift" / "tt", 250.0)
    (tmp_path / "faults" / "vco_control_open").mkdir(parents=True)
    table = run_time.summary(run_time.collect(tmp_path))
    assert table[("r2_halved", "drift")][1] == pytest.approx(250.0)
    assert table[("", "drift")][1] == pytest.approx(200.0)


def test_fault_that_ended_before_simulating_is_named_apart(tmp_path, capsys):
    print("a fault whose extraction stopped it, leaving three empty run folders")
    write_run(tmp_path / "spec" / "drift" / "tt", 200.0)
    for corner in ("ff", "ss", "tt"):
        (tmp_path / "faults" / "r2_halved" / "run" / "spec" / "drift" / corner).mkdir(parents=True)
    records = run_time.collect(tmp_path)
    assert [record["fault"] for record in records] == [""]
    assert run_time.unsimulated(tmp_path) == [("r2_halved", "drift", corner) for corner in ("ff", "ss", "tt")]
    assert run_time.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.count("not simulated") == 3


def test_empty_run_folder_of_the_design_fails(tmp_path):
    print("a run folder of the design itself that holds no file")
    write_run(tmp_path / "spec" / "drift" / "tt", 200.0)
    (tmp_path / "spec" / "drift" / "ss").mkdir()
    with pytest.raises(run_time.RunTimeError, match="0 command files"):
        run_time.collect(tmp_path)


def test_run_point_is_read_from_the_folder_name():
    print("reading ss_temp_-25_vdd_1.71 and ff_sample_12")
    assert run_time.parse_run("ss_temp_-25_vdd_1.71") == {"corner": "ss", "temp": "-25", "vdd": "1.71", "sample": ""}
    assert run_time.parse_run("ff_sample_12")["sample"] == "12"


def test_garbled_run_name_fails(tmp_path):
    print("a run folder named tt-27")
    write_run(tmp_path / "spec" / "drift" / "tt-27", 10.0)
    with pytest.raises(run_time.RunTimeError, match="not corner"):
        run_time.collect(tmp_path)


@pytest.mark.parametrize("name, message", [("run.log.cmd", "no run log"), ("run.log", "0 command files")])
def test_run_with_only_one_of_its_files_fails(tmp_path, name, message):
    print(f"a run folder that holds only {name}")
    folder = tmp_path / "spec" / "drift" / "tt"
    folder.mkdir(parents=True)
    (folder / name).write_text("ngspice -b run.sp\n")
    with pytest.raises(run_time.RunTimeError, match=message):
        run_time.collect(tmp_path)


def test_missing_spec_folder_fails(tmp_path, capsys):
    print("a sign-off folder with no spec phase")
    assert run_time.main([str(tmp_path)]) == 2
    assert "ERROR" in capsys.readouterr().out


def test_command_prints_totals_and_runs(tmp_path, capsys):
    print("printing a table of two benches")
    write_run(tmp_path / "spec" / "drift" / "tt", 200.0)
    write_run(tmp_path / "spec" / "mismatch" / "tt_sample_1", 2.0)
    assert run_time.main([str(tmp_path), "--runs"]) == 0
    out = capsys.readouterr().out
    assert ",drift,1,200,200" in out
    assert "total,spec,2,202," in out
    assert ",mismatch,tt,sample 1,2" in out


def fake_process(proc, pid, name, folder, user_ticks, system_ticks):
    """Write one process of a fake /proc tree."""
    entry = proc / str(pid)
    entry.mkdir(parents=True)
    (entry / "comm").write_text(name + "\n")
    (entry / "cwd").symlink_to(folder)
    fields = ["S"] + ["0"] * 10 + [str(user_ticks), str(system_ticks)] + ["0"] * 30
    (entry / "stat").write_text(f"{pid} ({name}) " + " ".join(fields) + "\n")


def test_watcher_reads_the_cpu_time_of_ngspice_alone(tmp_path):
    print("a fake /proc with an ngspice of 300 user and 100 system ticks beside a python")
    proc = tmp_path / "proc"
    fake_process(proc, 101, "ngspice", tmp_path, 300, 100)
    fake_process(proc, 102, "python3", tmp_path, 900, 0)
    ticks = os.sysconf("SC_CLK_TCK")
    assert run_time.process_times(proc) == {"101": (str(tmp_path), pytest.approx(400 / ticks))}


def test_watcher_writes_its_file_when_the_stop_file_appears(tmp_path):
    print("a watcher started with its stop file already written")
    proc = tmp_path / "proc"
    fake_process(proc, 7, "ngspice", tmp_path, 50, 50)
    (tmp_path / "stop").write_text("")
    assert run_time.watch(tmp_path / "cpu.csv", tmp_path / "stop", proc=proc) == 1
    assert (tmp_path / "cpu.csv").read_text().splitlines()[0] == "pid,folder,cpu_seconds"


def write_cpu(path, rows):
    path.write_text("pid,folder,cpu_seconds\n" + "".join(f"{pid},{folder},{seconds}\n" for pid, folder, seconds in rows))


def test_cpu_of_a_command_bench_counts_in_its_run_folder(tmp_path):
    print("two decks of a command bench, run in sub-folders of its run folder")
    run = tmp_path / "spec" / "resistor_tc" / "tt"
    write_run(run, 400.0, "command.log.cmd", "command.log", "drift/drift.out")
    (run / "probe").mkdir()
    write_cpu(tmp_path / "cpu.csv", [(1, run / "probe", 2.5), (2, run / "drift", 300.0)])
    records = run_time.collect(tmp_path, run_time.read_cpu(tmp_path / "cpu.csv"))
    assert records[0]["cpu"] == pytest.approx(302.5)


def test_run_that_the_watcher_missed_fails(tmp_path):
    print("a run folder of which the watcher's file says nothing")
    write_run(tmp_path / "spec" / "drift" / "tt", 100.0)
    write_cpu(tmp_path / "cpu.csv", [(1, tmp_path, 5.0)])
    with pytest.raises(run_time.RunTimeError, match="saw no ngspice"):
        run_time.collect(tmp_path, run_time.read_cpu(tmp_path / "cpu.csv"))


@pytest.mark.parametrize("text, message", [
    ("pid,folder,cpu_seconds\n1,/x,1.2.3\n", "not a number"),
    ("pid,where,seconds\n1,/x,1.0\n", "not a watcher's file"),
    ("", "not a watcher's file"),
])
def test_garbled_cpu_file_fails(tmp_path, text, message):
    print(f"a watcher's file that reads {text!r}")
    (tmp_path / "cpu.csv").write_text(text)
    with pytest.raises(run_time.RunTimeError, match=message):
        run_time.read_cpu(tmp_path / "cpu.csv")


def test_missing_cpu_file_fails(tmp_path):
    print("a watcher's file that was never written")
    with pytest.raises(run_time.RunTimeError, match="not found"):
        run_time.read_cpu(tmp_path / "cpu.csv")


def test_cpu_table_prints_cpu_seconds(tmp_path, capsys):
    print("a drift run of 200 s that took 150 CPU seconds")
    run = tmp_path / "spec" / "drift" / "tt"
    write_run(run, 200.0)
    write_cpu(tmp_path / "cpu.csv", [(1, run, 150.0)])
    assert run_time.main([str(tmp_path), "--cpu", str(tmp_path / "cpu.csv"), "--runs"]) == 0
    out = capsys.readouterr().out
    assert "fault,bench,runs,cpu,longest" in out
    assert ",drift,1,150,150" in out
    assert ",drift,tt,27 C,200,150" in out
