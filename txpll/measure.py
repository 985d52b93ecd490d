# Waveform measurements
import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, wave, level, edge="rise"):
    """Times at which WAVE crosses LEVEL, interpolated linearly between samples."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and wave must be equal 1-D arrays of two or more samples")
    if not np.all(np.isfinite(wave)):
        raise MeasureError("wave holds NaN or infinity")
    above = wave >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError("edge must be rise or fall, not %r" % edge)
    span = wave[index + 1] - wave[index]
    return time[index] + (level - wave[index]) / span * (time[index + 1] - time[index])


def frequency(time, wave, level, start=0.0, least_cycles=3):
    """Mean frequency of the rising crossings after START."""
    edges = crossings(time, wave, level, "rise")
    edges = edges[edges >= start]
    if edges.size < least_cycles + 1:
        raise MeasureError("%d rising edges after %g s, need %d" % (edges.size, start, least_cycles + 1))
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(time, wave, level, start=0.0, least_cycles=3):
    """Share of each whole period spent above LEVEL, averaged over the cycles after START."""
    rises = crossings(time, wave, level, "rise")
    falls = crossings(time, wave, level, "fall")
    rises = rises[rises >= start]
    if rises.size < least_cycles + 1:
        raise MeasureError("%d rising edges after %g s, need %d" % (rises.size, start, least_cycles + 1))
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasureError("period at %g s holds %d falling edges" % (first, fall.size))
        high.append((fall[0] - first) / (second - first))
    return float(np.mean(high))


def window_mean(time, wave, start, stop):
    """Time average of WAVE from START to STOP (trapezoidal, on the simulator's own steps)."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("window %g..%g s lies outside %g..%g s" % (start, stop, time[0], time[-1]))
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, wave)
    return float(np.trapezoid(values, grid) / (stop - start))
