"""Raw-code rebuild."""

import numpy as np
import pytest

from loop import convert
from pigmet.codes import CYCLES, raw_code, split_conversions, to_code, weighted_value


@pytest.mark.parametrize("vin, code", [(0.0, 512), (0.5, 768), (-0.5, 256), (0.999, 1023), (-0.999, 0)])
def test_raw_code_of_ideal_loop(vin, code):
    assert abs(raw_code(convert(vin)) - code) <= 1


def test_raw_code_follows_input():
    codes = [raw_code(convert(vin)) for vin in np.linspace(-0.9, 0.9, 61)]
    assert np.all(np.diff(codes) > 0)


def test_code_is_twice_as_fine_as_half_scale():
    step = 2 / 1024
    assert raw_code(convert(0.1 + step)) - raw_code(convert(0.1)) == 1


def test_flag_takes_r():
    # Flagged at -1/4: R=1 picks S=0, R=0 picks S=-1
    high = convert(-0.25, vp=0.01, force_r=1).selections()[0]
    low = convert(-0.25, vp=0.01, force_r=0).selections()[0]
    assert (high, low) == (0, -1)


def test_weights_reject_wrong_length():
    with pytest.raises(ValueError):
        weighted_value(np.zeros(CYCLES - 1))


def test_to_code_clips():
    assert list(to_code(np.array([-2.0, 2.0]))) == [0, 1023]


def stream(conversions):
    rows = []
    for conversion in conversions:
        for cycle in range(CYCLES):
            rows.append([cycle == 0, conversion.d1[cycle], conversion.d2[cycle], conversion.f1[cycle],
                         conversion.f2[cycle], conversion.r[cycle]])
    return np.array(rows, dtype=int).T


def test_split_finds_each_conversion():
    conversions = [convert(vin) for vin in (-0.6, 0.1, 0.7)]
    columns = stream(conversions)
    # Lead with a partial conversion, as after reset
    columns = np.concatenate([np.zeros((6, 5), dtype=int), columns], axis=1)
    found = split_conversions(*columns)
    assert [raw_code(one) for one in found] == [raw_code(one) for one in conversions]


def test_split_rejects_unequal_columns():
    columns = list(stream([convert(0.2)]))
    columns[3] = columns[3][:-1]
    with pytest.raises(ValueError):
        split_conversions(*columns)


def test_split_rejects_garbled_levels():
    columns = stream([convert(0.2)])
    columns[1, 4] = 2
    with pytest.raises(ValueError):
        split_conversions(*columns)


def test_split_rejects_empty_stream():
    with pytest.raises(ValueError):
        split_conversions(*np.zeros((6, 0), dtype=int))
