import numpy as np
import pytest

from model import decode

from .conftest import close


def test_constants():
    assert decode.LSB == close(0.5e-9)
    assert decode.MAX_CODE == 8191


@pytest.mark.parametrize("code, time", [(0, 0.25e-9), (1, 0.75e-9), (8, 4.25e-9), (8191, 4095.75e-9)])
def test_code_to_time(code, time):
    assert decode.code_to_time(code) == close(time, 1e-12)


def test_numpy_codes():
    assert decode.code_to_time(np.int32(8)) == close(4.25e-9, 1e-12)
    assert decode.codes_to_times(np.array([0, 8])) == close([0.25e-9, 4.25e-9], 1e-12)


def test_other_period():
    assert decode.code_to_time(8, period=8e-9) == close(8.5e-9, 1e-12)


@pytest.mark.parametrize("code", [8192, -1, "8", 8.0, True, np.bool_(False), None])
def test_bad_code(code):
    with pytest.raises(ValueError, match="code must be an integer in 0..8191"):
        decode.code_to_time(code)


def test_ratio_in_both_orders():
    assert decode.times_to_ratio(2.2, 2.0) == close(1.1, 1e-12)
    assert decode.times_to_ratio(2.0, 2.2) == close(1 / 1.1, 1e-12)
    assert decode.codes_to_ratio(15, 7) == close(15.5 / 7.5, 1e-12)
    assert decode.codes_to_ratio(7, 15) == close(7.5 / 15.5, 1e-12)


@pytest.mark.parametrize("t_sen, t_ref", [(1.0, 0.0), (-1.0, 1.0), (float("nan"), 1.0), ("1", 1.0)])
def test_bad_times(t_sen, t_ref):
    with pytest.raises(ValueError, match="t_sen|t_ref"):
        decode.times_to_ratio(t_sen, t_ref)


@pytest.mark.parametrize("word, ratio", [(0, 0.0), (16384, 1.0), (24576, 1.5), (65535, 65535 / 16384)])
def test_ratio_word(word, ratio):
    assert decode.ratio_word_to_ratio(word) == ratio


@pytest.mark.parametrize("word", [65536, -1, 1.5, True, "16384"])
def test_bad_ratio_word(word):
    with pytest.raises(ValueError, match="ratio word must be an integer in 0..65535"):
        decode.ratio_word_to_ratio(word)


def test_ratio_to_capacitance(ideal):
    assert decode.ratio_to_capacitance(1.1, ideal) == close(1.8e-12, 1e-9)
