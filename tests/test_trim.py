import math

import pytest

from kindly_load.trim import MAGNITUDE, TrimError, bits_code, code_bits, read_value, search

STEP = 0.25e-3  # V per code


def linear(untrimmed, step=STEP):
    return lambda code: untrimmed + code * step


def best_code(offset):
    return min(range(-MAGNITUDE, MAGNITUDE + 1), key=lambda code: (abs(offset(code)), abs(code)))


# CODES

@pytest.mark.parametrize("code, bits", [
    (0, (0, 0, 0, 0, 0, 0)),
    (1, (1, 0, 0, 0, 0, 0)),
    (5, (1, 0, 1, 0, 0, 0)),
    (-5, (1, 0, 1, 0, 0, 1)),
    (16, (0, 0, 0, 0, 1, 0)),
    (-31, (1, 1, 1, 1, 1, 1)),
])
def test_code_bits(code, bits):
    assert code_bits(code) == bits
    assert bits_code(bits) == code


@pytest.mark.parametrize("code", [32, -32, 1.0, "3"])
def test_code_out_of_range_fails(code):
    with pytest.raises(TrimError):
        code_bits(code)


def test_bits_must_be_six():
    with pytest.raises(TrimError):
        bits_code((1, 0, 1))


# SEARCH

def test_known_answer_negative_offset():
    # -1.234 mV needs +4.936 codes, so +5 leaves +16 uV
    result = search(linear(-1.234e-3))
    assert result.code == 5
    assert result.residual == pytest.approx(0.016e-3)
    assert result.untrimmed == pytest.approx(-1.234e-3)


def test_known_answer_positive_offset():
    # +2.1 mV needs -8.4 codes, so -8 leaves +0.1 mV
    result = search(linear(2.1e-3))
    assert result.code == -8
    assert result.residual == pytest.approx(0.1e-3)


def test_rounds_up_to_the_nearer_code():
    # -1.2 mV needs +4.8 codes: SAR keeps 4, and the next code is nearer
    result = search(linear(-1.2e-3))
    assert result.code == 5
    assert result.residual == pytest.approx(0.05e-3)


@pytest.mark.parametrize("untrimmed", [k * 0.0371e-3 for k in range(-200, 201, 7)])
def test_matches_every_code_tried(untrimmed):
    offset = linear(untrimmed)
    result = search(offset)
    assert abs(result.residual) == pytest.approx(abs(offset(best_code(offset))), abs=1e-12)


def test_uses_few_simulations():
    calls = []

    def offset(code):
        calls.append(code)
        return -3.3e-3 + code * STEP

    search(offset)
    assert len(calls) <= 7
    assert len(set(calls)) == len(calls)


def test_out_of_range_stops_at_full_scale():
    result = search(linear(10e-3))
    assert result.code == -MAGNITUDE
    assert result.residual == pytest.approx(10e-3 - MAGNITUDE * STEP)


def test_zero_offset_keeps_code_zero():
    assert search(linear(0.0)).code == 0


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "0.1"])
def test_bad_measurement_fails(bad):
    with pytest.raises(TrimError):
        search(lambda code: -1e-3 if code == 0 else bad)


# SIMULATOR OUTPUT

def test_reads_value():
    output = "Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1\nop_offset = -7.251228680e-04\n"
    assert read_value(output, "op_offset") == pytest.approx(-7.251228680e-4)


@pytest.mark.parametrize("output", [
    "",
    "No. of Data Rows : 1\n",
    "op_offset = \n",
    "op_offset = -7.2.5e-04\n",
    "op_offset = nan\n",
    "op_offset = 1e-4\nop_offset = 2e-4\n",
    "Error: no such vector v(vout)\nop_offset = 1e-4\n",
    "doAnalyses: TRAN:  Timestep too small\nop_offset = 1e-4\n",
    "op simulation(s) aborted\n",
    "op_offset_other = 1e-4\n",
])
def test_garbled_or_missing_output_fails(output):
    with pytest.raises(TrimError):
        read_value(output, "op_offset")
