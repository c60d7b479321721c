import numpy as np

from . import checks

PERIOD = 4e-9
BINS = 8
LSB = PERIOD / BINS
CODE_BITS = 13
RATIO_BITS = 16
RATIO_FRACTION = 14
MAX_CODE = 2**CODE_BITS - 1
MAX_WORD = 2**RATIO_BITS - 1


def code_to_time(code, period=PERIOD):
    """Time at the centre of the code's bin."""
    code = checks.integer("code", code, 0, MAX_CODE)
    period = checks.number("period", period, checks.positive)
    return (code + 0.5) * period / BINS


def codes_to_times(codes, period=PERIOD):
    """code_to_time over an int array."""
    codes = checks.integers("codes", codes, 0, MAX_CODE)
    period = checks.number("period", period, checks.positive)
    return (codes + 0.5) * period / BINS


def times_to_ratio(t_sen, t_ref):
    sensor = checks.positive("t_sen", t_sen)
    reference = checks.positive("t_ref", t_ref)
    ratio = sensor / reference
    if np.ndim(ratio) == 0:
        return float(ratio)
    return ratio


def codes_to_ratio(code_sen, code_ref):
    return times_to_ratio(code_to_time(code_sen), code_to_time(code_ref))


def ratio_word_to_ratio(word):
    """Unsigned Q2.14 word as a ratio."""
    word = checks.integer("ratio word", word, 0, MAX_WORD)
    return word / 2**RATIO_FRACTION


def ratio_to_capacitance(ratio, transfer):
    return transfer.sensor_for_ratio(ratio)
