"""Wake-up timer tests"""

import shutil
import subprocess
from pathlib import Path

import pytest

from cases.copies import patched_copy
from latwick.timer import testbench

ROOT = Path(__file__).resolve().parent.parent


def test_verilator_lints_the_timer_with_every_warning():
    print("verilator --lint-only -Wall rtl/wakeup_timer.v")
    assert shutil.which("verilator"), "verilator is not on PATH"
    result = subprocess.run(["verilator", "--lint-only", "-Wall", str(ROOT / "rtl" / "wakeup_timer.v")],
                            capture_output=True, text=True, timeout=120)
    print(result.stderr)
    assert result.returncode == 0 and "%Warning" not in result.stderr and "%Error" not in result.stderr


def test_testbenches_pass():
    outputs = testbench.run_all(ROOT)
    assert all(f"PASS {top}" in output for top, output in outputs.items())


def test_window_closing_a_cycle_late_fails(tmp_path):
    print("the window closing a cycle late, applied to a copy")
    copy = patched_copy(ROOT, ROOT / "tests" / "faults" / "timer_window_late.patch", tmp_path, folders=("rtl", "tests"))
    with pytest.raises(testbench.TestbenchError, match="mismatches"):
        testbench.run_all(copy)


@pytest.mark.parametrize("missing", ["iverilog", "vvp"])
def test_a_missing_tool_fails(tmp_path, missing):
    print(f"running with {missing} named absent-{missing}")
    names = {"iverilog": "iverilog", "vvp": "vvp"}
    names[missing] = f"absent-{missing}"
    sources = [ROOT / "tests" / "timer" / "wakeup_timer_tb.v", ROOT / "rtl" / "wakeup_timer.v"]
    with pytest.raises(testbench.TestbenchError, match="not on PATH"):
        testbench.run_testbench("wakeup_timer_tb", sources, tmp_path, **names)


def bench(tmp_path, body):
    path = tmp_path / "small_tb.v"
    path.write_text("module small_tb;\n  initial begin\n" + body + "\n    $finish;\n  end\nendmodule\n")
    return [path]


def test_a_compile_error_fails(tmp_path):
    print("a testbench that does not compile")
    with pytest.raises(testbench.TestbenchError, match="does not compile"):
        testbench.run_testbench("small_tb", bench(tmp_path, "    undeclared = 1"), tmp_path)


def test_a_run_without_its_pass_line_fails(tmp_path):
    print("a testbench that ends without printing its pass line")
    with pytest.raises(testbench.TestbenchError, match="without its pass line"):
        testbench.run_testbench("small_tb", bench(tmp_path, '    $display("checks 0");'), tmp_path)


def test_a_mismatch_fails_even_beside_a_pass_line(tmp_path):
    print("a testbench that prints a mismatch and then its pass line")
    body = '    $display("MISMATCH at 0 ns");\n    $display("PASS small_tb");'
    with pytest.raises(testbench.TestbenchError, match="1 mismatches"):
        testbench.run_testbench("small_tb", bench(tmp_path, body), tmp_path)
