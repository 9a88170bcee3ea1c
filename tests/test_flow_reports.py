# ============================================================================
# test_flow_reports.py        Figures read from the OpenROAD flow's reports
# ============================================================================
import json
import shutil
from pathlib import Path

import pytest

import flow_reports
from flow_reports import ReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"
SLACK_HEAD = ["Group                                   Slack",
              "---------------------------------------------"]


def case(name):
    return (CASES / name).read_text()


def slack_table(*rows):
    return SLACK_HEAD + [f"{group:<40}{value}" for group, value in rows]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_corner_figures_known_answer():
    figures = flow_reports.corner_figures(case("corners.rpt"))
    assert figures["slow"] == pytest.approx((-0.041, 0.212, 0.95423))
    assert figures["fast"] == pytest.approx((2.632, 0.179, 2.3501))


def test_lock_power_known_answer():
    power = flow_reports.lock_power(case("corners.rpt"))
    assert power["slow"] == pytest.approx(0.60993)
    assert power["fast"] == pytest.approx(1.5057)


def test_negative_slack_stays_negative():
    setup, _, _ = flow_reports.corner_figures(case("corners.rpt"))["slow"]
    assert setup == pytest.approx(-0.041)


def test_route_violations_after_last_iteration():
    assert flow_reports.route_violations(case("route.log")) == 0
    unfinished = case("route.log").replace("Number of violations = 0.", "Number of violations = 4.")
    assert flow_reports.route_violations(unfinished) == 4


def test_cells_and_area_without_fill_and_taps():
    cells, area = flow_reports.logic_cells(flow_reports.cell_usage(case("report.log")))
    assert cells == 1927
    assert area == pytest.approx(18341.34)


def test_die_figures_known_answer():
    area, utilization = flow_reports.die_figures(case("report.json"))
    assert area == pytest.approx(52900.0)
    assert utilization == pytest.approx(36.3915)


def test_cpu_time_known_answer():
    wall, cpu = flow_reports.cpu_time(case("time.txt"))
    assert wall == pytest.approx(95.31 / 60)
    assert cpu == pytest.approx(3.0)


def flow_work(folder, metrics=True):
    """A flow's WORK_HOME with the cases' reports and logs, the final
    metrics (6_report.json) left out without metrics."""
    logs = folder / "logs" / flow_reports.PLATFORM_PATH
    reports = folder / "reports" / flow_reports.PLATFORM_PATH
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "corners.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "report.log", logs / "6_report.log")
    if metrics:
        shutil.copy(CASES / "report.json", logs / "6_report.json")


def test_run_folder_prints_every_figure(tmp_path, capsys):
    flow_work(tmp_path)
    assert flow_reports.main(["--work", str(tmp_path), "--time", str(CASES / "time.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["setup_slack_slow_ns"] == "-0.041"
    assert printed["hold_slack_fast_ns"] == "0.179"
    assert printed["route_violations"] == "0"
    assert printed["power_mw"] == "2.350"
    assert printed["power_lock_mw"] == "1.506"
    assert printed["power_lock_slow_mw"] == "0.610"
    assert printed["cpu_minutes"] == "3.00"
    assert printed["die_area_um2"] == "52900.0"
    assert printed["core_utilization_pct"] == "36.4"


# ----------------------------------------------------------------------------
# Worst of unequal values, both orders
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("rows", [
    (("fb", "0.300"), ("ref_clk", "-1.200")),
    (("ref_clk", "-1.200"), ("fb", "0.300")),
])
def test_worst_slack_either_order(rows):
    assert flow_reports.worst_slack(slack_table(*rows), "test") == pytest.approx(-1.2)


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_corners_kept_apart_in_either_order(first, second):
    text = case("corners.rpt")
    blocks = text.split("\n==========================================================================\n")
    ordered = {block.split("Corner: ")[1].split()[0]: block for block in blocks if "Corner: " in block}
    swapped = "\n==========================================================================\n".join(
        ["", ordered[first], ordered[second]])
    figures = flow_reports.corner_figures(swapped)
    assert figures["slow"][0] == pytest.approx(-0.041)
    assert figures["fast"][0] == pytest.approx(2.632)


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_lock_power_kept_apart_in_either_order(first, second):
    text = case("corners.rpt")
    head, _, locks = text.partition("Power in lock: slow")
    rule = "\n==========================================================================\n"
    slow_block = ("Power in lock: slow" + locks).split(rule)[0]
    fast_block = "Power in lock: fast" + locks.split("Power in lock: fast")[1]
    blocks = {"slow": slow_block, "fast": fast_block}
    swapped = head.rsplit(rule, 1)[0] + rule + blocks[first] + rule + blocks[second]
    power = flow_reports.lock_power(swapped)
    assert power["slow"] == pytest.approx(0.60993)
    assert power["fast"] == pytest.approx(1.5057)
    assert flow_reports.corner_figures(swapped)["fast"][2] == pytest.approx(2.3501)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
def test_missing_corner_fails():
    text = case("corners.rpt").replace("Corner: fast", "Corner: typical")
    with pytest.raises(ReportError, match="corner fast"):
        flow_reports.corner_figures(text)


def test_missing_hold_section_fails():
    slow, fast = case("corners.rpt").split("Corner: fast")
    text = slow + "Corner: fast" + fast.replace("hold slack", "hold")
    with pytest.raises(ReportError, match="hold slack"):
        flow_reports.corner_figures(text)


def test_missing_lock_power_fails():
    text = case("corners.rpt").replace("Power in lock: fast", "Power at rest: fast")
    with pytest.raises(ReportError, match="lock power for corner fast"):
        flow_reports.lock_power(text)


def test_garbled_lock_power_fails():
    text = case("corners.rpt").replace("1.5057e-03", "1.5O57e-03")
    with pytest.raises(ReportError, match="1.5O57e-03"):
        flow_reports.lock_power(text)


def test_empty_slack_table_fails():
    with pytest.raises(ReportError, match="without rows"):
        flow_reports.worst_slack(SLACK_HEAD + [""], "test")


def test_garbled_slack_fails():
    text = case("corners.rpt").replace("1.250", "1.2x5")
    with pytest.raises(ReportError, match="1.2x5"):
        flow_reports.corner_figures(text)


def test_garbled_power_fails():
    text = case("corners.rpt").replace("2.3501e-03", "nan")
    with pytest.raises(ReportError, match="not finite"):
        flow_reports.corner_figures(text)


def test_route_log_without_count_fails():
    with pytest.raises(ReportError, match="no violation count"):
        flow_reports.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_violation_count_fails():
    text = case("route.log").replace("Number of violations = 0.", "Number of violations = many.")
    with pytest.raises(ReportError, match="many"):
        flow_reports.route_violations(text)


def test_cell_report_without_total_fails():
    text = "\n".join(line for line in case("report.log").splitlines() if "Total" not in line)
    with pytest.raises(ReportError, match="Total"):
        flow_reports.cell_usage(text)


@pytest.mark.parametrize("key", [flow_reports.DIE_AREA, flow_reports.UTILIZATION])
def test_metrics_without_a_die_figure_fail(key):
    metrics = json.loads(case("report.json"))
    del metrics[key]
    with pytest.raises(ReportError, match=f"no {key}"):
        flow_reports.die_figures(json.dumps(metrics))


@pytest.mark.parametrize("old, new, message", [
    ('"finish__design__die__area": 52900', '"finish__design__die__area": "52900"', "not a number"),
    ('"finish__design__instance__utilization": 0.363915', '"finish__design__instance__utilization": 36.3915',
     "out of range"),
    ('"finish__design__die__area": 52900', '"finish__design__die__area": 52900.', "Expecting"),
])
def test_garbled_die_figures_fail(old, new, message):
    text = case("report.json")
    assert old in text
    with pytest.raises(ReportError, match=message):
        flow_reports.die_figures(text.replace(old, new, 1))


def test_run_folder_without_metrics_prints_nothing(tmp_path, capsys):
    flow_work(tmp_path, metrics=False)
    assert flow_reports.main(["--work", str(tmp_path), "--time", str(CASES / "time.txt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "6_report.json" in captured.err


def test_garbled_time_fails():
    with pytest.raises(ReportError):
        flow_reports.cpu_time("Command exited with non-zero status 2\n")


def test_missing_report_prints_nothing(tmp_path, capsys):
    status = flow_reports.main(["--work", str(tmp_path), "--time", str(CASES / "time.txt")])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert "6_corners.rpt" in captured.err
