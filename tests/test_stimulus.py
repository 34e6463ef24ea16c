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


def test_thermometer_bits_of_a_code():
    bits = stimulus.thermometer(0b011101)
    assert [bits[f"m{k}"] for k in range(1, 8)] == [1, 1, 1, 0, 0, 0, 0]
    assert (bits["l2"], bits["l1"], bits["l0"]) == (1, 0, 1)


def test_driver_sources_switch_true_and_complement():
    lines = stimulus.driver_sources([0, 8, 9])
    true1 = next(line for line in lines if line.startswith("vspm1 "))
    complement1 = next(line for line in lines if line.startswith("vsnm1 "))
    true0 = next(line for line in lines if line.startswith("vspl0 "))
    assert true1.startswith("vspm1 spm1s 0 pwl(\n+ 0 {vdd-slave}") and "{1*step+100p} {vdd}" in true1
    assert "{1*step+100p} {vdd-slave}" in complement1
    assert "{2*step+100p} {vdd}" in true0 and "1*step" not in true0
