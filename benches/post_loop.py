import numpy as np

import measure


def window_mean(times, values, start, stop):
    inside = (times >= start) & (times <= stop)
    if not inside.any():
        raise measure.MeasureError(f"no sample between {start:.4g} s and {stop:.4g} s")
    return float(values[inside].mean())


def settled_after(times, values, start, final, tolerance):
    """Last time after start at which values lie outside final +- tolerance * |final|, or start if never."""
    if final == 0:
        raise measure.MeasureError("final value is zero, so a relative band has no width")
    after = times >= start
    outside = np.nonzero(after & (np.abs(values - final) > tolerance * abs(final)))[0]
    if not len(outside):
        return start
    last = outside[-1]
    if last == len(times) - 1:
        raise measure.MeasureError(f"still outside {tolerance:.0%} of its final value at the end of the window")
    return float(times[last + 1])


def overshoot_pct(times, values, start, stop, initial, final):
    """Largest excursion beyond the final value, in the direction of the change, as a share of the change."""
    change = final - initial
    if abs(change) < 1e-9 * max(abs(initial), abs(final), 1.0):
        raise measure.MeasureError("the control does not move, so the loop did not act on the step")
    inside = (times >= start) & (times <= stop)
    if not inside.any():
        raise measure.MeasureError(f"no sample between {start:.4g} s and {stop:.4g} s")
    beyond = (values[inside] - final) * np.sign(change)
    return max(float(beyond.max()), 0.0) / abs(change) * 100


def rising_edge(time, signal, start):
    """First time after start at which signal rises through half of its largest value after start."""
    after = time >= start
    level = 0.5 * np.max(signal[after])
    low = np.nonzero(after & (signal < level))[0]
    if not len(low):
        raise measure.MeasureError("signal is high from the start on")
    high = np.nonzero((np.arange(len(time)) > low[0]) & (signal >= level))[0]
    if not len(high):
        raise measure.MeasureError("signal never rises")
    index = high[0]
    fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
