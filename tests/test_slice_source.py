from measure.slice_source import MARK, main


def write_run(root, bench, corner, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(text)


def test_every_slice_bench_extracted_passes(tmp_path):
    write_run(tmp_path, "array", "tt", MARK + "\n.subckt column_slice a b\n.ends\n")
    write_run(tmp_path, "noise", "tt", ".subckt sense_amp a b\n.ends\n")
    assert main(["slice_source", str(tmp_path)]) == 0


def test_slice_bench_on_schematic_fails(tmp_path):
    write_run(tmp_path, "array", "tt", MARK + "\n")
    write_run(tmp_path, "array", "ss_cold", ".subckt column_slice a b\nxpre0 a b precharge\n.ends\n")
    assert main(["slice_source", str(tmp_path)]) == 1


def test_amplifier_bench_with_the_slice_fails(tmp_path):
    write_run(tmp_path, "headroom", "tt", MARK + "\n")
    assert main(["slice_source", str(tmp_path)]) == 1


def test_no_runs_fails(tmp_path):
    assert main(["slice_source", str(tmp_path)]) == 1


def test_logic_bench_without_circuit_passes(tmp_path):
    write_run(tmp_path, "array", "tt", MARK + "\n.subckt column_slice a b\n.ends\n")
    write_run(tmp_path, "bist", "tt", "* The cells of bench bist\n")
    assert main(["slice_source", str(tmp_path)]) == 0


def test_model_bench_on_schematic_fails(tmp_path):
    write_run(tmp_path, "model", "tt", ".subckt column_slice a b\nxpre0 a b precharge\n.ends\n")
    assert main(["slice_source", str(tmp_path)]) == 1
