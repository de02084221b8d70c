# Controller bench log tests

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ctrl_tb  # noqa: E402


def case(name):
    with open(os.path.join(ROOT, "tests", "cases", name)) as handle:
        return handle.read()


def test_finished_run():
    assert ctrl_tb.read_figures(case("ctrl_tb_finished.log")) == {
        "failures": 3, "unknown_after_reset": 0}


def test_garbled_count_fails():
    with pytest.raises(ctrl_tb.BenchError, match="garbled"):
        ctrl_tb.read_figures(case("ctrl_tb_garbled.log"))


def test_figure_printed_twice_fails():
    with pytest.raises(ctrl_tb.BenchError, match="twice"):
        ctrl_tb.read_figures(case("ctrl_tb_twice.log"))


def test_missing_figure_fails():
    with pytest.raises(ctrl_tb.BenchError, match="unknown_after_reset"):
        ctrl_tb.read_figures("failures = 0\n")


def test_run_folder_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ctrl_tb.BenchError, match="SIGNOFF_DIR"):
        ctrl_tb.main()
