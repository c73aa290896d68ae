"""Window half-width from the flags of the window bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pigmet.window import fit_window, sample_at_strobes, widest_width  # noqa: E402

# Read 20 ns after the strobe rises: flags have settled and the level steps only in phi2.
FLAG_DELAY = 20e-9
THRESHOLDS = (-0.15, 0.15)


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "window_flags.txt"
    print(f"window: reading {path}", flush=True)
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 12:
        raise ValueError(f"{path} has {table.shape[1]} columns, expected 12")
    time, strobe, stair, flag1, flag2 = table[:, 0], table[:, 1], table[:, 3], table[:, 5], table[:, 7]

    # sample level and flags once a strobe
    threshold = 0.5 * (strobe.max() + strobe.min())
    _, samples = sample_at_strobes(time, strobe, [stair, flag1, flag2], threshold, FLAG_DELAY)
    level = np.round(samples[:, 0], 5)
    flags = (samples[:, 1:] > threshold).astype(float)

    # fit each comparator on its own half of the staircase
    windows = []
    for column, expected in enumerate(THRESHOLDS):
        half = np.sign(level) == np.sign(expected)
        window = fit_window(level[half], flags[half, column], expected=expected)
        print(
            f"window: comparator {column + 1} centred at {window.centre * 1e3:.2f} mV, "
            f"noise {window.sigma * 1e3:.2f} mV, {window.samples} decisions",
            flush=True,
        )
        print(f"vp_mv = {window.vp * 1e3:.3f}")
        windows.append(window)
    print(f"width_mv = {widest_width(windows) * 1e3:.3f}")


if __name__ == "__main__":
    main()
