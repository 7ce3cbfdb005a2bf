"""Logic bench runner tests"""

import importlib.util
import stat
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "tb" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def read_case(name):
    return (CASES / name).read_text()


def test_passing_bench():
    figures = logic.parse_figures(read_case("pass.txt"))
    assert figures == {"failures": 0, "unknown_outputs": 0, "calibration_clocks": 62}


def test_failing_bench():
    figures = logic.parse_figures(read_case("failing.txt"))
    assert figures == {"failures": 3, "unknown_outputs": 11, "calibration_clocks": 66}


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt", "negative.txt", "twice.txt", "empty.txt"])
def test_bad_output_raises(name):
    with pytest.raises(logic.BenchError):
        logic.parse_figures(read_case(name))


# fake tools on PATH
def install_tools(folder, case, vvp_status=0, with_iverilog=True):
    folder.mkdir(parents=True, exist_ok=True)
    tools = {"vvp": f"#!/bin/sh\n/bin/cat '{CASES / case}'\nexit {vvp_status}\n"}
    if with_iverilog:
        tools["iverilog"] = "#!/bin/sh\nexit 0\n"
    for name, text in tools.items():
        path = folder / name
        path.write_text(text)
        path.chmod(path.stat().st_mode | stat.S_IEXEC)


def run_main(monkeypatch, tmp_path, case, **options):
    install_tools(tmp_path / "bin", case, **options)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    return logic.main()


def test_main_reports_figures(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, "failing.txt") == 0
    lines = capsys.readouterr().out.splitlines()
    figure_lines = [line for line in lines if " = " in line and not line.startswith(" ")]
    assert figure_lines == ["failures = 3", "unknown_outputs = 11", "calibration_clocks = 66"]


def test_main_fails_on_crash(monkeypatch, tmp_path):
    assert run_main(monkeypatch, tmp_path, "pass.txt", vvp_status=1) != 0


def test_main_fails_on_unparsed_output(monkeypatch, tmp_path):
    assert run_main(monkeypatch, tmp_path, "garbled.txt") != 0


def test_main_fails_without_iverilog(monkeypatch, tmp_path):
    assert run_main(monkeypatch, tmp_path, "pass.txt", with_iverilog=False) != 0
