"""Flow figure tests."""

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
FACTOR = 1.38073


def case(name):
    return (CASES / name).read_text()


def block_folder(work, design, corners="corners_met.rpt", drc="route_drc.rpt"):
    reports = work / design / "reports" / "ihp-sg13g2" / design / "base"
    logs = work / design / "logs" / "ihp-sg13g2" / design / "base"
    results = work / design / "results" / "ihp-sg13g2" / design / "base"
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / corners, reports / "6_corners.rpt")
    shutil.copy(CASES / "power.rpt", reports / "6_power.rpt")
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "report.json", logs / "6_report.json")
    return reports, results


def work_folder(tmp_path, seq_corners="corners_met.rpt", core_corners="corners_met.rpt",
                stretch="corners_missed.rpt", drc="route_drc.rpt", derate=1.05 * FACTOR):
    block_folder(tmp_path, "tcam_seq", seq_corners, drc)
    shutil.copy(CASES / "seq_final.v", tmp_path / "tcam_seq/results/ihp-sg13g2/tcam_seq/base/6_final.v")
    reports, results = block_folder(tmp_path, "tcam_core", core_corners, drc)
    shutil.copy(CASES / stretch, reports / "6_corners_200mhz.rpt")
    (results / "6_final.sdc").write_text(
        f"set_timing_derate -early 0.9500\nset_timing_derate -late {derate:.4f}\n")
    (tmp_path / "droop").mkdir()
    shutil.copy(CASES / "droop_chain.log", tmp_path / "droop" / "droop_chain.log")
    return tmp_path


# Route reports

def test_counts_each_drc_violation():
    assert figures.drc_violations(case("route_drc.rpt")) == 3
    assert figures.drc_violations("") == 0


def test_takes_the_last_antenna_check():
    assert figures.antenna_violations(case("route.log")) == 1


def test_antenna_check_must_be_in_the_log():
    with pytest.raises(figures.ReportError):
        figures.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


# Corner timing

def test_reads_slack_and_count_of_each_corner():
    timing = figures.corner_timing(case("corners_missed.rpt"))
    assert timing["slow"]["setup"] == (-0.0262, 4)
    assert timing["fast"]["hold"] == (-0.0310, 2)


def test_missing_corner_fails():
    text = "\n".join(line for line in case("corners_met.rpt").splitlines() if not line.startswith("fast hold"))
    with pytest.raises(figures.ReportError, match="fast hold"):
        figures.corner_timing(text)


@pytest.mark.parametrize("line", ["slow setup worst_slack_ns n/a", "slow setup slack -0.1",
                                  "slow setup violations 1.5", "fast hold worst_slack_ns nan"])
def test_garbled_corner_line_fails(line):
    with pytest.raises(figures.ReportError):
        figures.corner_timing(case("corners_met.rpt") + line + "\n")


# Power

def power_blocks():
    slow, fast = case("power.rpt").split("Corner: fast\n")
    return slow, "Corner: fast\n" + fast


def test_reads_leakage_and_supply_of_each_corner():
    power = figures.corner_power(case("power.rpt"))
    assert power["slow"]["leakage"] == pytest.approx(9.72e-07, rel=1e-6)
    assert power["slow"]["supply_v"] == 1.08
    assert power["fast"]["leakage"] == pytest.approx(6.6e-07, rel=1e-6)
    assert power["fast"]["supply_v"] == 1.32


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


# Size

def test_reads_cell_area_and_counts():
    assert figures.design_size(case("report.json")) == {
        "cell_area_um2": 16166.3, "cell_count": 928, "flip_flops": 166}


@pytest.mark.parametrize("text", [
    '{"finish__design__instance__area__stdcell": 16166.3',
    '{"finish__design__instance__area__stdcell": 16166.3, "finish__design__instance__count__stdcell": 928}',
    case("report.json").replace("16166.3", '"n/a"'),
    case("report.json").replace("16166.3", "NaN"),
    case("report.json").replace('sequential_cell": 166', 'sequential_cell": 0'),
])
def test_garbled_metrics_fail(text):
    with pytest.raises(figures.ReportError):
        figures.design_size(text)


# Droop chain

def test_droop_factor_is_the_worse_temperature():
    chain = figures.droop_chain(case("droop_chain.log"))
    assert chain["droop_v"] == 0.153358
    assert chain["factor"] == FACTOR
    assert chain["temp_c"] == -40
    assert chain["delay_ns"] == 1.00555
    assert chain["delay_drooped_ns"] == 1.38839


@pytest.mark.parametrize("old, new", [
    ("droop_factor = 1.38073", ""),
    ("droop_factor = 1.38073", "droop_factor = 1.26801"),
    ("droop_factor = 1.38073", "droop_factor = "),
    ("droop_v = 0.153358", "droop_v = -0.153358"),
    ("delay_drooped_ns_at_-40 = 1.38839", "delay_drooped_ns_at_-40 = 1.38839e-09"),
    ("delay_drooped_ns_at_-40 = 1.38839", "delay_drooped_ns_at_-40 = 1.5"),
    ("delay_ns_at_125 = 1.01067\n", ""),
    ("delay_ns_at_125 = 1.01067", "delay_ns_at_125 = nan"),
    ("droop_v = 0.153358", "droop_v = 0.153358\nError: measure  rise_l  trig(TARG) : out of interval"),
    ("droop_v = 0.153358", "droop_v = 0.153358\nError opening osdi lib \"psp103.osdi\""),
    ("droop_v = 0.153358", "droop_v = 0.153358\ndroop_v = 0.03"),
    ("slowdown_at_125 = 1.26801\n", ""),
])
def test_garbled_droop_log_fails(old, new):
    text = case("droop_chain.log")
    assert old in text
    with pytest.raises(figures.ReportError):
        figures.droop_chain(text.replace(old, new))


def test_droop_log_needs_every_measure():
    lines = case("droop_chain.log").splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines) if line.startswith("rise_l"))
    with pytest.raises(figures.ReportError, match="measures"):
        figures.droop_chain("".join(lines[:first] + lines[first + 1:]))


def test_prints_the_droop_factor(capsys):
    assert figures.main(["--droop-factor", str(CASES / "droop_chain.log")]) == 0
    assert capsys.readouterr().out == "1.380730\n"


def test_reads_the_late_derate():
    assert figures.late_derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.2609\n") == 1.2609


@pytest.mark.parametrize("sdc", ["", "set_timing_derate -late 1.26\nset_timing_derate -cell_delay -late 1.05\n",
                                 "set_timing_derate -late x\n"])
def test_late_derate_must_be_one_number(sdc):
    with pytest.raises(figures.ReportError):
        figures.late_derate(sdc)


# Isolation of tcam_seq's inputs from the core

def test_routed_sequencer_is_isolated():
    assert figures.isolation_errors(case("seq_final.v")) == []


def test_buffer_before_isolation_fails():
    text = case("seq_final.v").replace(" sg13g2_and2_1 iso_addr1 (.A(core_addr[1]),",
                                       " sg13g2_buf_1 input3 (.A(core_addr[1]),\n    .X(net90));\n"
                                       " sg13g2_and2_1 iso_addr1 (.A(net90),")
    errors = figures.isolation_errors(text)
    assert len(errors) == 1
    assert "core_addr[1] reaches input3/A" in errors[0]


def test_second_load_fails():
    text = case("seq_final.v").replace(" sg13g2_and2_1 iso_hit (", " sg13g2_inv_1 _90_ (.A(core_hit),\n"
                                       "    .Y(net90));\n sg13g2_and2_1 iso_hit (")
    assert figures.isolation_errors(text) == ["core_hit reaches 2 pins: _90_/A, iso_hit/A"]


def test_wrong_pin_fails():
    text = case("seq_final.v").replace("iso_valid (.A(core_valid),\n    .B(core_on),",
                                       "iso_valid (.A(core_on),\n    .B(core_valid),")
    assert figures.isolation_errors(text) == [
        "core_valid reaches iso_valid/B (sg13g2_and2_1), not an iso_* AND gate's A pin"]


def test_assignment_fails():
    text = case("seq_final.v").replace("endmodule", " assign hit = core_full;\nendmodule")
    errors = figures.isolation_errors(text)
    assert len(errors) == 1 and errors[0].startswith("core_full reaches 2 pins")


def test_missing_or_open_port_fails():
    text = case("seq_final.v")
    assert figures.isolation_errors(text.replace(" input core_write;", "")) == ["core_write is no input of the netlist"]
    assert figures.isolation_errors(text.replace(".A(core_search)", ".A(net90)")) == ["core_search reaches no cell"]


# Whole run

def test_prints_every_figure(tmp_path, capsys):
    assert figures.main([str(work_folder(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "every input of tcam_seq from the core reaches only" in out
    for line in ["violations = 8", "slack_slow_ns = 0.0123", "slack_fast_ns = 0.1232",
                 "seq_violations = 4", "core_violations = 4", "core_drc_violations = 3", "seq_cell_area_um2 = 16166.3000",
                 "core_flip_flops = 166", "seq_cell_count = 928", "core_slack_200mhz_slow_ns = -0.0262",
                 "core_slack_200mhz_fast_ns = -0.0310", "core_late_derate = 1.4498",
                 "core_droop_mv = 153.3580", "core_droop_factor = 1.3807", "seq_leakage_fast_na = 500.0000"]:
        assert line + "\n" in out


def test_worst_block_sets_each_corner(tmp_path):
    result = figures.figures(work_folder(tmp_path, seq_corners="corners_missed.rpt", drc=None))
    assert result["violations"] == 2
    assert result["seq_violations"] == 1
    assert result["core_antenna_violations"] == 1
    assert result["seq_drc_violations"] == 0
    assert result["slack_slow_ns"] == -0.0262
    assert result["slack_fast_ns"] == -0.0310
    assert result["core_slack_slow_ns"] == 0.0123
    assert result["seq_setup_violations_slow"] == 4


@pytest.mark.parametrize("path", [
    "tcam_seq/reports/ihp-sg13g2/tcam_seq/base/5_route_drc.rpt",
    "tcam_core/reports/ihp-sg13g2/tcam_core/base/6_corners.rpt",
    "tcam_core/reports/ihp-sg13g2/tcam_core/base/6_corners_200mhz.rpt",
    "tcam_core/reports/ihp-sg13g2/tcam_core/base/6_power.rpt",
    "tcam_core/results/ihp-sg13g2/tcam_core/base/6_final.sdc",
    "tcam_seq/results/ihp-sg13g2/tcam_seq/base/6_final.v",
    "droop/droop_chain.log",
])
def test_missing_report_fails(tmp_path, path, capsys):
    work = work_folder(tmp_path)
    (work / path).unlink()
    assert figures.main([str(work)]) == 1
    assert "missing" in capsys.readouterr().out


def test_derate_must_follow_the_droop(tmp_path, capsys):
    assert figures.main([str(work_folder(tmp_path, derate=1.05))]) == 1
    assert "late derate of 1.05" in capsys.readouterr().out


def test_unisolated_netlist_fails_the_run(tmp_path, capsys):
    work = work_folder(tmp_path)
    netlist = work / "tcam_seq/results/ihp-sg13g2/tcam_seq/base/6_final.v"
    netlist.write_text(netlist.read_text().replace(".A(core_search)", ".A(net90)"))
    assert figures.main([str(work)]) == 1
    assert "core_search reaches no cell" in capsys.readouterr().out
