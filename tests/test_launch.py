import pytest

import launch_table


def write_runs(folder, corner, wrong):
    for launch, codes in wrong.items():
        (folder / f"{corner}-{launch}.log").write_text(
            f"convert {corner} fclk=4000000000.0 tlaunch={launch}e-12: wrong_codes={codes}, off_line_codes=0, "
            f"max_error_lsb=0.31, fullscale_ma=9.83, latency_periods=1\nrow convert, met\n")


def test_launch_table_finds_each_window_and_the_common_centre(tmp_path, capsys):
    write_runs(tmp_path, "typical", {58: 2, 68: 0, 78: 0, 88: 0, 98: 0, 108: 0, 118: 0, 128: 0, 138: 0, 148: 0,
                                     158: 0, 168: 0, 178: 0, 188: 0, 198: 1})
    write_runs(tmp_path, "slow", {88: 64, 98: 0, 108: 0, 118: 0, 128: 0, 138: 0, 148: 0, 158: 0, 168: 1})
    assert launch_table.main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "| typical | 58 | 68 | 188 | 198 |" in out
    assert "| slow | 88 | 98 | 158 | 168 |" in out
    assert "| 88 | slow | 64 | 0.31 | 9.83 |" in out
    assert "Common window 98 to 158 ps, centre 128 ps, 30 ps to spare either way." in out


def test_launch_table_fails_without_a_failing_launch_on_each_side(tmp_path, capsys):
    write_runs(tmp_path, "fast", {118: 0, 128: 0, 138: 3})
    assert launch_table.main(tmp_path) == 1
    assert "no failing launch on the early side" in capsys.readouterr().out


def test_launch_table_fails_on_a_run_that_measured_nothing(tmp_path, capsys):
    write_runs(tmp_path, "slow", {118: 5, 128: 0, 138: 2})
    (tmp_path / "slow-148.log").write_text("convert slow: the post of bench convert exited with 1\n")
    assert launch_table.main(tmp_path) == 1
    assert "the run at 148 ps measured nothing" in capsys.readouterr().out


def test_launch_table_fails_with_no_runs(tmp_path):
    with pytest.raises(SystemExit):
        launch_table.main(tmp_path)


def test_launch_table_takes_an_unreadable_output_as_a_failing_launch(tmp_path, capsys):
    write_runs(tmp_path, "typical", {68: 0, 78: 0, 88: 1})
    (tmp_path / "typical-58.log").write_text(
        "convert typical fclk=4000000000.0 tlaunch=5.8e-11: the post of bench convert exited with 1: error: the output "
        "fits no pairing with the stimulus: at best 2.04 LSB rms, 6.2 LSB worst; see build/launch/post.log\n")
    assert launch_table.main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "| 58 | typical | not read: the output fits no pairing with the stimulus: at best 2.04 LSB rms, 6.2 LSB worst | | |" in out
    assert "| typical | 58 | 68 | 78 | 88 |" in out
