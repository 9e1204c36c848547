"""Pattern file runner."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import run_patterns  # noqa: E402

LOG = """Circuit: * run at ss_cold
No. of Data Rows : 6061
Total analysis time (seconds) = 1197.25
Total iterations = 29002
time_points = 6061
"""
POST = """pattern_check: 32 searches at 10 ns, reading pattern.dat
errors = 0
state_errors = 0
energy_pj = 3.3607
leakage_na_per_bit = 0.06445
eval_sl_gap_ps = 1952.8
lat_pre_gap_ps = 433.27
searches = 32
"""


def run_folder(tmp_path, text, post=None):
    log = tmp_path / "spec" / "pattern_x" / "ss_cold" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    if post is not None:
        log.with_name("post.log").write_text(post)
    return tmp_path


def test_figures_and_cost_of_a_run(tmp_path):
    figures, failure = run_patterns.read_run(run_folder(tmp_path, LOG, POST))
    assert figures["errors"] == "0" and figures["energy_pj"] == "3.3607"
    assert figures["cpu_s"] == "1197.25" and figures["iterations"] == "29002" and figures["points"] == "6061"
    assert failure == ""


def test_failed_run_keeps_its_first_message(tmp_path):
    text = ("doAnalyses: TRAN:  Timestep too small; time = 8.74684e-08, timestep = 1.25e-21: cause unrecorded.\n"
            "pattern: run stopped at 8.74684e-08 s, before the quiet span at 5.01e-07 s\n")
    figures, failure = run_patterns.read_run(run_folder(tmp_path, text))
    assert failure.startswith("Timestep too small; time = 8.74684e-08") and "errors" not in figures


def test_missing_log_fails(tmp_path):
    with pytest.raises(run_patterns.RunError):
        run_patterns.read_run(tmp_path)


def test_deck_points_at_the_new_stimulus(tmp_path):
    template = tmp_path / "pattern.sp"
    template.write_text("* title\n.include benches/stim.spice\n.include benches/macro.spice\n.end\n")
    text = run_patterns.deck_text(template, "build/x/stimulus.spice", "benches/stim.spice")
    assert ".include build/x/stimulus.spice\n.include benches/macro.spice" in text
    assert "benches/stim.spice" not in text


def test_deck_without_its_stimulus_fails(tmp_path):
    template = tmp_path / "pattern.sp"
    template.write_text("* title\n.include benches/macro.spice\n.end\n")
    with pytest.raises(run_patterns.RunError):
        run_patterns.deck_text(template, "build/x/stimulus.spice", "benches/stim.spice")


@pytest.mark.parametrize("period, bench", [(10.0, "pattern"), (5.0, "pattern_fast")])
def test_committed_decks_take_a_new_stimulus(period, bench):
    name, template, stimulus = run_patterns.BENCHES[period]
    assert name == bench
    text = run_patterns.deck_text(ROOT / template, "build/patterns/x/stimulus.spice", stimulus)
    assert ".include build/patterns/x/stimulus.spice" in text and "tstop_ns" in text


def test_table_lists_failures(tmp_path):
    rows = [{"pattern": "a.txt", "corner": "ss_cold", "status": 1, "failure": "Timestep too small"},
            {"pattern": "a.txt", "corner": "ff_hot", "status": 0, "failure": "", "errors": "0", "state_errors": "0"}]
    lines = run_patterns.table(rows)
    assert "| `a.txt` | ss_cold | 1 | not printed" in lines[2] and lines[2].endswith("Timestep too small |")
    assert "| `a.txt` | ff_hot | 0 | 0 | 0 |" in lines[3] and lines[3].endswith("none |")


def test_run_without_checker_output_has_no_figures(tmp_path):
    figures, failure = run_patterns.read_run(run_folder(tmp_path, LOG))
    assert "errors" not in figures and figures["iterations"] == "29002" and failure == ""


def test_checker_failure_is_the_first_failure(tmp_path):
    post = "pattern_check: 32 searches at 10 ns, reading pattern.dat\npattern_check: data end at 87.4 ns, before the stop time 901 ns\n"
    figures, failure = run_patterns.read_run(run_folder(tmp_path, LOG, post))
    assert failure == "pattern_check: data end at 87.4 ns, before the stop time 901 ns" and "errors" not in figures
