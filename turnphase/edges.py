import numpy as np


class EdgeError(ValueError):
    pass


def checked_waveform(time, value, least_samples=4):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise EdgeError("time and value must be one-dimensional and of equal length")
    if time.size < least_samples:
        raise EdgeError(f"the waveform has {time.size} samples, fewer than {least_samples}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise EdgeError("the waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise EdgeError("time is not strictly increasing")
    return time, value


def rising_edges(time, value, threshold, period=None, start=None, stop=None):
    """Times at which value rises through threshold, by linear interpolation between samples.

    With a period, a train that rises more than once in any period is refused as chattering.
    """
    time, value = checked_waveform(time, value)
    if start is not None and start < time[0] or stop is not None and stop > time[-1]:
        raise EdgeError(f"the window {start}..{stop} reaches outside the waveform {time[0]}..{time[-1]}")
    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    before, after = value[index], value[index + 1]
    edges = time[index] + (threshold - before) / (after - before) * (time[index + 1] - time[index])
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if period is not None and edges.size > 1 and np.min(np.diff(edges)) < 0.75 * period:
        closest = np.min(np.diff(edges))
        raise EdgeError(f"edges {closest:.4g} s apart, under the period {period:.4g} s: the output chatters")
    return edges


def first_rise_through_half(time, value):
    """The moment value first rises through half its largest swing, as when a trim pin goes high."""
    time, value = checked_waveform(time, value)
    level = 0.5 * np.max(value)
    high = np.nonzero(value > level)[0]
    if high.size == 0 or high[0] == 0:
        raise EdgeError("the waveform never rises through half its swing within the run")
    index = high[0]
    return float(np.interp(level, [value[index - 1], value[index]], [time[index - 1], time[index]]))


def last_fall_through_half(time, value):
    """The moment value last falls through half its largest swing, as when a trim pin goes low."""
    time, value = checked_waveform(time, value)
    level = 0.5 * np.max(value)
    high = np.nonzero(value > level)[0]
    if high.size == 0 or high[-1] == time.size - 1:
        raise EdgeError("the waveform never falls through half its swing within the run")
    index = high[-1]
    return float(np.interp(level, [value[index + 1], value[index]], [time[index + 1], time[index]]))


def time_window(columns, start, stop):
    """The columns between two moments, with samples interpolated at both ends."""
    time = np.asarray(columns["time"], dtype=float)
    if start >= stop or start < time[0] or stop > time[-1]:
        raise EdgeError(f"the window {start:.4g} to {stop:.4g} s reaches outside the run {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    return {name: np.interp(moments, time, values) if name != "time" else moments for name, values in columns.items()}
