"""Triangle figures of the slow-oscillator blocks"""

from dataclasses import dataclass

import numpy as np

from .wave import WaveformError, edges

# Keep the line fits clear of the comparator's kick and the pump's switching
FIT_GUARD = 5e-9


@dataclass
class Cycle:
    start: float
    end: float
    slope_up: float
    slope_down: float
    comparator_high: float
    comparator_low: float
    reversal_high: float
    reversal_low: float
    window_slope: float = float("nan")

    @property
    def delay_high(self):
        return self.comparator_high + self.reversal_high

    @property
    def delay_low(self):
        return self.comparator_low + self.reversal_low


def trip_point(sweep, output, level, rising):
    """Input where a swept comparator output crosses level, the sweep running either way."""
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if sweep.ndim != 1 or sweep.shape != output.shape or sweep.size < 2:
        raise WaveformError("sweep and output must be 1-D arrays of one length")
    steps = np.diff(sweep)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise WaveformError("the sweep must be monotonic")
    if steps[0] < 0:
        sweep, output, rising = sweep[::-1], output[::-1], not rising
    found = edges(sweep, output, level, rising=rising)
    if found.size != 1:
        raise WaveformError(f"the output crosses {level:g} {found.size} times in that direction, once expected")
    return float(found[0])


def line_crossing(time, signal, edge, before, after):
    """Time after edge where straight lines fitted over the before and after windows meet."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    lines = []
    for start, end in (before, after):
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 3:
            raise WaveformError(f"fewer than three points between {start:g} and {end:g} s")
        lines.append(np.polyfit(time[inside] - edge, signal[inside], 1))
    (slope_in, offset_in), (slope_out, offset_out) = lines
    if slope_in * slope_out >= 0:
        raise WaveformError(f"the ramp does not reverse at {edge:g} s")
    return (offset_out - offset_in) / (slope_in - slope_out)


def _one(times, start, end, what):
    inside = times[(times > start) & (times < end)]
    if inside.size != 1:
        raise WaveformError(f"{inside.size} {what} between {start:g} and {end:g} s, one expected")
    return inside[0]


def triangle_cycles(time, vint, direction, comparator, vth_high, vth_low, level):
    """Slopes and delays of every whole period of a triangle whose direction the bench reverses.

    A period runs from one falling direction edge (pump sourcing) to the next.
    """
    time = np.asarray(time, dtype=float)
    vint = np.asarray(vint, dtype=float)
    if vth_high <= vth_low:
        raise WaveformError("the upper trip point must lie above the lower one")
    window = vth_high - vth_low
    turn_up = edges(time, direction, level, rising=False)
    turn_down = edges(time, direction, level, rising=True)
    switch_high = edges(time, comparator, level, rising=True)
    switch_low = edges(time, comparator, level, rising=False)
    high_up = edges(time, vint, vth_high, rising=True)
    high_down = edges(time, vint, vth_high, rising=False)
    low_up = edges(time, vint, vth_low, rising=True)
    low_down = edges(time, vint, vth_low, rising=False)

    cycles = []
    for start, end in zip(turn_up[:-1], turn_up[1:]):
        top = _one(turn_down, start, end, "falling reversals")
        rise_low = _one(low_up, start, top, "upward crossings of the lower trip point")
        rise_high = _one(high_up, rise_low, top, "upward crossings of the upper trip point")
        fall_high = _one(high_down, top, end, "downward crossings of the upper trip point")
        fall_low = _one(low_down, fall_high, end, "downward crossings of the lower trip point")
        comparator_up = _one(switch_high, rise_high, top, "comparator rising edges before the reversal")
        comparator_down = _one(switch_low, fall_low, end, "comparator falling edges before the reversal")

        # Fit each line between the comparator edge and the bench reversal, or the trip crossing
        reversal_high = line_crossing(time, vint, top, (comparator_up + FIT_GUARD, top - FIT_GUARD),
                                      (top + 4 * FIT_GUARD, fall_high))
        next_low = low_up[low_up > end]
        if next_low.size == 0:
            raise WaveformError(f"the triangle stops before vint regains the lower trip point after {end:g} s")
        reversal_low = line_crossing(time, vint, end, (comparator_down + FIT_GUARD, end - FIT_GUARD),
                                     (end + 4 * FIT_GUARD, next_low[0]))
        cycles.append(Cycle(
            start=start,
            end=end,
            slope_up=window / (rise_high - rise_low),
            slope_down=window / (fall_low - fall_high),
            comparator_high=comparator_up - rise_high,
            comparator_low=comparator_down - fall_low,
            reversal_high=reversal_high,
            reversal_low=reversal_low,
        ))
    if not cycles:
        raise WaveformError("no whole triangle period")
    return cycles


def window_slope(time, vint, start, end, bottom, top, fraction):
    """Mean of the up and down slopes between start and end over the middle fraction of bottom to top."""
    centre = 0.5 * (top + bottom)
    half = 0.5 * fraction * (top - bottom)
    low, high = centre - half, centre + half
    slopes = []
    for rising in (True, False):
        first = edges(time, vint, low if rising else high, rising=rising)
        second = edges(time, vint, high if rising else low, rising=rising)
        first = first[(first >= start) & (first <= end)]
        for t0 in first:
            later = second[(second > t0) & (second <= end)]
            if later.size:
                slopes.append((high - low) / (later[0] - t0))
    if len(slopes) < 2:
        raise WaveformError(f"no up and down ramp between {low:.4f} and {high:.4f} V")
    return float(np.mean(slopes))


def triangle_period(vth_high, vth_low, slope_up, slope_down, delay_high, delay_low):
    """Mean period of a triangle that reverses a delay after each trip point."""
    if slope_up <= 0 or slope_down <= 0:
        raise ValueError("both slopes must be positive")
    if vth_high <= vth_low:
        raise ValueError("the upper trip point must lie above the lower one")
    swing = vth_high - vth_low + slope_up * delay_high + slope_down * delay_low
    return swing * (1 / slope_up + 1 / slope_down)
