"""Measurements on waveforms that ngspice writes with wrdata."""

import math

import numpy as np


class MeasureError(Exception):
    """The waveform file is missing, garbled, or lacks what is measured."""


def load_table(path, rising=True):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name. A transient's time
    must rise; a DC sweep's first column need not (rising=False)."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not names or rows.size == 0 or rows.shape[1] != len(names):
        raise MeasureError(f"{path} has {rows.shape[1] if rows.size else 0} columns for {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds values that are not finite")
    table = {name.lower(): rows[:, index] for index, name in enumerate(names)}
    if rising and np.any(np.diff(table[names[0].lower()]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name}; there are {', '.join(table)}") from None


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, values))


def average(time, values, start, stop):
    """Time average of values between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    span_time = np.concatenate(([start], time[inside], [stop]))
    span_values = np.interp(span_time, time, values)
    return float(np.trapezoid(span_values, span_time) / (stop - start))


def crossings(time, values, level=0.0):
    """(time, +1 for a rise or -1 for a fall) of each crossing of level, interpolated."""
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if above[index + 1] else -1))
    return found


def gap_spans(time, gate_voltages, start=0.0):
    """The least gap of each channel that rises above 0 V after start, as (gap in s, first edge, second
    edge, channel). The gap runs from another channel's V_GS falling below 0 V to the rise. Where another
    channel is still above 0 V at the rise, the gap is negative and runs to that channel's fall."""
    events = {name: crossings(time, values) for name, values in gate_voltages.items()}
    spans = []
    for name, own in events.items():
        for rise, sense in own:
            if sense < 0 or rise < start:
                continue
            found = []
            for other, values in gate_voltages.items():
                if other == name:
                    continue
                falls = [when for when, way in events[other] if way < 0]
                if np.interp(rise, time, values) > 0:
                    later = [when for when in falls if when > rise]
                    fall = later[0] if later else time[-1]
                    found.append((rise - fall, rise, fall, name))
                else:
                    earlier = [when for when in falls if when <= rise]
                    if earlier:
                        found.append((rise - earlier[-1], earlier[-1], rise, name))
            if found:
                spans.append(min(found, key=lambda span: span[0]))
    return spans


def break_before_make(time, gate_voltages, start=0.0):
    """Least gap from one channel's V_GS falling below 0 V to another's rising above it, in s.

    Where another channel is still above 0 V when one rises, the gap is negative: the time until
    that channel falls. Only rises after start count. None where no channel rises after start.
    """
    spans = gap_spans(time, gate_voltages, start)
    return min(span[0] for span in spans) if spans else None


def lowest_between(time, values, first, second):
    """Least of values from first to second, with both ends interpolated."""
    if not time[0] <= first <= second <= time[-1]:
        raise MeasureError(f"span {first:g} to {second:g} s lies outside the run")
    ends = np.interp([first, second], time, values)
    inside = values[(time > first) & (time < second)]
    return float(min(ends.min(), inside.min())) if inside.size else float(ends.min())


def settle_errors(time, out, windows, delay):
    """For each (edge time, channel, expected volts), the error of out at edge + delay, in V."""
    return [(channel, value_at(time, out, edge + delay) - expected) for edge, channel, expected in windows]


def channels_within(errors, limit, channels):
    """Count of channels whose every window is within limit."""
    seen = {channel for channel, _ in errors}
    if missing := [channel for channel in channels if channel not in seen]:
        raise MeasureError(f"channels {missing} were never selected")
    return sum(all(abs(error) <= limit for name, error in errors if name == channel) for channel in channels)


def worst_magnitude(values):
    """The entry of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(values, key=abs)


def figure(name, value):
    """A line that the sign-off tool reads as a figure."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no value")
    return f"{name} = {value:.6g}"
