import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def work_tree(tmp_path, case):
    """A flow's work folder with the files of a case, and of the known run where it has none."""
    run = Path(report.PLATFORM, report.DESIGN, report.VARIANT)
    for folder, names in (("logs", ("6_report.json", "5_2_route.json")),
                          ("reports", ("6_finish.rpt", "5_route_drc.rpt"))):
        (tmp_path / folder / run).mkdir(parents=True)
        for name in names:
            source = CASES / case / name
            shutil.copy(source if source.exists() else CASES / "known" / name, tmp_path / folder / run)
    return tmp_path


def slack(case, check, metrics=None):
    return report.worst_slack(CASES / case / "6_finish.rpt",
                              CASES / (metrics or case) / "6_report.json", check)


def test_known_run():
    known = CASES / "known"
    assert report.figures(known, known) == {
        "setup_slack_ns": pytest.approx(27.4988),
        "hold_slack_ns": pytest.approx(0.146716),
        "violations": 0,
        "setup_slack_slow_ns": pytest.approx(27.50),
        "setup_slack_fast_ns": pytest.approx(28.98),
        "hold_slack_slow_ns": pytest.approx(0.60),
        "hold_slack_fast_ns": pytest.approx(0.15),
        "power_leakage_slow_uw": pytest.approx(1.79),
        "power_leakage_fast_uw": pytest.approx(0.0656),
        "power_leakage_uw": pytest.approx(1.79),
        "power_total_slow_uw": pytest.approx(32.1),
        "power_total_fast_uw": pytest.approx(44.9),
        "power_total_uw": pytest.approx(44.9),
    }


@pytest.mark.parametrize("case, setup, hold", [
    ("first_worse", 1.7512, 0.1236),
    ("second_worse", 2.5988, 0.1207),
])
def test_worse_corner_wins(case, setup, hold):
    assert slack(case, "setup") == pytest.approx(setup)
    assert slack(case, "hold") == pytest.approx(hold)


@pytest.mark.parametrize("case, worse, better", [
    ("slow_worse", ("slow", 1.62, 0.14, 2.40, 28.3), ("fast", 3.87, 0.31, 0.110, 19.8)),
    ("fast_worse", ("fast", 2.74, 0.11, 0.960, 37.3), ("slow", 3.30, 0.57, 0.320, 15.4)),
])
def test_each_corner_and_the_worse(tmp_path, case, worse, better):
    run = work_tree(tmp_path, case)
    folder = Path(report.PLATFORM, report.DESIGN, report.VARIANT)
    values = report.figures(run / "logs" / folder, run / "reports" / folder)
    for corner, setup, hold, leakage, total in (worse, better):
        assert values[f"setup_slack_{corner}_ns"] == pytest.approx(setup)
        assert values[f"hold_slack_{corner}_ns"] == pytest.approx(hold)
        assert values[f"power_leakage_{corner}_uw"] == pytest.approx(leakage)
        assert values[f"power_total_{corner}_uw"] == pytest.approx(total)
    _, setup, hold, leakage, total = worse
    assert values["setup_slack_ns"] == pytest.approx(setup, abs=report.ROUNDING_NS)
    assert values["hold_slack_ns"] == pytest.approx(hold, abs=report.ROUNDING_NS)
    assert values["power_leakage_uw"] == pytest.approx(leakage)
    assert values["power_total_uw"] == pytest.approx(total)


def test_negative_slack_and_violations():
    assert slack("violated", "setup") == pytest.approx(-1.3712)
    assert slack("violated", "hold") == pytest.approx(-0.0284)
    violated = CASES / "violated"
    assert report.violations(violated / "5_2_route.json", violated / "5_route_drc.rpt") == 3


def test_printed_lines(tmp_path, capsys):
    assert report.main(["report.py", str(work_tree(tmp_path, "violated"))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = -1.371",
        "hold_slack_ns = -0.028",
        "violations = 3",
        "setup_slack_slow_ns = -1.370",
        "setup_slack_fast_ns = 0.880",
        "hold_slack_slow_ns = 0.210",
        "hold_slack_fast_ns = -0.030",
        "power_leakage_slow_uw = 1.5",
        "power_leakage_fast_uw = 0.05",
        "power_leakage_uw = 1.5",
        "power_total_slow_uw = 28.6",
        "power_total_fast_uw = 41",
        "power_total_uw = 41",
    ]


@pytest.mark.parametrize("case, check, metrics, message", [
    ("garbled", "setup", "known", "slack '27.5.4'"),
    ("known", "setup", "garbled", "not JSON"),
    ("no_hold", "hold", "no_hold", "no section"),
    ("typical", "setup", "typical", "corner default"),
    ("first_worse", "setup", "second_worse", "disagree"),
])
def test_unreadable_timing(case, check, metrics, message):
    with pytest.raises(report.ReportError, match=message):
        slack(case, check, metrics)


@pytest.mark.parametrize("case, message", [
    ("corner_mislabeled", "-corner slow' has a path timed at corner fast"),
    ("corner_disagree", "setup slack of the corners"),
    ("corner_missing", "no section 'finish report_checks -path_delay max -corner fast'"),
    ("no_power", "no section 'finish report_power'"),
    ("power_garbled", "leakage power of corner slow is '2.4.0e-06'"),
    ("power_one_corner", "power is given for corners"),
    ("power_sum", "power of corner fast does not add up"),
    ("power_zero", "power of corner fast is not positive"),
])
def test_unreadable_corners_and_power(tmp_path, capsys, case, message):
    assert report.main(["report.py", str(work_tree(tmp_path, case))]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err


def test_drc_report_disagrees():
    with pytest.raises(report.ReportError, match="lists 2 violations"):
        report.violations(CASES / "known" / "5_2_route.json",
                          CASES / "violated" / "5_route_drc.rpt")


@pytest.mark.parametrize("name", ["6_finish.rpt", "6_report.json", "5_2_route.json",
                                  "5_route_drc.rpt"])
def test_missing_file(tmp_path, capsys, name):
    work = work_tree(tmp_path, "known")
    found = list(work.glob(f"*/*/*/*/{name}"))
    assert len(found) == 1
    found[0].unlink()
    assert report.main(["report.py", str(work)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert name in output.err
