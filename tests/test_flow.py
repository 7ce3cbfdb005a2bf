"""Flow report reader tests"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def collect(name):
    return run_flow.collect(CASES / name, CASES / name)


def test_clean_run():
    figures = collect("clean")
    assert figures["violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(97.0299, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.1108, abs=1e-6)
    assert figures["slacks"]["slow"] == {"setup": 97.0299, "hold": 0.5894}
    assert figures["slacks"]["fast"] == {"setup": 98.9846, "hold": 0.1108}


@pytest.mark.parametrize("name", ["setup_fast_hold_slow", "setup_slow_hold_fast"])
def test_worst_corner_in_either_order(name):
    figures = collect(name)
    assert figures["setup_slack_ns"] == pytest.approx(3.25, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0421, abs=1e-6)
    assert figures["violations"] == 1


def test_worst_corner_is_the_named_one():
    assert collect("setup_fast_hold_slow")["slacks"]["fast"]["setup"] == 3.25
    assert collect("setup_slow_hold_fast")["slacks"]["slow"]["setup"] == 3.25


def test_violations_add_up():
    assert collect("violations")["violations"] == 10


def test_route_drc_count():
    text = (CASES / "violations" / "5_route_drc.rpt").read_text()
    assert run_flow.count_route_drc(text) == 3
    assert run_flow.count_route_drc("") == 0


@pytest.mark.parametrize("name", ["missing_corner", "garbled", "no_drc_report", "disagree", "bad_json"])
def test_bad_reports_raise(name):
    with pytest.raises(run_flow.FlowError):
        collect(name)


def test_repeated_section_raises():
    text = (CASES / "clean" / "6_corner_slack.rpt").read_text()
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_corner_slack(text + text)


def test_main_prints_figures(monkeypatch, tmp_path, capsys):
    for folder in ("reports", "logs"):
        shutil.copytree(CASES / "setup_slow_hold_fast", tmp_path / folder / run_flow.STAGE_DIR)
    monkeypatch.setattr(run_flow, "WORK", tmp_path)
    assert run_flow.main(["--reports-only"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == ["violations = 1", "setup_slack_ns = 3.2500", "hold_slack_ns = -0.0421"]


def test_main_fails_on_missing_run(monkeypatch, tmp_path):
    monkeypatch.setattr(run_flow, "WORK", tmp_path)
    assert run_flow.main(["--reports-only"]) != 0
