import math
import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.stats import norm

from model import bench, bitline, decks, failure, mismatch, parameters, spice

CASES = Path(__file__).resolve().parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A/libs.tech/combined/continuous"


def constant_read(current, c_bl, c_dl, r_mux, window, vdd=1.8):
    """A read whose cell draws a constant current, with no coupling and no leakage."""
    levels = np.linspace(0, vdd + 0.1, 9)
    wordline_levels = np.linspace(0, vdd, 7)
    cell = bitline.CellTable(levels, wordline_levels, np.full((7, 9), current))
    leakage = bitline.Leakage(levels, np.zeros(9))
    c = np.diag([c_bl, c_dl, c_bl, c_dl, c_bl, c_bl])
    loads = bitline.Loads(np.array([vdd]), c[None], np.array([1 / r_mux]), 1 / r_mux)
    time = np.linspace(0, 2 * window, 50)
    zero = np.zeros(3)
    wordline = bitline.Wordline(time, np.full(50, vdd), np.array([0, 1, 2.0]), zero, zero)
    return bitline.Read(vdd, cell, leakage, loads, wordline, 0.0, window)


def test_constant_current_through_the_mux():
    current, c_bl, c_dl, r_mux, t = 20e-6, 15e-15, 10e-15, 5e3, 500e-12
    read = constant_read(current, c_bl, c_dl, r_mux, t)
    tau = r_mux * c_bl * c_dl / (c_bl + c_dl)
    u = -(current / c_bl) * tau * (1 - math.exp(-t / tau))
    expected_dl = (current * t + c_bl * u) / (c_bl + c_dl)
    expected_bl = expected_dl - u
    v = bitline.develop(read)
    assert 1.8 - v[1] == pytest.approx(expected_dl, rel=1e-4)
    assert 1.8 - v[0] == pytest.approx(expected_bl, rel=1e-4)
    assert bitline.differential(read) == pytest.approx(expected_dl, rel=1e-4)
    # the other column's line has no mux and discharges alone
    assert 1.8 - v[4] == pytest.approx(current * t / c_bl, rel=1e-4)


def test_data_line_lags_its_bitline():
    read = constant_read(20e-6, 15e-15, 10e-15, 5e3, 500e-12)
    v = bitline.develop(read)
    one_node = 20e-6 * 500e-12 / 25e-15
    assert v[0] < v[1]
    assert bitline.differential(read) < one_node


def test_known_gaussian_margin():
    # margins of 60 and 40 mV over 10 mV: a positive offset helps a read of 0
    log0, log1 = failure.log_read_failure(0.05, 0.05, 0.0, 0.0, 0.01, 0.01, 0.0)
    assert math.exp(log0) == pytest.approx(norm.sf(6.0), rel=1e-9)
    assert math.exp(log1) == pytest.approx(norm.sf(4.0), rel=1e-9)


def test_spread_adds_in_quadrature():
    log0, _ = failure.log_read_failure(0.05, 0.05, 0.003, 0.003, 0.0, 0.004, 0.0)
    assert math.exp(log0) == pytest.approx(norm.sf(10.0), rel=1e-9)


def test_macro_with_a_fixed_offset():
    p0, p1 = norm.sf(3.5), norm.sf(2.5)
    expected = 1 - ((1 - p0) * (1 - p1)) ** 256
    log = failure.log_macro_failure(0.03, 0.03, 0.01, 0.01, 0.005, 0.0, 0.0)
    assert math.exp(log) == pytest.approx(expected, rel=1e-9)


def test_macro_over_the_offset_spread():
    dv, sigma_cell, mean, sigma_offset = 0.04, 0.008, 0.002, 0.006

    def amplifier_fails(offset):
        p0 = norm.sf((dv + offset) / sigma_cell)
        p1 = norm.sf((dv - offset) / sigma_cell)
        return (1 - ((1 - p0) * (1 - p1)) ** 32) * norm.pdf(offset, mean, sigma_offset)

    amplifier, _ = quad(amplifier_fails, mean - 12 * sigma_offset, mean + 12 * sigma_offset, points=[dv, -dv])
    expected = 1 - (1 - amplifier) ** 8
    log = failure.log_macro_failure(dv, dv, sigma_cell, sigma_cell, mean, sigma_offset, 0.0)
    assert math.exp(log) == pytest.approx(expected, rel=1e-4)


def test_tiny_probabilities_stay_finite():
    log = failure.log_macro_failure(0.3, 0.3, 0.005, 0.005, 0.003, 0.006, 0.001)
    assert math.isfinite(log) and failure.log10(log) < -100


def test_column_figures():
    text = (CASES / "model_column.log").read_text()
    values = spice.figures(text, ["true_read0", "comp_read1", "bl_diff_mv"])
    assert values["bl_diff_mv"] == pytest.approx(253.177)
    assert values["comp_read1"] == pytest.approx(1.505717)


def test_unparsed_simulator_line_raises():
    text = (CASES / "model_column_garbled.log").read_text()
    with pytest.raises(spice.SimulationError, match="unparsed"):
        spice.figures(text, ["true_read1", "bl_diff_mv"])


def test_missing_figure_raises():
    text = (CASES / "model_column.log").read_text()
    with pytest.raises(spice.SimulationError, match="no value for read_failures"):
        spice.figures(text, ["bl_diff_mv", "read_failures"])


def test_missing_table_raises():
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.table(CASES / "model_no_such_table.txt", 4)


def test_empty_table_raises():
    with pytest.raises(spice.SimulationError, match="0 rows"):
        spice.table(CASES / "model_cells_empty.txt", 4)


def test_nan_in_sweep_raises():
    with pytest.raises(spice.SimulationError, match="unparsed line"):
        spice.table(CASES / "model_cells_nan.txt", 4)


def test_cell_sweep_of_the_wrong_size_raises(tmp_path):
    rows = "\n".join(" ".join(["0.1"] * 10) for _ in range(7))
    (tmp_path / "cells.txt").write_text(rows + "\n")
    with pytest.raises(spice.SimulationError, match="do not fill"):
        parameters.cell_tables(tmp_path / "cells.txt", 1.8)


def test_empty_or_nan_tables_raise():
    with pytest.raises(bitline.ModelInputError):
        bitline.Leakage(np.array([]), np.array([]))
    with pytest.raises(bitline.ModelInputError):
        bitline.CellTable(np.linspace(0, 1, 5), np.linspace(0, 1, 5), np.full((5, 5), np.nan))


def test_empty_read_window_raises():
    read = constant_read(20e-6, 15e-15, 10e-15, 5e3, 500e-12)
    with pytest.raises(bitline.ModelInputError, match="empty"):
        bitline.Read(read.vdd, read.cell, read.leakage, read.loads, read.wordline, 1e-10, 1e-10)


def test_flat_wordline_raises():
    with pytest.raises(bitline.ModelInputError, match="wordline time"):
        bitline.Wordline(np.zeros(10), np.zeros(10), np.array([0, 1.0]), np.zeros(2), np.zeros(2))


def test_header_with_two_supplies_raises():
    text = (CASES / "model_header_two_supplies.spice").read_text()
    with pytest.raises(spice.SimulationError, match="2 '.param vdd' lines"):
        spice.header_at_supply(text, 1.95)


def test_header_at_another_supply():
    text = "* tt\n.temp 25\n.param vdd=1.8\n"
    assert spice.header_at_supply(text, 1.95).splitlines()[-1] == ".param vdd=1.95"


def test_kit_mismatch_at_the_real_sizes():
    header = f".include {KIT}/models_global.spice\n.include {KIT}/models_fet.spice\n"
    # nfet: area term times the geometry factor; pfet: area term alone
    access = 3.356e-3 / math.sqrt(0.42 * 1.0) * (0.064 / 1.0 + 0.992) * (0.245 / 0.42 + 0.965) * (0.056 / 0.42 + 0.999)
    assert mismatch.sigma_vt(header, "sky130_fd_pr__nfet_01v8", 0.42, 1.0) == pytest.approx(access, rel=1e-6)
    latch = 5.856e-3 / math.sqrt(4 * 0.15)
    assert mismatch.sigma_vt(header, "sky130_fd_pr__pfet_01v8", 4, 0.15) == pytest.approx(latch, rel=1e-6)


def test_header_without_the_kit_raises():
    with pytest.raises(spice.SimulationError, match="no models_global.spice"):
        mismatch.sigma_vt(".include /nokit/models_fet.spice\n", "sky130_fd_pr__nfet_01v8", 1, 1)


def test_devices_of_the_schematic_slice():
    root = Path(__file__).resolve().parents[1]
    text = "".join((root / f"spice/{name}.spice").read_text()
                   for name in ("column_slice", "precharge", "column_mux", "sense_amp"))
    devices = mismatch.devices(text, "column_slice", "xslice")
    pair = mismatch.pick(devices, "nfet_01v8", ("dl", "dlb"), channel=("y", "yb"))
    latch = mismatch.pick(devices, "pfet_01v8", ("y", "yb"), channel=("vdd",))
    assert len(pair) == 4 and len(latch) == 2
    assert latch[0].vector.startswith("m.xslice.xsa.")


def test_header_with_mismatch():
    text = "* ss_cold\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.param vdd=1.6\n"
    lines = spice.header_with_mismatch(text, 7).splitlines()
    assert lines == ["* ss_cold", ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".option seed=7", ".param vdd=1.6"]


def test_header_without_a_seed_raises():
    with pytest.raises(spice.SimulationError, match="0 '.option seed' lines"):
        spice.header_with_mismatch(".param MC_MM_SWITCH=0\n.param vdd=1.8\n", 1)
    with pytest.raises(spice.SimulationError, match="2 '.param MC_MM_SWITCH' lines"):
        spice.header_with_mismatch(".param MC_MM_SWITCH=0\n.param mc_mm_switch=1\n.option seed=1\n", 1)
    with pytest.raises(spice.SimulationError, match="not a positive integer"):
        spice.header_with_mismatch(".param MC_MM_SWITCH=0\n.option seed=1\n", 0)


def test_timing_deck_holds_the_loads_before_the_run():
    deck = decks.timing("header.spice", "cells.spice", 1.8, "x", probe=["m.xr15_c0.xpd0.mnfet"],
                        thresholds={"m.xr15_c0.xpd0.mnfet": 0.0125})
    lines = deck.splitlines()
    held = lines.index("alter @m.xr15_c0.xpd0.mnfet[delvto] = 0.0125")
    probed = lines.index("let delvto_0 = @m.xr15_c0.xpd0.mnfet[delvto]")
    assert held < probed < lines.index("run")
    assert {cell for cell, _ in decks.timing_loads()} == {"bitcell", "column_slice", "write_driver", "sa_bias"}


def write_timing_run(folder, rise_ps, sae_ps):
    """A timing run's wordline file and log, on a 10 ps grid: both wordline pulses step
    up rise_ps after their clock edge, and sae follows the edge by sae_ps."""
    rows = []
    for ps in range(0, 9001, 10):
        level = 1.8 if any(edge + rise_ps <= ps <= edge + rise_ps + 2000 for edge in (2500, 7500)) else 0.0
        rows.append(f"{ps}e-12 {level} {ps}e-12 0")
    (folder / "wordline.txt").write_text("\n".join(rows) + "\n")
    return f"t_sae_read0 = {2500 + sae_ps}e-12\nt_sae_read1 = {7500 + sae_ps}e-12\n"


def test_retimed_read_follows_its_own_wordline(tmp_path):
    read = constant_read(20e-6, 15e-15, 10e-15, 5e3, 500e-12)
    time = np.linspace(0, 9e-9, 901)
    wave = bitline.Wordline(time, np.zeros(901), np.array([0, 1, 2.0]), np.zeros(3), np.zeros(3))
    reads = {name: replace(read, wordline=wave, t_start=0.0, t_sae=1e-9) for name in decks.READS}
    log = write_timing_run(tmp_path, 200, 700)
    moved = parameters.retimed(reads, tmp_path / "wordline.txt", log)
    # the window opens at the last point before the rise and closes at sae, 510 ps later
    assert moved["read0"].t_start == pytest.approx(2.69e-9)
    assert moved["read1"].t_sae == pytest.approx(8.2e-9)
    assert moved["read0"].cell is read.cell and moved["read0"].loads is read.loads
    longer = bitline.differential(constant_read(20e-6, 15e-15, 10e-15, 5e3, 510e-12))
    assert bitline.differential(moved["read1"]) == pytest.approx(longer, rel=1e-4)


def test_garbled_timing_sample_raises(tmp_path):
    read = constant_read(20e-6, 15e-15, 10e-15, 5e3, 500e-12)
    log = write_timing_run(tmp_path, 200, 700)
    path = tmp_path / "wordline.txt"
    path.write_text(path.read_text().replace("0.0 ", "nan ", 1))
    with pytest.raises(spice.SimulationError, match="unparsed line"):
        parameters.retimed({name: read for name in decks.READS}, path, log)
    write_timing_run(tmp_path, 200, 700)
    with pytest.raises(spice.SimulationError, match="no value for t_sae_read1"):
        parameters.retimed({name: read for name in decks.READS}, path, log.splitlines()[0])


def test_thresholds_of_the_loads():
    log = "delvto_0 = 0.0353359\ndelvto_1 = -1.78081e-02\n"
    assert parameters.thresholds(log, ["m.a", "m.b"]) == {"m.a": 0.0353359, "m.b": -0.0178081}
    with pytest.raises(spice.SimulationError, match="no value for delvto_2"):
        parameters.thresholds(log, ["m.a", "m.b", "m.c"])


def test_sample_sigma():
    assert bench.sample_sigma([1.0, 2.0, 3.0, 4.0], "test") == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(spice.SimulationError, match="no mismatch was drawn"):
        bench.sample_sigma([0.25, 0.25, 0.25], "test")
    with pytest.raises(spice.SimulationError, match="at least 2"):
        bench.sample_sigma([0.25], "test")
    with pytest.raises(spice.SimulationError, match="not finite"):
        bench.sample_sigma([0.25, np.nan], "test")


def test_timing_adds_in_quadrature_per_read():
    log0, log1 = failure.log_read_failure(0.05, 0.06, 0.003, 0.003, 0.0, 0.0, 0.0, 0.004, 0.0)
    assert math.exp(log0) == pytest.approx(norm.sf(10.0), rel=1e-9)
    assert math.exp(log1) == pytest.approx(norm.sf(20.0), rel=1e-9)


def test_macro_over_a_shared_timing_shift():
    dv0, dv1, sigma_cell, offset, timing0, timing1 = 0.04, 0.035, 0.01, 0.005, 0.008, 0.006

    def macro_fails(z):
        p0 = norm.sf((dv0 + timing0 * z + offset) / sigma_cell)
        p1 = norm.sf((dv1 + timing1 * z - offset) / sigma_cell)
        return (1 - ((1 - p0) * (1 - p1)) ** 256) * norm.pdf(z)

    expected, _ = quad(macro_fails, -12, 12, points=[-5, -3, 0], limit=200)
    log = failure.log_macro_failure(dv0, dv1, sigma_cell, sigma_cell, offset, 0.0, 0.0, timing0, timing1)
    assert math.exp(log) == pytest.approx(expected, rel=1e-4)
    # one draw for the macro fails it less often than a draw for every read
    independent = failure.log_macro_failure(dv0, dv1, math.hypot(sigma_cell, timing0), math.hypot(sigma_cell, timing1),
                                            offset, 0.0, 0.0)
    assert log < independent


def test_negative_timing_sigma_raises():
    with pytest.raises(ValueError, match="sigma_timing is negative"):
        failure.log_macro_failure(0.3, 0.3, 0.005, 0.005, 0.0, 0.006, 0.001, -0.001, 0.002)


def test_paused_run_is_not_a_failure():
    assert spice.failure(["doAnalyses: pause requested", "", "run simulation interrupted"]) is None
    # the pause of a run whose operating point needed gmin stepping
    assert spice.failure(["Note: Dynamic gmin stepping completed",
                          "doAnalyses: Too many iterations without convergence", "",
                          "run simulation interrupted"]) is None
    assert spice.failure(["doAnalyses: pause requested", "", "simulation interrupted",
                          "doAnalyses: TRAN:  Timestep too small; time = 2e-09", "",
                          "tran simulation(s) aborted"]) is not None
    assert spice.failure(["doAnalyses: Too many iterations without convergence"]) is not None


def timing_run_end(tmp_path, sae_edges):
    """Where the model's timing run stops, on an sae of known edges at 1.8 V."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    points = [(0.0, 0.0)]
    for rise, fall in sae_edges:
        points += [(rise, 0.0), (rise + 0.1, 1.8), (fall, 1.8), (fall + 0.1, 0.0)]
    wave = " ".join(f"{t:g}n {v:g}" for t, v in points)
    lines = ["timing run end on known edges", f"vsae sae 0 pwl({wave})", "rsae sae 0 1meg",
             f".tran 10p {decks.TIMING_STOP:g} 0 {decks.TIMING_STEP:g}", ".control",
             *decks.run_until_sae_rises(),
             "let t_end = time[length(time) - 1]",
             'echo "t_end = $&t_end"', ".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120, env=os.environ | {"OMP_NUM_THREADS": "1"})
    found = re.findall(r"^t_end = (\S+)$", run.stdout, re.MULTILINE)
    assert found, run.stdout + run.stderr
    return float(found[-1]), run.stdout + run.stderr


def test_timing_run_ends_once_the_second_sae_has_risen(tmp_path):
    # sae passes 1.2 V two thirds of the way up its 100 ps edge from 7.0 ns
    end, log = timing_run_end(tmp_path, [(2.0, 2.5), (7.0, 7.5)])
    assert 7.06e-9 < end < 7.1e-9, log
    assert spice.failure(log.splitlines()) is None, log


def test_timing_run_goes_to_its_stop_without_a_second_sae(tmp_path):
    end, log = timing_run_end(tmp_path, [(2.0, 2.5)])
    assert end == pytest.approx(decks.TIMING_STOP, rel=1e-6), log
