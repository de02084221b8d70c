# Grid runner tests

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import grid  # noqa: E402

LOOP = ("integ1_loop ff_hot temp=85.0 vdd=1.98: phase3_differential_pm_deg=79.4, "
        "phase3_common_pm_deg=69.4, phase1_differential_pm_deg=83.8, "
        "phase1_common_pm_deg=75.2, gap_differential_pm_deg=114.8, gap_common_pm_deg=110.4, "
        "pm_deg=69.4, gap_pm_deg=110.4\n"
        "row integ1_pm, met: 69.4 deg (at least 45) at ff_hot temp=85.0 vdd=1.98\n")


def test_twelve_grid_points():
    points = grid.grid_points()
    assert len(points) == 12
    assert {point["corner"] for point in points} == {"tt", "ss_cold", "ff_hot"}
    assert {(point["vdd"], point["temp"]) for point in points} == {
        (1.62, -40), (1.62, 85), (1.98, -40), (1.98, 85)}


def test_unknown_point_fails():
    with pytest.raises(grid.GridError, match="no point ff_2.00V_85C"):
        grid.select(grid.grid_points(), ["ff_2.00V_85C"])


def test_figures_of_the_run():
    figures = grid.parse_figures("integ1_loop", LOOP)
    assert figures["phase3_common_pm_deg"] == 69.4
    assert grid.lowest_margin(figures, "phase1") == 75.2
    assert grid.lowest_margin(figures, "gap") == 110.4


def test_no_figures_fails():
    with pytest.raises(grid.GridError, match="printed no figures"):
        grid.parse_figures("integ1_loop", "integ1_loop: settle run failed\n")


def test_garbled_figure_fails():
    text = "integ1_step ff_hot temp=85.0 vdd=1.98: err_mv=1.2e\n"
    with pytest.raises(grid.GridError, match="unreadable figure"):
        grid.parse_figures("integ1_step", text)


def test_two_runs_fail():
    with pytest.raises(grid.GridError, match="two runs"):
        grid.parse_figures("integ1_loop", LOOP + LOOP)


def test_missing_margin_fails():
    with pytest.raises(grid.GridError, match="no phase3 margin"):
        grid.lowest_margin({"pm_deg": 50.0}, "phase3")


def test_table_marks_failed_and_unrun_cells():
    points = grid.select(grid.grid_points(), ["ff_1.98V_85C", "ss_1.62V_85C"])
    results = {("integ1_loop", "ff_1.98V_85C"): grid.parse_figures("integ1_loop", LOOP),
               ("integ1_step", "ff_1.98V_85C"): "failed"}
    text = grid.table(points, results, grid.COLUMNS[:4], crossed=False)
    lines = text.splitlines()
    assert lines[2] == "| ff | 1.98 V | 85 C | failed | 69.4 | 75.2 | 110.4 |"
    assert lines[3] == "| ss | 1.62 V | 85 C | not run | not run | not run | not run |"


def test_crossed_configuration(tmp_path):
    path = grid.crossed_config(str(tmp_path), "signoff/hoopring.toml")
    text = open(path).read()
    assert text.startswith("# Written by benches/grid.py")
    assert 'include = "signoff/hoopring.toml"' in text
    assert text.count("[[corner]]") == len(grid.CROSSINGS)
    assert 'name = "ff_slow_rc"\nprocess = "ff"\nvdd = 1.98\ntemp = 85\nres = "high"' in text


class Finished:
    def __init__(self, returncode, stdout):
        self.returncode, self.stdout, self.stderr = returncode, stdout, ""


POINT = {"name": "ff_1.98V_85C", "corner": "ff_hot", "vdd": 1.98, "temp": 85}
STEP = "integ1_step ff_hot temp=85.0 vdd=1.98: err_mv=11.995\n"


def test_missed_row_keeps_its_figures(tmp_path, monkeypatch):
    text = STEP + "row integ1_step, missed on the schematic: 11.9949 mV (at most 1)\n"
    monkeypatch.setattr(grid.subprocess, "run", lambda *a, **k: Finished(1, text))
    figures, _ = grid.run("integ1_step", POINT, str(tmp_path), "signoff/hoopring.toml")
    assert figures == {"err_mv": 11.995, "row.integ1_step": 11.9949}


def test_crashed_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(grid.subprocess, "run", lambda *a, **k: Finished(1, STEP))
    with pytest.raises(grid.GridError, match="exited with 1"):
        grid.run("integ1_step", POINT, str(tmp_path), "signoff/hoopring.toml")


def test_long_list_and_rows():
    text = ("model sf temp=-40.0 vdd=1.62: sndr_db=81.608, h13_dwa_dbc=-89.48 and 93 more\n"
            "row integ1_loss, missed on the schematic: 146.326 uV (at most 75) at sf\n"
            "row model_sndr_nominal, met on the schematic: 81.608 dB (at least 78) at sf\n")
    figures = grid.parse_figures("model", text)
    assert figures == {"sndr_db": 81.608, "h13_dwa_dbc": -89.48, "row.integ1_loss": 146.326,
                       "row.model_sndr_nominal": 81.608}


def test_unmeasured_row_has_no_figure():
    text = (STEP + "row integ1_step, not measured: 1 of 1 runs gave no value\n")
    assert "row.integ1_step" not in grid.parse_figures("integ1_step", text)


def test_ranges_are_left_out():
    text = ("clkgen sf temp=-40.0 vdd=1.62: off_a=2.0625e-07..4.6625e-07, lead_ns=1.2968\n"
            "row clkgen_lead, met on the schematic: 1.2968 ns (at least 0.5) at sf\n")
    assert grid.parse_figures("clkgen", text) == {"lead_ns": 1.2968, "row.clkgen_lead": 1.2968}
