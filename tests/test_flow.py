import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

VARIANT = Path("sky130hd") / "eldcol_bist" / "base"
PLACES = {
    "flow_route.log": Path("logs") / VARIANT / "5_2_route.log",
    "flow_final.sdc": Path("results") / VARIANT / "6_final.sdc",
    "flow_corner_slack.rpt": Path("reports") / VARIANT / "6_corner_slack.rpt",
    "flow_metrics.json": Path("logs") / VARIANT / "6_report.json",
}


def case(name):
    return (CASES / name).read_text()


@pytest.fixture
def folder(tmp_path):
    for name, place in PLACES.items():
        (tmp_path / place).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, tmp_path / place)
    return tmp_path


# route log

def test_clean_route():
    assert run.route_violations(case("flow_route.log")) == 0


def test_last_route_and_antenna_counts_add():
    assert run.route_violations(case("flow_route_dirty.log")) == 3


def test_antenna_check_before_last_route_fails():
    log = case("flow_route.log")
    antenna = "[INFO ANT-0002] Found 0 net violations.\n"
    moved = antenna + log.replace(antenna, "")
    with pytest.raises(run.FlowError):
        run.route_violations(moved)


@pytest.mark.parametrize("lost", ["[INFO DRT-0199]", "[INFO ANT-0002]"])
def test_missing_count_fails(lost):
    log = "".join(line for line in case("flow_route.log").splitlines(keepends=True) if not line.startswith(lost))
    with pytest.raises(run.FlowError):
        run.route_violations(log)


def test_garbled_count_fails():
    log = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(run.FlowError):
        run.route_violations(log)


# corner slack

def test_worse_corner_listed_first_or_second():
    assert run.corner_slacks(case("flow_corner_slack.rpt")) == {"setup": -0.5312, "hold": 0.1402}
    assert run.corner_slacks(case("flow_corner_slack_fast_first.rpt")) == {"setup": 0.2466, "hold": 0.0815}


def test_garbled_slack_fails():
    with pytest.raises(run.FlowError):
        run.corner_slacks(case("flow_corner_slack_garbled.rpt"))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("fast hold 0.1402\n", ""),
    lambda text: text.replace("corner check slack_ns\n", ""),
    lambda text: text.replace("slow setup -0.5312", "slow setup 1000000000000000019884624838656.0000"),
    lambda text: text.replace("fast setup 0.1875", "fast setup nan"),
    lambda text: text + "slow setup 0.3000\n",
    lambda text: text + "typical setup 0.3000\n",
    lambda text: "",
])
def test_incomplete_corner_report_fails(edit):
    with pytest.raises(run.FlowError):
        run.corner_slacks(edit(case("flow_corner_slack.rpt")))


# whole run folder

def test_figures(folder):
    assert run.figures(folder) == {"violations": 0, "setup_slack_ns": -0.5312, "hold_slack_ns": 0.1402}


@pytest.mark.parametrize("place", PLACES.values())
def test_missing_report_fails(folder, place):
    (folder / place).unlink()
    with pytest.raises(run.FlowError):
        run.figures(folder)


def test_missing_derate_fails(folder):
    sdc = folder / PLACES["flow_final.sdc"]
    sdc.write_text(sdc.read_text().replace("set_timing_derate -early 0.9500\n", ""))
    with pytest.raises(run.FlowError):
        run.figures(folder)


def test_disagreeing_final_report_fails(folder):
    metrics = folder / PLACES["flow_metrics.json"]
    metrics.write_text(metrics.read_text().replace("-0.531247", "-0.4100"))
    with pytest.raises(run.FlowError):
        run.figures(folder)


def test_garbled_metrics_fail(folder):
    metrics = folder / PLACES["flow_metrics.json"]
    metrics.write_text(metrics.read_text()[:40])
    with pytest.raises(run.FlowError):
        run.figures(folder)


def test_run_folder_in_the_repository_outside_build_fails():
    with pytest.raises(run.FlowError):
        run.run_folder([str(ROOT / "flow")])


def test_run_folder_under_build():
    hand = ROOT / "build" / "work" / "flow" / "hand"
    assert run.run_folder([str(hand)]) == hand


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert run.main([str(tmp_path / "run")]) != 0
    assert capsys.readouterr().out == ""
