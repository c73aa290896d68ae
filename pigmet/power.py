"""Average power drawn from bench sources."""

import numpy as np


def average_power(time, currents, volts, start, stop):
    """Mean power delivered by each source over [start, stop], in watts.

    currents holds one column a source in ngspice's convention, where a source that delivers
    power carries a negative branch current."""
    time = np.asarray(time, dtype=float)
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    if currents.shape[0] != len(volts) or currents.shape[1] != len(time):
        raise ValueError("need one current column per source and one value per time point")
    window = (time >= start) & (time <= stop)
    if window.sum() < 2 or not stop > start:
        raise ValueError("the window holds fewer than two time points")
    span = time[window][-1] - time[window][0]
    return np.array([-level * np.trapezoid(column[window], time[window]) / span
                     for level, column in zip(volts, currents)])
