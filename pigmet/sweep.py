"""Misses of a DC sweep across one threshold."""

import numpy as np

WINDOW_LIMIT = 6e-3


def threshold_misses(levels, decisions, flags, limit=WINDOW_LIMIT):
    """Count the misses at one threshold and say why.

    The flip point is the threshold that the converter uses: the midpoint between the highest
    input decided low and the lowest decided high without a flag. Decisions inside the window
    are replaced by R, so they do not place it. A miss is a flag farther than limit from the
    flip, a window that never flags, unflagged decisions out of order, or a window that the
    sweep does not bracket."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    flags = np.asarray(flags)
    if not (len(levels) == len(decisions) == len(flags)) or len(levels) < 3:
        raise ValueError("need at least three inputs with one decision and one flag each")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("sweep inputs must rise")
    for column in (decisions, flags):
        if not np.isin(column, (0, 1)).all():
            raise ValueError("decisions and flags must be 0 or 1")
    decisions, flags = decisions.astype(bool), flags.astype(bool)

    notes = []
    if not flags.any():
        return 1, None, ["never flags"]
    low = levels[~flags & ~decisions]
    high = levels[~flags & decisions]
    if not len(low) or not len(high):
        return 1, None, ["the sweep does not reach past the window on both sides"]
    misses = int(np.sum(low > high.min()))
    if misses:
        notes.append(f"{misses} unflagged decisions out of order")
    flip = (low[low < high.min()].max() + high.min()) / 2 if np.any(low < high.min()) else high.min()
    for level in levels[flags]:
        if abs(level - flip) > limit:
            notes.append(f"flag at {level * 1e3:+.3f} mV, {abs(level - flip) * 1e3:.2f} mV from the flip")
            misses += 1
    return misses, flip, notes


def threshold_report(threshold, levels, conversions, limit=WINDOW_LIMIT):
    """Misses of one threshold's half of the sweep from its first-cycle outputs, and what to print.

    The comparator's own first-cycle decision and flag place its window. Every first-cycle flag
    of the other comparator in this half is a miss as well, because its window lies 0.3 V away."""
    if threshold not in (1, 2):
        raise ValueError(f"no comparator {threshold}")
    other = 3 - threshold
    decisions = [getattr(one, f"d{threshold}")[0] for one in conversions]
    flags = [getattr(one, f"f{threshold}")[0] for one in conversions]
    found, flip, notes = threshold_misses(levels, decisions, flags, limit)
    where = f"flip at {flip * 1e3:+.3f} mV" if flip is not None else "no flip"
    flagged = np.asarray(levels, dtype=float)[np.asarray(flags, dtype=bool)]
    span = f" from {flagged.min() * 1e3:+.3f} to {flagged.max() * 1e3:+.3f} mV" if len(flagged) else ""
    lines = [f"comparator {threshold}: {where}, {len(flagged)} flagged inputs{span}, {found} misses"]
    lines += [f"comparator {threshold}: {note}" for note in notes]
    stray = sum(int(getattr(one, f"f{other}")[0]) for one in conversions)
    if stray:
        lines.append(f"comparator {other}: {stray} first-cycle flags near the other threshold")
    return found + stray, lines
