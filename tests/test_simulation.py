"""ngspice start-up tests"""

from latwick.simulation import spice_init


def test_start_up_is_one_thread_outside_signoff():
    print("start-up lines with no SPICE_USERINIT_DIR")
    assert spice_init({}) == "set num_threads=1\n"


def test_start_up_takes_signoffs_own_lines(tmp_path):
    print("start-up lines beside signoff's own start-up file")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    assert spice_init({"SPICE_USERINIT_DIR": str(tmp_path)}) == "set num_threads=1\nset ngbehavior=hsa\n"


def test_start_up_keeps_one_thread_when_signoffs_lines_leave_it_out(tmp_path):
    print("start-up lines from a file that sets no thread count")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    assert spice_init({"SPICE_USERINIT_DIR": str(tmp_path)}).splitlines() == ["set num_threads=1", "set ngbehavior=hsa"]


def test_missing_start_up_file_falls_back_to_one_thread(tmp_path):
    print("SPICE_USERINIT_DIR naming a folder without a start-up file")
    assert spice_init({"SPICE_USERINIT_DIR": str(tmp_path / "nowhere")}) == "set num_threads=1\n"
