"""Code rebuild from per-cycle raw decisions."""

from dataclasses import dataclass

import numpy as np

CYCLES = 12
BITS = 10
FULL_SCALE_V = 1.2
LSB_V = FULL_SCALE_V / 2 ** BITS
THRESHOLDS_V = (-FULL_SCALE_V / 8, FULL_SCALE_V / 8)
TRANSFER = 0.99
RAW_COLUMNS = ("raw_first", "raw_valid", "raw_d1", "raw_d2", "raw_f1", "raw_f2", "raw_r")


def nominal_input(threshold):
    """The differential input that meets comparator 1 or 2 in cycle 1, for the nominal transfer gain."""
    if threshold not in (1, 2):
        raise ValueError(f"no comparator {threshold}")
    return THRESHOLDS_V[threshold - 1] / TRANSFER


@dataclass(frozen=True)
class Conversion:
    """The raw outputs of one conversion, cycles 1 to 12."""

    d1: np.ndarray
    d2: np.ndarray
    f1: np.ndarray
    f2: np.ndarray
    r: np.ndarray

    def __post_init__(self):
        for name in ("d1", "d2", "f1", "f2", "r"):
            if np.shape(getattr(self, name)) != (CYCLES,):
                raise ValueError(f"{name} needs {CYCLES} cycles, got shape {np.shape(getattr(self, name))}")

    def selections(self):
        """S of each cycle as the sequencer chose it, with R in place of a flagged decision."""
        d1 = np.where(self.f1, self.r, self.d1)
        d2 = np.where(self.f2, self.r, self.d2)
        return d1.astype(int) + d2.astype(int) - 1

    def first_flag(self):
        """1 or 2 for a flag of that comparator in cycle 1, else 0; both at once is an error."""
        if self.f1[0] and self.f2[0]:
            raise ValueError("both comparators flagged in cycle 1")
        return 1 if self.f1[0] else 2 if self.f2[0] else 0


def to_bits(name, samples, margin=0.1):
    """Logic levels (0 to 1) sampled once a cycle, as 0 and 1; a level between them is an error."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise ValueError(f"{name}: expected one sample a cycle")
    between = np.flatnonzero((samples > margin) & (samples < 1 - margin))
    outside = np.flatnonzero((samples < -margin) | (samples > 1 + margin) | ~np.isfinite(samples))
    if len(between) or len(outside):
        where = between[0] if len(between) else outside[0]
        raise ValueError(f"{name}: level {samples[where]:.3f} at cycle sample {where} is not a logic level")
    return (samples > 0.5).astype(int)


def split_conversions(columns, expected):
    """Cut a stream of per-cycle raw outputs into exactly `expected` conversions.

    columns maps every name of RAW_COLUMNS to one 0 or 1 a cycle. Cycles before the first
    RAW_FIRST must have RAW_VALID low, as after reset. A partial conversion, a repeated
    RAW_FIRST, a valid cycle outside any conversion or another count than expected fails."""
    missing = [name for name in RAW_COLUMNS if name not in columns]
    if missing:
        raise ValueError(f"raw stream lacks {', '.join(missing)}")
    data = {name: np.asarray(columns[name]) for name in RAW_COLUMNS}
    lengths = {len(column) for column in data.values()}
    if len(lengths) != 1:
        raise ValueError(f"raw columns of unequal length: {sorted(lengths)}")
    for name, column in data.items():
        if column.ndim != 1 or not np.isin(column, (0, 1)).all():
            raise ValueError(f"{name} must hold only 0 and 1")
    first = data["raw_first"].astype(bool)
    valid = data["raw_valid"].astype(bool)
    starts = np.flatnonzero(first)
    if not len(starts):
        raise ValueError("no RAW_FIRST in the raw stream")
    if valid[:starts[0]].any():
        raise ValueError("RAW_VALID before the first RAW_FIRST")
    conversions = []
    for start in starts:
        stop = start + CYCLES
        if stop > len(first):
            raise ValueError(f"partial conversion at cycle {start}: {len(first) - start} of {CYCLES} cycles")
        if first[start + 1:stop].any():
            raise ValueError(f"RAW_FIRST again inside the conversion that starts at cycle {start}")
        if not valid[start:stop].all():
            raise ValueError(f"RAW_VALID low inside the conversion that starts at cycle {start}")
        conversions.append(Conversion(*(data[name][start:stop].astype(bool)
                                        for name in ("raw_d1", "raw_d2", "raw_f1", "raw_f2", "raw_r"))))
    tail = starts[-1] + CYCLES
    if valid[tail:].any():
        raise ValueError(f"valid cycles after the last conversion, from cycle {tail}")
    if len(conversions) != expected:
        raise ValueError(f"expected {expected} conversions in the raw stream, found {len(conversions)}")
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
