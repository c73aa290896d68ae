"""Code rebuild from per-cycle raw decisions."""

from dataclasses import dataclass

import numpy as np

CYCLES = 12
BITS = 10
FULL_SCALE_V = 1.2


@dataclass(frozen=True)
class Conversion:
    """The raw outputs of one conversion, cycles 1 to 12."""

    d1: np.ndarray
    d2: np.ndarray
    f1: np.ndarray
    f2: np.ndarray
    r: np.ndarray

    def selections(self):
        """S of each cycle as the sequencer chose it, with R in place of a flagged decision."""
        d1 = np.where(self.f1, self.r, self.d1)
        d2 = np.where(self.f2, self.r, self.d2)
        return d1.astype(int) + d2.astype(int) - 1

    def first_flag(self):
        """1 or 2 for a flag of that comparator in cycle 1, else 0."""
        return 1 if self.f1[0] else 2 if self.f2[0] else 0


def split_conversions(first, d1, d2, f1, f2, r):
    """Cut a stream of per-cycle raw outputs into conversions, starting at each RAW_FIRST.

    A partial conversion at either end is dropped."""
    columns = [np.asarray(column) for column in (first, d1, d2, f1, f2, r)]
    lengths = {len(column) for column in columns}
    if len(lengths) != 1:
        raise ValueError(f"raw columns of unequal length: {sorted(lengths)}")
    for column in columns:
        if column.ndim != 1 or not np.isin(column, (0, 1)).all():
            raise ValueError("raw columns must hold only 0 and 1")
    first = columns[0].astype(bool)
    starts = np.flatnonzero(first)
    conversions = []
    for start in starts:
        stop = start + CYCLES
        if stop > len(first):
            break
        if first[start + 1:stop].any():
            raise ValueError(f"RAW_FIRST again inside the conversion that starts at cycle {start}")
        conversions.append(Conversion(*(column[start:stop].astype(bool) for column in columns[1:])))
    if not conversions:
        raise ValueError("no whole conversion in the raw stream")
    return conversions


def weighted_value(selections, gain=2.0):
    """The input as a fraction of full scale, from S weighted by gain**-k."""
    selections = np.asarray(selections, dtype=float)
    if selections.shape[-1] != CYCLES:
        raise ValueError(f"expected {CYCLES} cycles, got {selections.shape[-1]}")
    if not 1.0 < gain < 3.0:
        raise ValueError(f"residue gain {gain} out of range")
    weights = gain ** -np.arange(1, CYCLES + 1, dtype=float)
    return selections @ weights


def to_code(value):
    """Round a fraction of full scale (-1 to 1) to a 10-bit code."""
    half = 2 ** (BITS - 1)
    return np.clip(np.floor((np.asarray(value) + 1.0) * half + 0.5), 0, 2 * half - 1).astype(int)


def raw_code(conversion):
    """The raw code: ideal weights 2**-k, rounded to 10 bits."""
    return int(to_code(weighted_value(conversion.selections())))


def corrected_value_lsb(conversion, gain):
    """The unrounded code in LSB with weights G**-k, for steps and linearity."""
    return float((weighted_value(conversion.selections(), gain) + 1.0) * 2 ** (BITS - 1))
