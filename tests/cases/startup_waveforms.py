from pathlib import Path

import numpy as np

STOP_US = 12.0


def grid(stop_us=STOP_US, breaks=()):
    """Uneven time points in us, as an ngspice transient takes them, through every break point."""
    steps = np.resize([0.007, 0.013, 0.02, 0.011, 0.017], int(stop_us / 0.0136) + 2)
    points = np.concatenate(([0.0], np.cumsum(steps)))
    points = np.concatenate((points[points < stop_us], [stop_us], breaks))
    return np.unique(points[points <= stop_us])


def piecewise(corners, stop_us=STOP_US, points=None):
    """Time in s and current in A, linear between the (us, uA) corners and flat after the last."""
    times, currents = zip(*corners)
    time_us = grid(stop_us, times) if points is None else np.unique(np.concatenate((points, times)))
    return time_us * 1e-6, np.interp(time_us, times, currents) * 1e-6


def write_wrdata(path, time, current, header="time            i(vsense)"):
    """A waveform in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames, written by this module."""
    rows = "".join(f" {t:.8e}  {i:.8e} \n" for t, i in zip(time, current))
    Path(path).write_text(f" {header}      \n{rows}")
