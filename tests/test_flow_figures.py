import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import figures  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def work_home(tmp_path, corners="flow_corner_slack.rpt", route="flow_route.log", sdc="flow_final.sdc",
              design="lazosc_counter"):
    paths = figures.design_paths(str(tmp_path), design=design)
    for key, name in (("corners", corners), ("route", route), ("sdc", sdc)):
        if name is None:
            continue
        os.makedirs(os.path.dirname(paths[key]), exist_ok=True)
        shutil.copy(os.path.join(CASES, name), paths[key])
    return str(tmp_path)


def test_known_slacks():
    setup, hold = figures.worst_slacks(case("flow_corner_slack.rpt"))
    assert setup == pytest.approx(12.3456, abs=1e-6)
    assert hold == pytest.approx(0.087, abs=1e-6)


def test_slow_corner_worse():
    assert figures.worst_slacks(case("flow_slow_worse.rpt")) == pytest.approx((-0.41, 0.03), abs=1e-6)


def test_fast_corner_worse():
    assert figures.worst_slacks(case("flow_fast_worse.rpt")) == pytest.approx((1.05, -0.015), abs=1e-6)


def test_garbled_slack_raises():
    with pytest.raises(figures.FigureError):
        figures.worst_slacks(case("flow_garbled_slack.rpt"))


def test_missing_corner_raises():
    text = "\n".join(line for line in case("flow_corner_slack.rpt").splitlines() if not line.startswith("fast"))
    with pytest.raises(figures.FigureError, match="fast setup"):
        figures.worst_slacks(text)


def test_unconstrained_slack_raises():
    text = case("flow_corner_slack.rpt").replace("20.5000", "1e+21")
    with pytest.raises(figures.FigureError, match="no constrained path"):
        figures.worst_slacks(text)


def test_last_violation_count():
    assert figures.route_violations(case("flow_route.log")) == 2


def test_garbled_violation_count_raises():
    with pytest.raises(figures.FigureError):
        figures.route_violations(case("flow_route_garbled.log"))


def test_unfinished_route_raises():
    with pytest.raises(figures.FigureError, match="did not complete"):
        figures.route_violations(case("flow_route_unfinished.log"))


@pytest.mark.parametrize(
    "name, percent",
    [
        ("flow_final.sdc", 5.0),
        ("flow_net_derate_short.sdc", 2.0),
        ("flow_cell_derate.sdc", 3.0),
        ("flow_early_only.sdc", 0.0),
    ],
)
def test_derate(name, percent):
    assert figures.derate_percent(case(name)) == pytest.approx(percent, abs=1e-9)


def test_garbled_derate_raises():
    with pytest.raises(figures.FigureError):
        figures.derate_percent(case("flow_garbled.sdc"))


def test_figures_from_work_home(tmp_path, capsys):
    assert figures.main([work_home(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {
        "setup_slack_ns": "12.3456",
        "hold_slack_ns": "0.087",
        "route_violations": "2",
        "derate_pct": "5",
    }


@pytest.mark.parametrize("missing", ["corners", "route", "sdc"])
def test_missing_report_fails(tmp_path, capsys, missing):
    work = work_home(tmp_path, **{missing: None})
    with pytest.raises(figures.FigureError, match="cannot read"):
        figures.figures(work)
    assert figures.main([work]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_report_fails(tmp_path, capsys):
    work = work_home(tmp_path, corners="flow_garbled_slack.rpt")
    assert figures.main([work]) == 1
    assert capsys.readouterr().out == ""


def test_pair_figures_with_prefix(tmp_path, capsys):
    work = work_home(tmp_path, corners="flow_fast_worse.rpt", design="lazosc_pair_counter")
    assert figures.main([work, "--design", "lazosc_pair_counter", "--prefix", "pair_"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {
        "pair_setup_slack_ns": "1.05",
        "pair_hold_slack_ns": "-0.015",
        "pair_route_violations": "2",
        "pair_derate_pct": "5",
    }


def test_pair_reads_its_own_reports(tmp_path, capsys):
    work = work_home(tmp_path)
    assert figures.main([work, "--design", "lazosc_pair_counter", "--prefix", "pair_"]) == 1
    assert capsys.readouterr().out == ""
