"""Code sequences of the benches, shared by the stimulus writer and the measurements."""

import math

BITS = 6
CODES = 1 << BITS


def gray(code):
    return code ^ (code >> 1)


def binary(word):
    code = 0
    while word:
        code ^= word
        word >>= 1
    return code


def convert_order():
    # 37 is odd, so i -> 37 i + 11 visits every code once
    return [(37 * i + 11) % CODES for i in range(CODES)]


def ramp():
    # every step between neighbouring codes, both ways, which the shuffled order never takes
    return list(range(CODES)) + list(range(CODES - 1, -1, -1))


def tone(cycles, samples):
    return [round((CODES - 1) / 2 * (1 + math.sin(2 * math.pi * cycles * n / samples))) for n in range(samples)]


def glitch_sequence(hold=4):
    sequence = []
    for k in range(1, 8):
        for code in (8 * k - 1, 8 * k, 8 * k - 1):
            sequence += [code] * hold
    return sequence


def settle_sequence(hold=8):
    return [0] * hold + [CODES - 1] * hold + [0] * hold


# eight periods of warm-up, because the flip-flop clock takes about six to settle at the slow corner
CONVERT = {"warmup": [0] * 8, "codes": convert_order() + ramp(), "tail": [0] * 6}
TONE_WARMUP = 8
TONE_RECORD = 128
SETTLE_HOLD = 8


def tone_sequence(cycles):
    codes = tone(cycles, TONE_RECORD)
    return codes[-TONE_WARMUP:] + codes + [0] * 4


INL_WARMUP = 4
INL_BURST = [0] * INL_WARMUP + list(range(CODES)) + [0] * 4
INL_GAP = 240
INL_STEP = 2e-9


def inl_sequence():
    """Ramp, calibration, ramp again; one code a step of INL_STEP at the switch drivers, in binary order."""
    return INL_BURST + [0] * INL_GAP + INL_BURST


def thermometer(code):
    """Switch-driver bits of a code, by cell: seven thermometer cells of eight units, then the binary cells."""
    bits = {f"m{k}": int(code >> 3 >= k) for k in range(1, 8)}
    return bits | {f"l{b}": (code >> b) & 1 for b in (2, 1, 0)}


# words 6, 4 and 2 gray bits apart, each changing as many decoder outputs as the walk allows
DECODER_STRESS = [63, 21, 59, 17, 47, 5, 51, 25, 7, 45, 3, 41, 23, 61, 11, 33, 1, 43]
DECODER = {"warmup": [0] * 4, "codes": CONVERT["codes"] + DECODER_STRESS, "tail": [0] * 3}


def inl_marks():
    """Steps of the inl run: calibration starts where the first ramp's burst ends, the trims are read where the
    second burst starts, and the run ends with it."""
    return {"tcal": len(INL_BURST), "tread": len(INL_BURST) + INL_GAP, "stop": 2 * len(INL_BURST) + INL_GAP}


def inl_ramp_steps():
    """Step index of every ramp code, before and after calibration."""
    second = len(INL_BURST) + INL_GAP
    return ([INL_WARMUP + code for code in range(CODES)], [second + INL_WARMUP + code for code in range(CODES)])


SEQUENCES = {
    "convert": CONVERT["warmup"] + CONVERT["codes"] + CONVERT["tail"],
    "glitch": [0] * 4 + glitch_sequence() + [0] * 4,
    "settle": settle_sequence(SETTLE_HOLD) + [0] * 4,
    "tone53": tone_sequence(53),
    "tone13": tone_sequence(13),
    "inl": inl_sequence(),
    "decoder": DECODER["warmup"] + DECODER["codes"] + DECODER["tail"],
}
