"""Flow figure tests."""

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, corners="corners_met.rpt", drc="route_drc.rpt"):
    reports = tmp_path / "reports" / "ihp-sg13g2" / "tcam_ctrl" / "base"
    logs = tmp_path / "logs" / "ihp-sg13g2" / "tcam_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / corners, reports / "6_corners.rpt")
    shutil.copy(CASES / "power.rpt", reports / "6_power.rpt")
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "report.json", logs / "6_report.json")
    return tmp_path


def test_counts_each_drc_violation():
    assert figures.drc_violations(case("route_drc.rpt")) == 3
    assert figures.drc_violations("") == 0


def test_takes_the_last_antenna_check():
    assert figures.antenna_violations(case("route.log")) == 1


def test_antenna_check_must_be_in_the_log():
    with pytest.raises(figures.ReportError):
        figures.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_reads_slack_and_count_of_each_corner():
    timing = figures.corner_timing(case("corners_missed.rpt"))
    assert timing["slow"]["setup"] == (-0.0262, 4)
    assert timing["fast"]["hold"] == (-0.0310, 2)


@pytest.mark.parametrize("setup, hold, worst", [(-0.2, 0.1, -0.2), (0.1, -0.2, -0.2), (0.3, 0.05, 0.05)])
def test_corner_slack_is_the_worse_check(tmp_path, setup, hold, worst):
    text = case("corners_met.rpt")
    text = text.replace("slow setup worst_slack_ns 0.0123", f"slow setup worst_slack_ns {setup}")
    text = text.replace("slow hold worst_slack_ns 0.2981", f"slow hold worst_slack_ns {hold}")
    work = work_folder(tmp_path)
    (work / "reports/ihp-sg13g2/tcam_ctrl/base/6_corners.rpt").write_text(text)
    result = figures.figures(work, "ihp-sg13g2", "tcam_ctrl")
    assert result["slack_slow_ns"] == worst
    assert result["slack_fast_ns"] == 0.1232


def test_adds_every_violation(tmp_path):
    result = figures.figures(work_folder(tmp_path, corners="corners_missed.rpt"), "ihp-sg13g2", "tcam_ctrl")
    assert result["violations"] == 3 + 1 + 4 + 2
    assert result["slack_slow_ns"] == -0.0262
    assert result["slack_fast_ns"] == -0.0310


def test_clean_run_has_no_violations(tmp_path):
    result = figures.figures(work_folder(tmp_path, drc=None), "ihp-sg13g2", "tcam_ctrl")
    assert result["drc_violations"] == 0
    assert result["violations"] == 1
    assert result["core_area_um2"] == 29474.9
    assert result["cell_count"] == 928


@pytest.mark.parametrize("report", ["5_route_drc.rpt", "6_corners.rpt", "6_power.rpt"])
def test_missing_report_fails(tmp_path, report, capsys):
    work = work_folder(tmp_path)
    (work / "reports/ihp-sg13g2/tcam_ctrl/base" / report).unlink()
    assert figures.main([str(work)]) == 1
    assert "missing" in capsys.readouterr().out


def test_missing_corner_fails():
    text = "\n".join(line for line in case("corners_met.rpt").splitlines() if not line.startswith("fast hold"))
    with pytest.raises(figures.ReportError, match="fast hold"):
        figures.corner_timing(text)


@pytest.mark.parametrize("line", ["slow setup worst_slack_ns n/a", "slow setup slack -0.1", "slow setup violations 1.5"])
def test_garbled_corner_line_fails(line):
    with pytest.raises(figures.ReportError):
        figures.corner_timing(case("corners_met.rpt") + line + "\n")


def power_blocks():
    slow, fast = case("power.rpt").split("Corner: fast\n")
    return slow, "Corner: fast\n" + fast


def test_reads_leakage_and_supply_of_each_corner():
    power = figures.corner_power(case("power.rpt"))
    assert power["slow"]["leakage"] == pytest.approx(9.72e-07, rel=1e-6)
    assert power["slow"]["supply_v"] == 1.08
    assert power["fast"]["leakage"] == pytest.approx(6.6e-07, rel=1e-6)
    assert power["fast"]["supply_v"] == 1.32


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_leakage_figures_of_each_corner(tmp_path, order):
    slow, fast = power_blocks()
    work = work_folder(tmp_path)
    if order == "fast first":
        (work / "reports/ihp-sg13g2/tcam_ctrl/base/6_power.rpt").write_text(fast + slow)
    result = figures.figures(work, "ihp-sg13g2", "tcam_ctrl")
    assert result["leakage_fast_nw"] == pytest.approx(660.0, rel=1e-6)
    assert result["leakage_fast_na"] == pytest.approx(500.0, rel=1e-6)
    assert result["leakage_slow_nw"] == pytest.approx(972.0, rel=1e-6)
    assert result["leakage_slow_na"] == pytest.approx(900.0, rel=1e-6)
    assert result["supply_fast_v"] == 1.32


def test_missing_power_corner_fails():
    slow, _ = power_blocks()
    with pytest.raises(figures.ReportError, match="no corner fast"):
        figures.corner_power(slow)


@pytest.mark.parametrize("old, new", [
    ("6.600000e-07 8.100660e-03", "6.6OOOOOe-07 8.100660e-03"),
    ("6.600000e-07 8.100660e-03", "6.600000e-04 8.100660e-03"),
    ("2.500000e-07", "2.500000e-10"),
    ("Supply: 1.320 V", "Supply: 1.320"),
    ("Supply: 1.320 V", "Supply: 0.000 V"),
    ("Supply: 1.320 V", ""),
    ("Power (Watts)", "Power (Milliwatts)"),
    ("Pad                  0.000000e+00", "Pad                  nan"),
    ("Corner: slow", "Corner slow"),
    ("Corner: fast", "Leakage 6.600000e-07\nCorner: fast"),
    ("Corner: fast", "Corner: slow"),
])
def test_garbled_power_report_fails(old, new):
    text = case("power.rpt")
    assert old in text
    with pytest.raises(figures.ReportError):
        figures.corner_power(text.replace(old, new))


def test_power_report_needs_every_row():
    text = "".join(line for line in case("power.rpt").splitlines(keepends=True)
                   if not (line.startswith("Total") and "6.600000e-07" in line))
    with pytest.raises(figures.ReportError, match="no Total row for corner fast"):
        figures.corner_power(text)


def test_garbled_metrics_fail():
    with pytest.raises(figures.ReportError):
        figures.design_size('{"finish__design__core__area": 29474.9')
    with pytest.raises(figures.ReportError):
        figures.design_size('{"finish__design__core__area": 29474.9}')


def test_prints_every_figure(tmp_path, capsys):
    assert figures.main([str(work_folder(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "violations = 1\n" in out
    assert "slack_slow_ns = 0.0123\n" in out
    assert "core_area_um2 = 29474.9000\n" in out
    assert "leakage_fast_nw = 660.0000\n" in out
    assert "leakage_fast_na = 500.0000\n" in out
