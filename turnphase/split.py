import numpy as np

from turnphase.edges import EdgeError, rising_edges
from turnphase.phase import edge_phase, tone_phase, wrap_degrees

TONE_HZ = 1e6


def signed_error(result):
    """Measured minus true phase difference in degrees, from a phase_error result."""
    return float(wrap_degrees(result["measured_deg"] - result["true_deg"]))


def whole_cycles(time, frequency=TONE_HZ):
    cycles = int(np.floor((time[-1] - time[0]) * frequency * (1 + 1e-9)))
    if cycles < 2:
        raise EdgeError(f"the window holds {cycles} cycles, fewer than two")
    return time[0], cycles


def crossing_phase(time, value, threshold, frequency=TONE_HZ):
    """Phase in degrees of the rising crossings of value through threshold, against sin(2 pi f t)."""
    start, cycles = whole_cycles(time, frequency)
    edges = rising_edges(time, value, threshold, period=1 / frequency, start=start, stop=start + cycles / frequency)
    if edges.size < cycles - 1:
        raise EdgeError(f"{edges.size} rising crossings in {cycles} cycles")
    return edge_phase(edges, frequency)


def fundamental(time, value, frequency=TONE_HZ):
    """Amplitude and phase in degrees of the tone over the window's whole cycles."""
    start, cycles = whole_cycles(time, frequency)
    return tone_phase(time, value, frequency, start, cycles)


def first_rise(time, value, threshold):
    edges = rising_edges(time, value, threshold)
    if edges.size == 0:
        raise EdgeError("the output never rises")
    return float(edges[0])


def spread(errors):
    """Mean, standard deviation over samples and worst magnitude of signed errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2:
        raise ValueError("a spread needs at least two samples")
    return {"mean": float(np.mean(errors)), "sigma": float(np.std(errors, ddof=1)),
            "worst": float(np.max(np.abs(errors)))}


def sigma_ratio(errors, base):
    """Ratio of the sample deviations of errors and base, with its relative standard error.

    Each sigma from n samples has a relative standard error near 1/sqrt(2(n-1)), about a quarter at ten, and
    the two sets are independent dies, so the errors add in quadrature.
    """
    errors, base = np.asarray(errors, dtype=float), np.asarray(base, dtype=float)
    if min(errors.size, base.size) < 2:
        raise ValueError("a ratio of spreads needs at least two samples in each set")
    ratio = spread(errors)["sigma"] / spread(base)["sigma"]
    return ratio, float(np.sqrt(1 / (2 * (errors.size - 1)) + 1 / (2 * (base.size - 1))))
