"""Timing helpers of the whole-converter benches."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from coresim import CONVERSION, FIRST_EDGE, PERIOD, RAW_COLUMNS, next_edge, residues  # noqa: E402


def test_next_edge_rounds_up_to_a_rising_edge():
    assert next_edge(0.0) == pytest.approx(FIRST_EDGE)
    assert next_edge(FIRST_EDGE + 3 * PERIOD) == pytest.approx(FIRST_EDGE + 3 * PERIOD)
    assert next_edge(FIRST_EDGE + 3 * PERIOD + 1e-12) == pytest.approx(FIRST_EDGE + 4 * PERIOD)
    assert next_edge(FIRST_EDGE + 2.6 * PERIOD) == pytest.approx(FIRST_EDGE + 3 * PERIOD)


def test_a_cut_probe_lasts_two_periods():
    # Cycle 1 is read 5 ns after the falling edge of period 2, and the next start needs 20 ns of reset
    start = FIRST_EDGE + 4 * PERIOD
    read = start + 1.5 * PERIOD + 5e-9
    assert next_edge(read + 20e-9) - start == pytest.approx(2 * PERIOD)
    read = start + 12.5 * PERIOD + 5e-9
    assert next_edge(read + 20e-9) - start == pytest.approx(CONVERSION + PERIOD)


def write_samples(folder, time, outp, outn, columns=None):
    columns = 3 + len(RAW_COLUMNS) if columns is None else columns
    waves = [np.zeros_like(time), outp, outn] + [np.zeros_like(time)] * (columns - 3)
    data = np.column_stack([value for wave in waves for value in (time, wave)])
    np.savetxt(Path(folder) / "samples.txt", data)


def test_residues_are_read_just_before_each_strobe(tmp_path):
    # A residue that steps once a period to the cycle's number in millivolts, P side only
    start = FIRST_EDGE + 2 * PERIOD
    time = np.linspace(0, start + 13 * PERIOD, 20001)
    cycle = np.floor((time - start) / PERIOD + 1e-9)
    outp = 0.8 + 1e-3 * cycle
    write_samples(tmp_path, time, outp, np.full_like(time, 0.8))
    found = residues(tmp_path, [start])
    assert found.shape == (1, 12)
    assert np.allclose(found[0], 1e-3 * np.arange(0, 12), atol=2e-5)


def test_residues_fail_on_a_short_or_garbled_file(tmp_path):
    start = FIRST_EDGE + 2 * PERIOD
    time = np.linspace(0, start + 6 * PERIOD, 2001)
    write_samples(tmp_path, time, np.full_like(time, 0.8), np.full_like(time, 0.8))
    with pytest.raises(SystemExit):
        residues(tmp_path, [start])
    time = np.linspace(0, start + 13 * PERIOD, 2001)
    write_samples(tmp_path, time, np.full_like(time, 0.8), np.full_like(time, 0.8), columns=6)
    with pytest.raises(SystemExit):
        residues(tmp_path, [start])
