import pytest

from measure import mismatch_stats


def sample(root, condition, number, **figures):
    folder = root / "spec" / "column" / f"{condition}_sample_{number}"
    folder.mkdir(parents=True)
    text = "".join(f"{name} = {value}\n" for name, value in figures.items())
    (folder / "run.log").write_text("No. of Data Rows : 556\n" + text)


def test_known_samples(tmp_path):
    for number, (diff, margin) in enumerate([(200, 500), (210, 520), (220, 540)], start=1):
        sample(tmp_path, "ss_cold temp=85", number, bl_diff_mv=diff, sense_margin_ps=margin)
    sample(tmp_path, "tt", 1, bl_diff_mv=150, sense_margin_ps=300)
    sample(tmp_path, "tt", 2, bl_diff_mv=150, sense_margin_ps=300)
    values, errors = mismatch_stats.collect(tmp_path)
    assert not errors
    rows = {(row[1], row[2]): row for row in mismatch_stats.rows(values)}
    _, _, _, count, mean, sigma, least, greatest, floor, distance = rows[("ss_cold temp=85", "sense_margin_ps")]
    assert (count, least, greatest, floor) == (3, 500, 540, 100)
    assert mean == pytest.approx(520)
    assert sigma == pytest.approx(20)
    assert distance == pytest.approx(21)
    # samples that do not differ have no distance to print
    assert rows[("tt", "bl_diff_mv")][-1] is None


def test_missing_figure_fails(tmp_path, capsys):
    sample(tmp_path, "tt", 1, bl_diff_mv=150, sense_margin_ps=300)
    sample(tmp_path, "tt", 2, bl_diff_mv=150)
    assert mismatch_stats.main(["", str(tmp_path)]) == 1
    assert "tt_sample_2/run.log: 0 lines 'sense_margin_ps = ...'" in capsys.readouterr().err


def test_figure_that_is_not_a_number_fails(tmp_path, capsys):
    sample(tmp_path, "tt", 1, bl_diff_mv="nan", sense_margin_ps=300)
    assert mismatch_stats.main(["", str(tmp_path)]) == 1


def test_no_samples_fails(tmp_path, capsys):
    (tmp_path / "spec" / "column" / "tt").mkdir(parents=True)
    assert mismatch_stats.main(["", str(tmp_path)]) == 1
    assert "no mismatch samples" in capsys.readouterr().err
