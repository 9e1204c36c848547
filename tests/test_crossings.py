"""Crossings report tests."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402

SAMPLE = (pathlib.Path(__file__).parent / "cases" / "crossings_ml_hold.txt").read_text()


def test_reads_every_run_and_row():
    runs, rows, other, netlists = crossings.parse("ml_hold", SAMPLE)
    assert len(runs) == 8
    corner, at, figures = runs[6]
    assert (corner, at) == ("ff_hot", "temp=105.0 vdd=1.08")
    assert figures["margin_mv"] == "411.34"
    assert rows[0][0] == "match_margin"
    assert rows[0][1] == "met on the schematic"
    assert other == []
    assert netlists[0].startswith("Schematic of phase_driver")


def test_keeps_a_failed_run_line():
    text = SAMPLE + "ml_hold ss_cold temp=-40.0 vdd=1.08 failed: timestep too small\n"
    _, _, other, _ = crossings.parse("ml_hold", text)
    assert other == ["ml_hold ss_cold temp=-40.0 vdd=1.08 failed: timestep too small"]


def test_section_lists_missing_figures():
    runs = [("ss_cold", "temp=-40.0 vdd=1.08", {"delay_ns": "1.4"}),
            ("ff_hot", "temp=105.0 vdd=1.32", {"delay_ns": "0.5", "match_errors": "1"})]
    lines = crossings.section("ml_delay", "cmd", runs, [], [], 0)
    assert "| ss_cold | temp=-40.0 vdd=1.08 | 1.4 | missing |" in lines
    assert "| ff_hot | temp=105.0 vdd=1.32 | 0.5 | 1 |" in lines


def test_rejects_output_without_runs():
    with pytest.raises(ValueError):
        crossings.parse("ml_delay", SAMPLE)


def test_rejects_a_garbled_figure():
    with pytest.raises(ValueError):
        crossings.parse("ml_hold", "ml_hold tt temp=27 vdd=1.2: margin_mv 411\n")


def test_reads_a_shortened_run_line():
    text = "drivers tt temp=27 vdd=1.2: min_gap_ps=159.7, db_end=2.3e-06 and 5 more\n"
    runs, _, _, _ = crossings.parse("drivers", text)
    assert runs[0][2] == {"min_gap_ps": "159.7", "db_end": "2.3e-06"}


def test_reads_the_last_figure_of_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("delay_ns = 1.9\nnoise line\ndelay_ns = 1.42\nmatch_errors = 0\n")
    assert crossings.read_log(log) == {"delay_ns": "1.42", "match_errors": "0"}


def test_names_the_run_folder():
    folder = crossings.run_folder("build/x", "ml_hold", "ff_hot", "temp=105.0 vdd=1.08")
    assert folder == "build/x/spec/ml_hold/ff_hot_temp_105.0_vdd_1.08"


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        crossings.read_log(tmp_path / "run.log")
