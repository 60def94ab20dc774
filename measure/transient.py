"""Figures from transient records."""

import numpy as np

from . import MeasureError
from . import spectrum


def _window(time, values, start, stop):
    """Return the samples from start to stop, with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not stop > start:
        raise MeasureError(f"empty window {start:.6g} to {stop:.6g} s")
    if len(time) < 2 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(
            f"the record spans {time[0]:.6g} to {time[-1]:.6g} s, not {start:.6g} to {stop:.6g} s")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    return t, v


def average(time, values, start, stop):
    """Time average over start to stop."""
    t, v = _window(time, values, start, stop)
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (stop - start))


def largest_magnitude(time, values, start, stop):
    """Largest absolute value over start to stop."""
    _, v = _window(time, values, start, stop)
    return float(np.max(np.abs(v)))


def rising_edges(time, values, levels, start, stop):
    """Count the rising crossings of values through levels from start to stop."""
    _, v = _window(time, values, start, stop)
    _, level = _window(time, levels, start, stop)
    high = v > level
    return int(np.count_nonzero(high[1:] & ~high[:-1]))


def decay_ratio(time, output, source, step, frequency, least_response=0.25):
    """Envelope over periods 11 to 15 after a step over periods 1 to 5.

    The envelope is the largest deviation from the mean output over the
    period before the step. A filter that is stuck also decays, so the early
    envelope must reach least_response times the input step, and the mean
    output before the step must stay within 10 times the early envelope.
    """
    period = 1 / frequency
    baseline = average(time, output, step - period, step)
    deviation = np.asarray(output, dtype=float) - baseline
    early = largest_magnitude(time, deviation, step, step + 5 * period)
    late = largest_magnitude(time, deviation, step + 10 * period, step + 15 * period)

    # compare with the input step
    size = abs(average(time, source, step + 14 * period, step + 15 * period) - average(time, source, step - period, step))
    if size <= 0:
        raise MeasureError("no input step")
    if early < least_response * size:
        raise MeasureError(f"no response to the step: the output moves {early:.3g} for a {size:.3g} input step")

    # A bandpass output stands near zero, and a large standing current means a node is stuck at a rail.
    if abs(baseline) > 10 * early:
        raise MeasureError(f"the output stands at {baseline:.3g} before the step against a {early:.3g} response")
    return late / early


def settling_time(time, deviation, start, stop, band):
    """Time from start until |deviation| stays within band up to stop."""
    t, v = _window(time, deviation, start, stop)
    outside = np.abs(v) > band
    if outside[-1]:
        raise MeasureError(
            f"still {abs(v[-1]) * 1e3:.3g} mV off at {stop:.6g} s, outside the {band * 1e3:.3g} mV band")
    if not outside.any():
        return 0.0

    # interpolate the last exit from the band
    last = int(np.nonzero(outside)[0][-1])
    a, b = abs(v[last]), abs(v[last + 1])
    crossing = t[last] + (a - band) / (a - b) * (t[last + 1] - t[last])
    return float(crossing - start)


def period_amplitudes(time, values, frequency, start, count):
    """Amplitude at frequency over each of count whole periods from start."""
    period = 1 / frequency
    return np.array([
        spectrum.amplitudes(time, values, frequency, start + index * period, 1, [1])[0]
        for index in range(count)])


def recovery_time(time, values, frequency, start, stop, tolerance=0.1, final_periods=3):
    """Time from start until every period's amplitude stays within tolerance of the final one.

    The final amplitude is the mean over the last final_periods whole periods
    before stop, which must agree within a fifth of the tolerance. The answer
    is a whole number of periods.
    """
    count = int(np.floor((stop - start) * frequency + 1e-9))
    if count < final_periods + 1:
        raise MeasureError(f"too few periods after {start:.6g} s")
    levels = period_amplitudes(time, values, frequency, start, count)
    final = np.mean(levels[-final_periods:])
    if final <= 0:
        raise MeasureError("no signal at the end of the record")
    if np.ptp(levels[-final_periods:]) > tolerance / 5 * final:
        raise MeasureError("amplitude has not settled by the end of the record")
    outside = np.abs(levels / final - 1) > tolerance
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last >= count - final_periods:
        raise MeasureError("amplitude has not settled by the end of the record")
    return (last + 1) / frequency


def gain(time, output, source, frequency, start, periods, order=1):
    """Output over input amplitude at a harmonic of frequency, over whole periods from start."""
    out = spectrum.amplitudes(time, output, frequency, start, periods, [order])[0]
    into = spectrum.amplitudes(time, source, frequency, start, periods, [order])[0]
    if into <= 0:
        raise MeasureError(f"no input at {order * frequency:.6g} Hz")
    return float(out / into)
