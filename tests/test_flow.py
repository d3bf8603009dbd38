import os
import shutil

import pytest

from kuras import flow

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def make_work(path, slow=(63.6753, 0.9854), fast=(67.0675, 0.1225)):
    """A run folder laid out as flow/run.sh leaves it, from the small reports in tests/cases."""
    sta = case("flow_sta.log")
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        text = sta.replace("setup_slack_ns 67.0675", f"setup_slack_ns {setup}")
        text = text.replace("hold_slack_ns 0.1225", f"hold_slack_ns {hold}")
        (path / f"sta_{corner}.log").write_text(text)
    (path / flow.REPORTS).mkdir(parents=True)
    (path / flow.LOGS).mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "flow_route_drc.rpt"), path / flow.REPORTS / "5_route_drc.rpt")
    shutil.copy(os.path.join(CASES, "flow_route.log"), path / flow.LOGS / "5_2_route.log")
    shutil.copy(os.path.join(CASES, "flow_area.log"), path / "area.log")
    return path


def test_known_run(tmp_path):
    values = flow.figures(str(make_work(tmp_path)))
    assert values["setup_slack_slow_ns"] == pytest.approx(63.6753)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.9854)
    assert values["setup_slack_fast_ns"] == pytest.approx(67.0675)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.1225)
    assert values["route_violations"] == 3
    assert values["die_area_um2"] == pytest.approx(40505.6)
    assert values["core_area_um2"] == pytest.approx(26916.6)
    assert values["cell_count"] == 1108


def test_negative_slack_kept(tmp_path):
    values = flow.figures(str(make_work(tmp_path, slow=(-1.25, -0.03))))
    assert values["setup_slack_slow_ns"] == pytest.approx(-1.25)
    assert values["hold_slack_slow_ns"] == pytest.approx(-0.03)


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((10.0, 0.4), (20.0, 0.2), 10.0, 0.2),
    ((20.0, 0.2), (10.0, 0.4), 10.0, 0.2),
])
def test_worst_of_two_corners(tmp_path, slow, fast, setup, hold):
    values = flow.figures(str(make_work(tmp_path, slow=slow, fast=fast)))
    assert values["setup_slack_ns"] == setup
    assert values["hold_slack_ns"] == hold


def test_empty_report_is_no_violation():
    assert flow.route_violations("", case("flow_route.log").replace("= 3.", "= 0.")) == 0


@pytest.mark.parametrize("report, log", [
    (case("flow_route_drc.rpt"), ""),
    (case("flow_route_drc.rpt"), case("flow_route.log").replace("= 3.", "= 4.")),
    ("", case("flow_route.log")),
])
def test_route_count_must_agree_with_log(report, log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.replace("end of report", ""),
    lambda text: text.replace("hold_slack_ns 0.1225", "hold_slack_ns"),
    lambda text: text.replace("hold_slack_ns 0.1225", "hold_slack_ns nan"),
    lambda text: text.replace("setup_slack_ns 67.0675", "setup_slack_ns 67.0675 ns"),
    lambda text: text.replace("setup_slack_ns 67.0675", "setup_slack_ns 1e+30"),
    lambda text: text + "setup_slack_ns 1.0\n",
])
def test_garbled_timing_fails(edit):
    with pytest.raises(flow.FlowError):
        flow.slacks(edit(case("flow_sta.log")))


@pytest.mark.parametrize("missing", ["sta_fast.log", "area.log",
                                     os.path.join(flow.REPORTS, "5_route_drc.rpt"),
                                     os.path.join(flow.LOGS, "5_2_route.log")])
def test_missing_report_fails(tmp_path, missing):
    work = make_work(tmp_path)
    os.remove(work / missing)
    with pytest.raises(flow.FlowError):
        flow.figures(str(work))


def test_garbled_area_fails():
    with pytest.raises(flow.FlowError):
        flow.layout(case("flow_area.log").replace("cell_count 1108", "cell_count many"))
    with pytest.raises(flow.FlowError):
        flow.layout(case("flow_area.log").replace("cell_count 1108", "cell_count 0"))


def test_main_prints_nothing_on_failure(tmp_path, capsys):
    work = make_work(tmp_path)
    os.remove(work / "sta_slow.log")
    assert flow.main(["flow", str(work)]) == 1
    assert capsys.readouterr().out == ""
