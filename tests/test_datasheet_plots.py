import pytest

from measure.datasheet_plots import CORNERS, PlotError, bench_figures, main, row_values


def write_values(run, rows):
    folder = run / "spec"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},ns,schematic" for row, where, value in rows]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


def write_model_log(run, corner, text):
    folder = run / "spec" / "model" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


def test_row_values_per_corner(tmp_path):
    write_values(tmp_path, [("read_access", corner, 1.0 + index) for index, corner in enumerate(CORNERS)]
                 + [("write_flip", "tt", 0.4)])
    values = row_values(tmp_path, "read_access")
    assert values["tt"] == 1.0
    assert values["fn_sp_cold"] == 5.0


def test_row_missing_at_a_corner_fails(tmp_path):
    write_values(tmp_path, [("read_access", corner, 1.0) for corner in CORNERS[:-1]])
    with pytest.raises(PlotError, match="fn_sp_cold"):
        row_values(tmp_path, "read_access")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        row_values(tmp_path, "read_access")


def test_bench_figures_read_signed_and_exponent(tmp_path):
    write_model_log(tmp_path, "tt", "SIGNOFF_CORNER=tt\nbl_diff_model_mv = 265.409\n"
                    "fail_macro_log10_1v60 = -196.3\nsigma = 1e-3\nnot a figure\n")
    figures = bench_figures(tmp_path, "model", "tt")
    assert figures["bl_diff_model_mv"] == 265.409
    assert figures["fail_macro_log10_1v60"] == -196.3
    assert figures["sigma"] == 1e-3
    assert "SIGNOFF_CORNER" not in figures


def test_plots_fail_without_the_model_logs(tmp_path):
    write_values(tmp_path, [("read_access", corner, 1.5) for corner in CORNERS])
    with pytest.raises(SystemExit, match="model"):
        main(["datasheet_plots", str(tmp_path), str(tmp_path)])
