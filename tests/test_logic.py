"""Tests of the logic bench's runner (benches/logic.py): its figure lines, its run checks, and an
Icarus error in a source, which must fail."""
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402

NAMES = ("failures", "checks")


def test_figures_read_in_either_order():
    assert logic.figures("failures = 3\nchecks = 120\n", NAMES) == {"failures": 3, "checks": 120}
    assert logic.figures("x\nchecks = 120\nfailures = 3\n", NAMES) == {"failures": 3, "checks": 120}


@pytest.mark.parametrize("text", [
    "checks = 120\n",                         # missing
    "failures = 0\nfailures = 0\nchecks = 1\n",  # twice
    "failures = 2x\nchecks = 1\n",            # garbled
    "failures = -1\nchecks = 1\n",            # not a count
    "failures =\nchecks = 1\n",
    "",
])
def test_figures_fail(text):
    with pytest.raises(logic.BenchError):
        logic.figures(text, NAMES)


def test_check_run():
    good = "failures = 0\nchecks = 1\nbench.sv:9: $finish called at 10 (1fs)\n"
    logic.check_run(good, 0, "bench")
    with pytest.raises(logic.BenchError):
        logic.check_run(good, 1, "bench")                       # non-zero status
    with pytest.raises(logic.BenchError):
        logic.check_run("FATAL: bench.sv:3: lost\n" + good, 0, "bench")
    with pytest.raises(logic.BenchError):
        logic.check_run("ERROR: bench.sv:3: bad index\n" + good, 0, "bench")
    with pytest.raises(logic.BenchError):
        logic.check_run("failures = 0\nchecks = 1\n", 0, "bench")  # no $finish


def copy_project(dst):
    for rel in ("benches/logic_bench.sv", "benches/logic_reset.sv", "rtl/munsdm_seq.sv",
                "rtl/munsdm_model.sv"):
        os.makedirs(os.path.join(dst, os.path.dirname(rel)), exist_ok=True)
        shutil.copy(os.path.join(ROOT, rel), os.path.join(dst, rel))


def test_icarus_error_fails(tmp_path):
    copy_project(tmp_path)
    path = tmp_path / "rtl" / "munsdm_seq.sv"
    path.write_text(path.read_text().replace("endmodule", "assign valid = ;\nendmodule"))
    with pytest.raises(logic.BenchError):
        logic.main(root=str(tmp_path), out=str(tmp_path / "out"))


def test_missing_source_fails(tmp_path):
    copy_project(tmp_path)
    os.remove(tmp_path / "rtl" / "munsdm_model.sv")
    with pytest.raises(logic.BenchError):
        logic.main(root=str(tmp_path), out=str(tmp_path / "out"))
