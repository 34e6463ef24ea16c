import pytest

import cross_table


def test_cross_table_reads_the_figures(tmp_path, capsys):
    (tmp_path / "slow_hot-settle.log").write_text(
        "settle slow_hot: outp_cap_ff=280.1, settle_ps=190.5, step_error_rise_lsb=0.31, step_error_fall_lsb=-0.42\n")
    assert cross_table.main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "| slow_hot | settle | settle_ps 190.5, step_error_rise_lsb 0.31, step_error_fall_lsb -0.42 |" in out


def test_cross_table_fails_on_a_run_without_figures(tmp_path, capsys):
    (tmp_path / "fast_cold-decoder.log").write_text("decoder fast_cold: the post of bench decoder exited with 1\n")
    (tmp_path / "fast_cold-trim.log").write_text("trim fast_cold: step_error_pct=4.2, range_low_lsb=-0.91\n")
    assert cross_table.main(tmp_path) == 1
    assert "not measured" in capsys.readouterr().out


def test_cross_table_fails_with_no_runs(tmp_path):
    with pytest.raises(SystemExit):
        cross_table.main(tmp_path)
