"""Short tests of model/metrics.py, as the specification asks (section: the Python code that computes
SNDR and THD from code records)."""

import math

import numpy as np
import pytest

from model import metrics as m

N, M = 1024, 511                          # a coherent near-Nyquist record: M = N/2 - 1
AMP = 127.9                               # full scale of the 8-bit code is 128 LSB peak
IDEAL_8B_DB = 6.02 * 8 + 1.76 + 20 * math.log10(AMP / 128)   # 49.91 dB, the quantizer in closed form


def quantized_sine_decisions():
    n = np.arange(N)
    return m.sar_convert(AMP * np.sin(2 * np.pi * M * n / N))


def test_quantized_sine_has_its_closed_form_sndr():
    codes = m.decisions_to_codes(quantized_sine_decisions())
    assert codes.min() == 0 and codes.max() == 255
    # a doubled figure (20 log of a power, or a factor 2 in amplitude) misses this window by far
    assert abs(m.sndr_db(codes, M) - IDEAL_8B_DB) < 0.5


def test_swapped_bit_order_fails_the_closed_form():
    swapped = m.decisions_to_codes(quantized_sine_decisions()[:, ::-1])
    assert abs(m.sndr_db(swapped, M) - IDEAL_8B_DB) > 10


def test_sndr_of_a_tone_with_a_known_spur_is_exact():
    n = np.arange(64)
    x = np.sin(2 * np.pi * 31 * n / 64) + 0.01 * np.sin(2 * np.pi * 5 * n / 64)
    assert m.sndr_db(x, 31) == pytest.approx(40.0, abs=1e-9)


def test_thd_folds_harmonics():
    n = np.arange(64)
    tone = np.sin(2 * np.pi * 31 * n / 64)
    third = 0.001 * np.sin(2 * np.pi * 3 * 31 * n / 64)   # folds to bin 29
    assert m.harmonic_bins(64, 31)[:2] == [2, 29]
    assert m.thd_dbc(tone + third, 31) == pytest.approx(-60.0, abs=1e-9)


def test_decisions_give_their_weighted_code():
    assert m.decisions_to_codes([[1] * 9, [0] * 9, [1, 0, 0, 0, 0, 0, 0, 0, 0]]).tolist() == [255, 0, 120]


def test_ideal_codes_follow_the_input_within_one_lsb():
    v = np.linspace(-127.4, 127.4, 2001)
    assert np.max(np.abs(m.ideal_codes(v) - (v + 127.5))) <= 1.0


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_worst_record_is_found_in_either_order(order):
    records = [("ss_cold", 45.1), ("tt", 48.9), ("ff_hot", 47.0), ("ss_hot", 44.2)]
    assert m.worst_of(records[order]) == ("ss_hot", 44.2)
    first_and_last = [("ss_hot", 44.2), ("tt", 48.9), ("ff_hot", 47.0), ("ss_cold", 44.2 + 1e-9)]
    assert m.worst_of(first_and_last[order]) == ("ss_hot", 44.2)


def test_worst_record_ties_do_not_follow_the_order():
    a = [("b", 44.0), ("a", 44.0)]
    assert m.worst_of(a) == m.worst_of(a[::-1]) == ("a", 44.0)


def test_truncated_record_fails():
    rows = ["1 0 1 1 0 0 1 0 1"] * 127
    with pytest.raises(m.RecordError, match="127 conversions, 128 expected"):
        m.parse_decisions(rows, 128)


@pytest.mark.parametrize("bad", ["1 0 1 1 0 0 1 0", "1 0 1 1 0 x 1 0 1", "1 0 1 1 0 0 1 0 1 1", "nan"])
def test_garbled_record_fails(bad):
    rows = ["1 0 1 1 0 0 1 0 1"] * 63 + [bad] + ["0 1 0 0 1 1 0 1 0"] * 64
    with pytest.raises(m.RecordError):
        m.parse_decisions(rows, 128)


def test_garbled_values_fail():
    with pytest.raises(m.RecordError):
        m.decisions_to_codes([[1, 0, 2, 0, 0, 0, 0, 0, 0]])
    with pytest.raises(m.RecordError):
        m.sndr_db(np.r_[np.ones(63), np.nan], 31)
    with pytest.raises(m.RecordError):
        m.sndr_db(np.ones(64), 32)          # not coherent: 32 cycles in 64 samples
