import math
from pathlib import Path

import numpy as np
import pytest

import codes
import common
import convert
import decoder
import inl
import settle
import sfdr
from dac import (MeasureError, crossings, endpoint_linearity, glitch_impulse, glitch_impulse_periodic, load_wrdata,
                 settling_time, settling_time_periodic,
                 spectrum_figures, worst)

CASES = Path(__file__).parent / "cases"


def test_gray_round_trip_and_neighbours():
    for code in range(64):
        assert codes.binary(codes.gray(code)) == code
    for code in range(63):
        assert bin(codes.gray(code) ^ codes.gray(code + 1)).count("1") == 1


def test_convert_order_visits_every_code_once():
    assert sorted(codes.convert_order()) == list(range(64))
    assert codes.convert_order() != list(range(64))


def test_tone_is_full_scale():
    tone = codes.tone(53, 128)
    assert min(tone) == 0 and max(tone) == 63


def test_endpoint_linearity_known_error():
    levels = 0.01 * np.arange(64)
    levels[20] += 0.3 * 0.01
    inl, dnl, lsb = endpoint_linearity(levels)
    assert lsb == pytest.approx(0.01)
    assert inl[20] == pytest.approx(0.3)
    assert dnl[19] == pytest.approx(0.3) and dnl[20] == pytest.approx(-0.3)
    assert np.abs(np.delete(inl, 20)).max() < 1e-9


def test_endpoint_linearity_falling_levels_keep_sign():
    levels = -0.01 * np.arange(64)
    levels[5] -= 0.2 * 0.01
    inl, _, lsb = endpoint_linearity(levels)
    assert lsb == pytest.approx(-0.01)
    assert inl[5] == pytest.approx(0.2)


def test_endpoint_linearity_needs_distinct_ends():
    with pytest.raises(MeasureError):
        endpoint_linearity(np.zeros(64))


@pytest.mark.parametrize("values", [[0.1, -0.4, 0.3], [0.3, -0.4, 0.1], [-0.4, 0.3, 0.1]])
def test_worst_picks_largest_magnitude_in_any_order(values):
    value, index = worst(values)
    assert value == -0.4 and values[index] == -0.4


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])


def test_crossings_direction():
    time = np.linspace(0, 4e-9, 401)
    value = np.sin(2 * np.pi * 1e9 * time)
    rising = crossings(time, value, 0.5, rising=True)
    falling = crossings(time, value, 0.5, rising=False)
    assert rising[0] == pytest.approx(1 / 12 * 1e-9, abs=2e-12)
    assert falling[0] == pytest.approx(5 / 12 * 1e-9, abs=2e-12)


def step_with_bump(area, direction=1.0):
    time = np.linspace(0, 200e-12, 2001)
    ideal = np.where(time < 100e-12, 0.0, 0.1 * direction)
    # triangle of 20 ps base after the step
    bump = np.interp(time, [110e-12, 120e-12, 130e-12], [0, 2 * area / 20e-12, 0], left=0, right=0)
    return time, ideal + bump


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_glitch_impulse_known_area(direction):
    time, value = step_with_bump(1e-12, direction)
    impulse = glitch_impulse(time, value, 0, 200e-12, 0.0, 0.1 * direction)
    assert impulse == pytest.approx(1e-12, rel=0.02)


def test_glitch_impulse_sign_of_a_dip():
    time, value = step_with_bump(-0.5e-12)
    assert glitch_impulse(time, value, 0, 200e-12, 0.0, 0.1) == pytest.approx(-0.5e-12, rel=0.02)


def test_glitch_impulse_needs_a_step():
    time = np.linspace(0, 1e-10, 100)
    with pytest.raises(MeasureError):
        glitch_impulse(time, np.zeros(100), 0, 1e-10, 0.0, 0.1)


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_settling_time_of_an_exponential(direction):
    tau = 15e-12
    time = np.linspace(0, 400e-12, 40001)
    value = direction * 0.5 * (1 - np.exp(-np.clip(time - 50e-12, 0, None) / tau))
    band = 0.5 / 126
    expected = 50e-12 + tau * math.log(0.5 / band)
    assert settling_time(time, value, 0.0, direction * 0.5, band) == pytest.approx(expected, rel=0.005)


def test_settling_time_unsettled_record_fails():
    time = np.linspace(0, 100e-12, 101)
    value = np.where(time < 99e-12, 0.0, 1.0)
    with pytest.raises(MeasureError):
        settling_time(time, value, 0.0, 0.0, 0.01)


def test_spectrum_of_a_known_harmonic():
    n = np.arange(128)
    samples = np.sin(2 * np.pi * 53 * n / 128) + 0.01 * np.sin(2 * np.pi * 3 * 53 * n / 128 + 0.3)
    sfdr, sndr = spectrum_figures(samples, 53)
    assert sfdr == pytest.approx(40.0, abs=0.01)
    assert sndr == pytest.approx(40.0, abs=0.01)


def test_spectrum_picks_the_larger_of_two_spurs():
    n = np.arange(128)
    for first, second in ((0.01, 0.002), (0.002, 0.01)):
        samples = np.sin(2 * np.pi * 13 * n / 128) + first * np.sin(2 * np.pi * 26 * n / 128) + second * np.sin(2 * np.pi * 39 * n / 128)
        sfdr, _ = spectrum_figures(samples, 13)
        assert sfdr == pytest.approx(40.0, abs=0.01)


def test_spectrum_on_a_grid_counts_only_the_first_zone():
    t = np.arange(128 * 16) / 16
    samples = np.sin(2 * np.pi * 53 * t / 128) + 0.1 * np.sin(2 * np.pi * 200 * t / 128) + 0.001 * np.sin(2 * np.pi * 30 * t / 128)
    sfdr, _ = spectrum_figures(samples, 53, bins=64)
    assert sfdr == pytest.approx(60.0, abs=0.01)


def test_spectrum_refuses_incoherent_record():
    with pytest.raises(MeasureError):
        spectrum_figures(np.ones(128), 64)
    with pytest.raises(MeasureError):
        spectrum_figures(np.sin(np.arange(128)), 32)


@pytest.mark.parametrize("name", ["missing.dat", "empty.dat", "garbled.dat", "short_row.dat"])
def test_bad_records_fail(name):
    with pytest.raises(MeasureError):
        load_wrdata(CASES / name, ["v(outp)"])


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text(" time v(outp)\n 0 1\n 1e-12 1\n")
    with pytest.raises(MeasureError):
        load_wrdata(path, ["v(outn)"])


def ideal_levels(full_scale_a=10e-3, load=25.0):
    return (np.arange(64) - 31.5) * 2 * load * full_scale_a / 63


CODES = np.arange(64)


def test_convert_counts_nothing_on_an_ideal_dac():
    figures = convert.wrong_codes(CODES, ideal_levels(), 25.0)
    assert figures["wrong_codes"] == 0 and figures["max_error_lsb"] < 1e-9
    assert figures["fullscale_ma"] == pytest.approx(10.0)


def test_convert_counts_a_code_off_by_more_than_half_an_lsb():
    levels = ideal_levels()
    lsb = levels[1] - levels[0]
    levels[40] += 0.6 * lsb
    levels[41] += 0.4 * lsb
    assert convert.wrong_codes(CODES, levels, 25.0)["wrong_codes"] == 1


def test_convert_counts_a_code_once_however_many_of_its_readings_miss():
    codes = np.concatenate([CODES, CODES, CODES[::-1]])
    levels = ideal_levels()[codes]
    lsb = ideal_levels()[1] - ideal_levels()[0]
    levels[64 + 5] -= 0.95 * lsb
    levels[64 + 13] -= 0.45 * lsb
    levels[128 + 63 - 5] -= 0.6 * lsb
    figures = convert.wrong_codes(codes, levels, 25.0)
    assert figures["wrong_codes"] == 1 and figures["off_line_words"] == 2
    assert figures["max_error_lsb"] == pytest.approx(0.95)


def test_convert_line_runs_through_the_first_readings_of_the_end_codes():
    codes = np.concatenate([CODES[::-1], CODES, CODES[::-1]])
    levels = ideal_levels()[codes]
    lsb = ideal_levels()[1] - ideal_levels()[0]
    levels[64] += 0.3 * lsb
    levels[127] -= 0.3 * lsb
    levels[128] += 0.2 * lsb
    figures = convert.wrong_codes(codes, levels, 25.0)
    assert figures["wrong_codes"] == 0 and figures["max_error_lsb"] == pytest.approx(0.3)
    assert figures["fullscale_ma"] == pytest.approx(10.0)
    assert figures["fullscale_mean_ma"] == pytest.approx(10.0 * (1 - 0.4 / 63 / 3))

    levels[0] += 3 * lsb
    figures = convert.wrong_codes(codes, levels, 25.0)
    assert figures["fullscale_ma"] == pytest.approx(10.0 * 66 / 63)
    assert figures["max_error_lsb"] == pytest.approx(3.3 * 63 / 66)


def test_convert_refuses_readings_without_an_end_code():
    with pytest.raises(MeasureError, match="no code 0"):
        convert.wrong_codes(CODES[1:], ideal_levels()[1:], 25.0)


def test_convert_fails_every_code_at_eight_milliamperes():
    assert convert.wrong_codes(CODES, ideal_levels(8e-3), 25.0)["wrong_codes"] == 64


def test_convert_fails_every_code_with_outputs_exchanged():
    assert convert.wrong_codes(CODES, -ideal_levels(), 25.0)["wrong_codes"] == 64


PERIOD = 250e-12
SUPPLY = 1.2


def clocked_record(folder, name, sequence, levels, periods, start=0, insertion=430e-12, latency=1, tau=15e-12,
                   missing=None, misread=None):
    """A bench record in which the flip-flop clock follows pin edge n + start on, and the output settles
    exponentially to the word launched latency periods before each edge. misread maps a word to the code that
    the output takes in its place."""
    time = np.arange(0, periods * PERIOD, 2e-12)
    pins = np.arange(start, periods)
    edges = pins * PERIOD + common.PIN_EDGE + insertion
    keep = (edges < time[-1] - PERIOD) & (pins != missing)
    pins, edges = pins[keep], edges[keep]

    # the clock ramps 20 ps each way, so its crossing of half the supply falls exactly on the edge
    corners = np.ravel([[edge - 10e-12, edge + 10e-12, edge + PERIOD / 2 - 10e-12, edge + PERIOD / 2 + 10e-12]
                        for edge in edges])
    clock = np.interp(time, corners, np.tile([0.0, SUPPLY, SUPPLY, 0.0], edges.size), left=0.0, right=0.0)

    output = np.full(time.size, levels[sequence[0]])
    for index, (pin, edge) in enumerate(zip(pins, edges)):
        word = min(max(pin - latency, 0), len(sequence) - 1)
        after = time >= edge
        if index + 1 < edges.size:
            after &= time < edges[index + 1]
        begin = np.interp(edge, time, output)
        target = levels[(misread or {}).get(word, sequence[word])]
        output[after] = target + (begin - target) * np.exp(-(time[after] - edge) / tau)
        output[time >= (edges[index + 1] if index + 1 < edges.size else time[-1])] = output[after][-1]

    columns = {"time": time, "v(outp)": 1.0 - output / 2, "v(outn)": 1.0 + output / 2,
               "v(vdd)": np.full(time.size, SUPPLY), "v(xdut.ckm1)": clock,
               "v(replica)": np.full(time.size, SUPPLY - 0.25), "i(virep)": np.full(time.size, 5e-3)}
    rows = np.column_stack(list(columns.values()))
    np.savetxt(folder / name, rows, header=" ".join(columns), comments="", fmt="%.12g")


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FCLK", str(1 / PERIOD))
    return tmp_path


CONVERT_PERIODS = len(codes.SEQUENCES["convert"]) + 4


@pytest.mark.parametrize("start", [0, 1, 2])
def test_convert_reads_codes_however_late_the_clock_starts(run, start):
    levels = ideal_levels()
    lsb = levels[1] - levels[0]
    levels[20] += 0.3 * lsb
    levels[45] -= 0.7 * lsb
    clocked_record(run, "convert.dat", codes.SEQUENCES["convert"], levels, CONVERT_PERIODS, start=start)
    figures = convert.measure()
    assert figures["wrong_codes"] == 1 and figures["off_line_codes"] == 1
    assert figures["max_error_lsb"] == pytest.approx(0.7, abs=1e-3)
    assert figures["fullscale_ma"] == pytest.approx(10.0, abs=1e-3)
    assert figures["latency_periods"] == 1
    assert figures["insertion_ps"] == pytest.approx(430.0, abs=0.5)
    assert figures["clock_start_periods"] == start


def test_convert_finds_a_longer_latency(run):
    clocked_record(run, "convert.dat", codes.SEQUENCES["convert"], ideal_levels(), CONVERT_PERIODS, latency=3, insertion=300e-12)
    figures = convert.measure()
    assert figures["wrong_codes"] == 0
    assert figures["latency_periods"] == 3 and figures["clock_start_periods"] == 0
    assert figures["insertion_ps"] == pytest.approx(300.0, abs=0.5)


def test_convert_counts_a_ramp_word_read_as_its_neighbour(run):
    # code 5 read as 4 on the way up only, as when a decoder output is left a runt by the word before
    sequence = codes.SEQUENCES["convert"]
    word = len(codes.CONVERT["warmup"]) + 64 + 5
    assert sequence[word - 1:word + 1] == [4, 5]
    clocked_record(run, "convert.dat", sequence, ideal_levels(), CONVERT_PERIODS, start=2, misread={word: 4})
    figures = convert.measure()
    assert figures["wrong_codes"] == 1 and figures["off_line_codes"] == 1 and figures["off_line_words"] == 1
    assert figures["max_error_lsb"] == pytest.approx(1.0, abs=1e-3)


def test_convert_counts_a_wrong_parity_as_wrong_codes(run):
    # the decoder_slip fault inverts the binary cell of one unit for every word
    levels = ideal_levels()[np.arange(64) ^ 1]
    clocked_record(run, "convert.dat", codes.SEQUENCES["convert"], levels, CONVERT_PERIODS, start=2)
    figures = convert.measure()
    assert figures["off_line_codes"] > 32 and figures["wrong_codes"] == 64
    assert figures["fit_rms_lsb"] == pytest.approx(1.0, abs=0.01)


def test_convert_counts_every_code_with_outputs_exchanged(run):
    clocked_record(run, "convert.dat", codes.SEQUENCES["convert"], -ideal_levels(), CONVERT_PERIODS, start=2)
    figures = convert.measure()
    assert figures["wrong_codes"] == 64 and figures["fullscale_ma"] == pytest.approx(-10.0, abs=1e-3)


def test_convert_refuses_an_output_that_fits_no_pairing(run):
    levels = np.random.default_rng(7).permutation(ideal_levels())
    clocked_record(run, "convert.dat", codes.SEQUENCES["convert"], levels, CONVERT_PERIODS, start=1)
    with pytest.raises(MeasureError, match="fits no pairing"):
        convert.measure()


def test_convert_refuses_a_clock_that_misses_an_edge(run):
    clocked_record(run, "convert.dat", codes.SEQUENCES["convert"], ideal_levels(), CONVERT_PERIODS, start=1, missing=40)
    with pytest.raises(MeasureError, match="misses or adds"):
        convert.measure()


def test_convert_refuses_a_record_too_short_for_the_codes(run):
    clocked_record(run, "convert.dat", codes.SEQUENCES["convert"], ideal_levels(), CONVERT_PERIODS - 12, start=2)
    with pytest.raises(MeasureError, match="too short"):
        convert.measure()


@pytest.mark.parametrize("start", [0, 1, 2])
def test_settle_times_the_steps_however_late_the_clock_starts(run, start):
    tau = 20e-12
    clocked_record(run, "settle.dat", codes.SEQUENCES["settle"], ideal_levels(), 30, start=start, tau=tau)
    figures = settle.measure()
    assert figures["settle_ps"] == pytest.approx(tau * math.log(126) * 1e12, rel=0.01)
    assert figures["settle_rise_ps"] == pytest.approx(figures["settle_fall_ps"], rel=0.01)
    assert abs(figures["step_error_rise_lsb"]) < 0.01 and abs(figures["step_precursor_lsb"]) < 0.01
    assert figures["clock_start_periods"] == start and figures["latency_periods"] == 1
    assert figures["insertion_ps"] == pytest.approx(430.0, abs=0.5)


def test_settle_reads_a_slow_step_short(run):
    tau = 70e-12
    clocked_record(run, "settle.dat", codes.SEQUENCES["settle"], ideal_levels(), 30, start=2, tau=tau)
    figures = settle.measure()
    # 200 ps after the edge, where the period ends
    expected = -63 * math.exp(-0.8 * PERIOD / tau)
    assert figures["step_error_rise_lsb"] == pytest.approx(expected, rel=0.01)
    assert figures["step_error_fall_lsb"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("start", [0, 2])
def test_sfdr_takes_the_same_periods_however_late_the_clock_starts(run, start):
    clocked_record(run, "sfdr.dat", codes.SEQUENCES["tone53"], ideal_levels(), 142, start=0)
    early = sfdr.measure()
    clocked_record(run, "sfdr.dat", codes.SEQUENCES["tone53"], ideal_levels(), 142, start=start)
    late = sfdr.measure()
    assert late["sfdr_dbc"] == pytest.approx(early["sfdr_dbc"], abs=1e-6)
    assert late["clock_start_periods"] == start


def test_sfdr_refuses_exchanged_outputs(run):
    clocked_record(run, "sfdr.dat", codes.SEQUENCES["tone53"], -ideal_levels(), 142, start=1)
    with pytest.raises(MeasureError, match="exchanged"):
        sfdr.measure()


def ripple(time, period):
    phase = np.mod(time, period)
    return 0.02 * np.exp(-((phase - 20e-12) / 8e-12) ** 2)


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_periodic_settling_ignores_a_code_independent_ripple(direction):
    period, tau = 250e-12, 15e-12
    time = np.linspace(0, 3.2e-9, 320001)
    step = direction * 0.5 * (1 - np.exp(-np.clip(time - 1e-9 - 50e-12, 0, None) / tau))
    value = step + ripple(time, period)
    band = 0.5 / 126
    expected = 50e-12 + tau * math.log(0.5 / band)
    assert settling_time_periodic(time, value, 1e-9, period, 4, band) == pytest.approx(expected, rel=0.01)
    assert settling_time(time, value, 1e-9, direction * 0.5, band) > 1.5e-9


def test_periodic_settling_sees_a_slow_tail():
    period = 250e-12
    time = np.linspace(0, 4e-9, 40001)
    value = 0.5 * (time > 1e-9) - 0.01 * np.exp(-np.clip(time - 1e-9, 0, None) / 200e-12) * (time > 1e-9)
    expected = 200e-12 * math.log(0.01 * (1 - math.exp(-5)) / (0.5 / 126))
    assert settling_time_periodic(time, value, 1e-9, period, 4, 0.5 / 126) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("area", [1e-12, -0.5e-12])
def test_periodic_glitch_impulse_removes_the_ripple(area):
    period = 250e-12
    time = np.linspace(0, 2.5e-9, 250001)
    ideal = np.where(time < 1.1e-9, 0.0, 0.1)
    bump = np.interp(time, [1.12e-9, 1.13e-9, 1.14e-9], [0, 2 * area / 20e-12, 0], left=0, right=0)
    value = ideal + bump + ripple(time, period)
    assert glitch_impulse_periodic(time, value, 1.0e-9, period, 2, 2) == pytest.approx(area, rel=0.02)


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_step_errors_known_overshoot_tail_and_precursor(direction):
    lsb = 0.008
    levels = [0.0] * 9 + [63 * lsb] * 8
    levels[8] -= 0.3 * lsb
    levels[9] += 0.5 * lsb
    levels[10] += 0.1 * lsb
    at_edges = direction * np.array(levels)
    first, second, precursor, step = settle.step_errors(at_edges, 8)
    assert first / lsb == pytest.approx(0.5)
    assert second / lsb == pytest.approx(0.1)
    assert precursor / lsb == pytest.approx(-0.3)
    assert step / lsb == pytest.approx(63)


def test_step_errors_slow_step_reads_negative():
    at_edges = np.array([0.0] * 9 + [0.4, 0.49] + [0.5] * 6)
    first, second, _, _ = settle.step_errors(at_edges, 8)
    assert first == pytest.approx(-0.1)
    assert second == pytest.approx(-0.01)


def test_step_errors_need_a_step_and_its_levels():
    with pytest.raises(MeasureError):
        settle.step_errors(np.zeros(12), 6)
    with pytest.raises(MeasureError):
        settle.step_errors(np.arange(12.0), 9)


def write_trims(folder, done, bits):
    names = ["caldone"] + [f"trim{i}" for i in range(28)]
    values = [done] + bits
    (folder / "inl_trim.txt").write_text("".join(f"{name} = {value}\n" for name, value in zip(names, values)))


def test_trim_codes_read_twos_complement(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bits = [0.0] * 28
    bits[0:4] = [1.2, 0.0, 0.0, 0.0]
    bits[4:8] = [1.2, 1.2, 1.2, 1.2]
    bits[8:12] = [0.0, 0.0, 0.0, 1.2]
    write_trims(tmp_path, 1.2, bits)
    codes = inl.trim_codes(1.2)
    assert (codes["trim_cell1"], codes["trim_cell2"], codes["trim_cell3"], codes["trim_cell4"]) == (1, -1, -8, 0)


def test_trim_codes_refuse_an_unfinished_calibration(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_trims(tmp_path, 0.0, [0.0] * 28)
    with pytest.raises(MeasureError):
        inl.trim_codes(1.2)
    (tmp_path / "inl_trim.txt").write_text("caldone = 1.2\n")
    with pytest.raises(MeasureError):
        inl.trim_codes(1.2)


def write_inl_record(folder, before, after, swapped=False):
    """Output record of the inl bench: each ramp code held one step, with the levels given in LSB."""
    first, second = codes.inl_ramp_steps()
    steps = 2 * len(codes.INL_BURST) + codes.INL_GAP
    level = np.zeros(steps)
    level[first] = before
    level[second] = after
    time = np.repeat(np.arange(steps) * codes.INL_STEP, 2) + np.tile([1e-10, codes.INL_STEP - 1e-12], steps)
    vdiff = np.repeat(level, 2) * 7.94e-3 * (-1 if swapped else 1)
    rows = np.column_stack([time, 1.0 - vdiff / 2, 1.0 + vdiff / 2, np.full(time.size, 1.2)])
    header = "time v(outp) v(outn) v(vdd)\n"
    (folder / "inl.dat").write_text(header + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows))


def test_inl_reads_each_ramp_at_its_own_steps(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    before = np.arange(64.0)
    before[20] += 0.3
    after = np.arange(64.0)
    after[41] -= 0.1
    write_inl_record(tmp_path, before, after)
    data = load_wrdata(tmp_path / "inl.dat", ["v(outp)", "v(outn)", "v(vdd)"])
    data["vdiff"] = data["v(outn)"] - data["v(outp)"]
    first, second = codes.inl_ramp_steps()
    assert inl.linearity(data, first)[0] == pytest.approx(0.3)
    assert inl.linearity(data, second)[0] == pytest.approx(0.1)
    assert inl.linearity(data, second)[1] == pytest.approx(0.1)


def test_inl_refuses_exchanged_outputs_and_a_short_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_inl_record(tmp_path, np.arange(64.0), np.arange(64.0), swapped=True)
    data = load_wrdata(tmp_path / "inl.dat", ["v(outp)", "v(outn)", "v(vdd)"])
    data["vdiff"] = data["v(outn)"] - data["v(outp)"]
    with pytest.raises(MeasureError):
        inl.linearity(data, codes.inl_ramp_steps()[0])
    short = {name: values[:200] for name, values in data.items()}
    with pytest.raises(MeasureError):
        inl.linearity(short, codes.inl_ramp_steps()[1])


def test_decoder_outputs_follow_the_binary_code():
    assert decoder.bits(0) == [0] * 10
    assert decoder.bits(0b011101) == [1, 1, 1, 0, 0, 0, 0, 1, 0, 1]
    assert decoder.bits(63) == [1] * 10


def test_decoder_sequence_holds_every_code_and_far_gray_steps():
    words = codes.DECODER["codes"]
    assert set(codes.CONVERT["codes"]) <= set(words)
    flips = [bin(codes.gray(a) ^ codes.gray(b)).count("1") for a, b in zip(words, words[1:])]
    assert max(flips) == 6 and 4 in flips and 2 in flips
