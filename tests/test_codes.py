"""Raw-code rebuild."""

import numpy as np
import pytest

from loop import convert
from pigmet.codes import (CYCLES, RAW_COLUMNS, Conversion, raw_code, split_conversions, to_bits, to_code,
                          weighted_value)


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


def stream(conversions, lead=0):
    """The raw columns of back-to-back conversions, after `lead` reset cycles with RAW_VALID low."""
    columns = {name: [0] * lead for name in RAW_COLUMNS}
    for conversion in conversions:
        for cycle in range(CYCLES):
            columns["raw_first"].append(int(cycle == 0))
            columns["raw_valid"].append(1)
            for name in ("d1", "d2", "f1", "f2", "r"):
                columns[f"raw_{name}"].append(int(getattr(conversion, name)[cycle]))
    return {name: np.array(values) for name, values in columns.items()}


def marked(cycles):
    """A conversion whose every raw output is set in its own cycle only."""
    columns = {name: np.zeros(CYCLES, dtype=bool) for name in ("d1", "d2", "f1", "f2", "r")}
    for name, cycle in cycles.items():
        columns[name][cycle] = True
    return Conversion(**columns)


def test_split_finds_each_conversion():
    conversions = [convert(vin) for vin in (-0.6, 0.1, 0.7)]
    found = split_conversions(stream(conversions, lead=5), 3)
    assert [raw_code(one) for one in found] == [raw_code(one) for one in conversions]


def test_split_keeps_each_output_in_its_cycle():
    # Every output marked at a cycle of its own, so a swap or shift of columns shows
    cycles = {"d1": 1, "d2": 3, "f1": 5, "f2": 8, "r": 10}
    other = {"d1": 11, "d2": 0, "f1": 2, "f2": 4, "r": 6}
    found = split_conversions(stream([marked(cycles), marked(other)], lead=2), 2)
    for conversion, expected in zip(found, (cycles, other)):
        for name, cycle in expected.items():
            assert list(np.flatnonzero(getattr(conversion, name))) == [cycle], name


def test_split_keeps_first_cycle_flags_apart():
    found = split_conversions(stream([marked({"f1": 0}), marked({"f2": 0})]), 2)
    assert [one.first_flag() for one in found] == [1, 2]


def test_both_first_cycle_flags_are_an_error():
    with pytest.raises(ValueError):
        marked({"f1": 0, "f2": 0}).first_flag()


def test_split_rejects_a_partial_last_conversion():
    columns = stream([convert(0.2), convert(-0.3)])
    short = {name: column[:-3] for name, column in columns.items()}
    with pytest.raises(ValueError, match="partial"):
        split_conversions(short, 2)


def test_split_rejects_a_repeated_first():
    columns = stream([convert(0.2)])
    columns["raw_first"][6] = 1
    with pytest.raises(ValueError):
        split_conversions(columns, 1)


def test_split_rejects_a_missing_column():
    columns = stream([convert(0.2)])
    del columns["raw_f2"]
    with pytest.raises(ValueError, match="raw_f2"):
        split_conversions(columns, 1)


def test_split_rejects_fewer_conversions_than_scheduled():
    with pytest.raises(ValueError, match="expected 3"):
        split_conversions(stream([convert(0.2), convert(0.4)]), 3)


def test_split_rejects_valid_cycles_outside_a_conversion():
    columns = stream([convert(0.2)], lead=3)
    columns["raw_valid"][1] = 1
    with pytest.raises(ValueError):
        split_conversions(columns, 1)
    columns = stream([convert(0.2), convert(0.3)])
    columns["raw_first"][CYCLES] = 0
    with pytest.raises(ValueError):
        split_conversions(columns, 1)


def test_split_rejects_unequal_columns():
    columns = stream([convert(0.2)])
    columns["raw_f1"] = columns["raw_f1"][:-1]
    with pytest.raises(ValueError):
        split_conversions(columns, 1)


def test_split_rejects_garbled_levels():
    columns = stream([convert(0.2)])
    columns["raw_d1"][4] = 2
    with pytest.raises(ValueError):
        split_conversions(columns, 1)


def test_split_rejects_empty_stream():
    with pytest.raises(ValueError):
        split_conversions({name: np.zeros(0, dtype=int) for name in RAW_COLUMNS}, 1)


def test_levels_become_bits():
    assert list(to_bits("raw_d1", [0.0, 1.0, 0.02, 0.97])) == [0, 1, 0, 1]


@pytest.mark.parametrize("level", [0.5, 0.3, 0.85, 1.4, -0.3, float("nan")])
def test_level_between_or_outside_is_an_error(level):
    with pytest.raises(ValueError, match="raw_f1"):
        to_bits("raw_f1", [0.0, 1.0, level, 1.0])


def test_conversion_needs_twelve_cycles():
    with pytest.raises(ValueError):
        Conversion(*(np.zeros(CYCLES - 1, dtype=bool) for _ in range(5)))
