from measure import cpu_times


def write_log(root, bench, run, text):
    folder = root / "eldcol" / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_sums_every_analysis_of_a_run(tmp_path, capsys):
    write_log(tmp_path, "offset", "tt", "Total analysis time (seconds) = 0.25\n"
                                        "Total analysis time (seconds) = 0.75\n")
    write_log(tmp_path, "array", "tt", "Total analysis time (seconds) = 400\n")
    write_log(tmp_path, "array", "ss_cold", "Total analysis time (seconds) = 500\n")
    times, missing = cpu_times.collect(tmp_path)
    assert times["eldcol offset"] == [1.0]
    assert sorted(times["eldcol array"]) == [400.0, 500.0]
    assert not missing
    assert cpu_times.main(["cpu_times", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "eldcol array" in out and "900.0" in out and "500.0" in out


def test_run_without_a_time_is_listed(tmp_path, capsys):
    write_log(tmp_path, "column", "tt", "Simulation interrupted due to error\n")
    times, missing = cpu_times.collect(tmp_path)
    assert missing["eldcol column"] == 1
    cpu_times.main(["cpu_times", str(tmp_path)])
    assert "1 runs printed no time" in capsys.readouterr().out


def test_no_logs_fails(tmp_path):
    assert cpu_times.main(["cpu_times", str(tmp_path)]) == 1


def test_command_bench_reports_its_own_time(tmp_path):
    folder = tmp_path / "eldcol" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("bl_diff_mv = 265\ncpu time: 52.5 s, model and simulations\n")
    quiet = tmp_path / "eldcol" / "spec" / "flow" / "tt"
    quiet.mkdir(parents=True)
    (quiet / "command.log").write_text("violations = 0\n")
    times, missing = cpu_times.collect(tmp_path)
    assert times["eldcol model"] == [52.5]
    assert missing["eldcol flow"] == 1
