from pathlib import Path

import pytest

from benches.bist import reference, run

CASES = Path(__file__).parent / "cases"


def bench_case(name, mode):
    return run.parse_bench((CASES / name).read_text(), mode)


def test_clean_logs_give_no_failure():
    for mode in run.MODES:
        clean, faults, sweep, notes = bench_case(f"bist_bench_{mode}.log", mode)
        failures, lines = run.bench_failures(mode, clean, faults, sweep)
        assert failures == 0
        assert not notes
        assert any("reads compared before done: 192 of 192" in line for line in lines) == (mode == 0)


def test_listed_miss_is_printed_and_not_counted():
    clean, faults, sweep, _ = bench_case("bist_bench_1.log", 1)
    failures, lines = run.bench_failures(1, clean, faults, sweep)
    assert failures == 0
    assert any("alias_rows_4_12: missed, listed" in line for line in lines)


def test_misses_mismatches_and_missing_done_are_counted():
    clean, faults, sweep, notes = bench_case("bist_bench_0_missed.log", 0)
    failures, lines = run.bench_failures(0, clean, faults, sweep)
    # three mismatches, an unflagged fault, a fault run with two mismatches and
    # no done, and one read not compared
    assert failures == 3 + 1 + 2 + 1 + 1
    assert len(notes) == 4
    assert any("no_rise_r5_c0: MISSED" in line for line in lines)


@pytest.mark.parametrize("name", ["bist_bench_0_garbled.log", "bist_bench_0_truncated.log"])
def test_garbled_or_truncated_bench_log_fails(name):
    with pytest.raises(run.BenchError):
        bench_case(name, 0)


def test_log_of_the_other_mode_fails():
    with pytest.raises(run.BenchError):
        bench_case("bist_bench_1.log", 0)


def test_missing_fault_result_fails():
    text = (CASES / "bist_bench_0.log").read_text()
    text = "".join(line for line in text.splitlines(True) if not line.startswith("fault no_access_word_13 "))
    clean, faults, sweep, _ = run.parse_bench(text, 0)
    with pytest.raises(run.BenchError):
        run.bench_failures(0, clean, faults, sweep)


def test_reset_log():
    found = run.parse_reset((CASES / "bist_reset_0_view.log").read_text(), 0, "view")
    assert found["unknown_bits"] == 0 and found["edges"] == 792 and found["done"] == 1
    with pytest.raises(run.BenchError):
        run.parse_reset((CASES / "bist_reset_garbled.log").read_text(), 0, "view")
    with pytest.raises(run.BenchError):
        run.parse_reset((CASES / "bist_reset_0_view.log").read_text(), 0, "unknown")
    with pytest.raises(run.BenchError):
        run.parse_reset("", 0, "view")


def test_view_log():
    found, notes = run.parse_view((CASES / "bist_view.log").read_text())
    assert found == {"checks": 53, "errors": 0} and not notes
    with pytest.raises(run.BenchError):
        run.parse_view("view checks 53 errors\n")


def test_reference_counts():
    assert len(reference.commands(False)) == 32 + 4 * 64 + 32 + 64
    assert reference.checkerboard_order()[:8] == [0, 1, 3, 2, 4, 5, 7, 6]


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run.shutil, "which", lambda tool: None)
    assert run.main(["--out", str(tmp_path)]) == 1


def test_failed_compilation_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    for tool in ("iverilog", "vvp"):
        script = tools / tool
        script.write_text("#!/bin/sh\nexit 2\n")
        script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    assert run.main(["--out", str(tmp_path / "run")]) == 1
