from pathlib import Path

import stimulus

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def test_committed_stimuli_match_their_generator(tmp_path):
    stimulus.main(tmp_path)
    written = sorted(path.name for path in tmp_path.glob("stim_*.inc"))
    assert written == sorted(path.name for path in BENCHES.glob("stim_*.inc"))
    for name in written:
        assert (tmp_path / name).read_text() == (BENCHES / name).read_text(), name


def test_data_edges_follow_the_gray_code():
    lines = stimulus.data_sources([0, 1, 3])
    # code 1 sets only bit 0; code 3 (gray 010) clears bit 0 and sets bit 1
    bit0 = next(line for line in lines if line.startswith("vd0 "))
    bit1 = next(line for line in lines if line.startswith("vd1 "))
    assert "{1*per+tlaunch+30p} {vdd*1}" in bit0 and "{2*per+tlaunch+30p} {vdd*0}" in bit0
    assert "{2*per+tlaunch+30p} {vdd*1}" in bit1 and "1*per" not in bit1
