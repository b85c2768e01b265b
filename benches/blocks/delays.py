"""Clock delays, code steps and phase skews on the delay line and deskew block waveforms."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import crossings  # noqa: E402


def check_pulses(time, values, level, period):
    """Fails unless every high and low phase between the first and last edge lasts 0.2 to 0.8 of a period.

    A lost or merged pulse leaves a phase of 1.5 periods or more, and a runt one of almost none.
    """
    edges = np.sort(np.concatenate([crossings(time, values, level, "rise"),
                                    crossings(time, values, level, "fall")]))
    if len(edges) < 3:
        raise ValueError("fewer than three edges on the output")
    phases = np.diff(edges)
    bad = np.flatnonzero((phases < 0.2 * period) | (phases > 0.8 * period))
    if bad.size:
        raise ValueError(f"a clock phase of {phases[bad[0]]:.4g} s starts at {edges[bad[0]]:.4g} s")


def burst_delays(time, source, output, level, windows, period, tail=0):
    """Delay of the rising edge tail places before the last in each window, from source to output.

    Each window holds one burst of clock pulses, and the line is empty at both of its ends, so the
    output must show exactly as many rising edges as the source, each after its own. A lost, added
    or runt pulse fails, and so does an output edge still missing at the window's end.
    """
    delays = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 3:
            raise ValueError(f"no waveform between {start:.4g} and {stop:.4g} s")
        part = time[inside]
        launches = crossings(part, source[inside], level, "rise")
        arrivals = crossings(part, output[inside], level, "rise")
        if launches.size <= tail:
            raise ValueError(f"{launches.size} source edges between {start:.4g} and {stop:.4g} s, "
                             f"too few to measure {tail} before the last")
        if len(arrivals) != len(launches):
            raise ValueError(f"{len(launches)} source edges but {len(arrivals)} output edges "
                             f"between {start:.4g} and {stop:.4g} s")
        check_pulses(part, output[inside], level, period)
        if np.any(arrivals <= launches):
            raise ValueError(f"an output edge comes before its source edge after {start:.4g} s")
        delays.append(arrivals[-1 - tail] - launches[-1 - tail])
    return np.array(delays)


def code_steps(delays, pairs):
    """Delay after minus delay before for each (before, after) pair of indices."""
    delays = np.asarray(delays, dtype=float)
    if not np.isfinite(delays).all():
        raise ValueError("a delay is not finite")
    return np.array([delays[after] - delays[before] for before, after in pairs])


def worst(values, names):
    """The smallest value and its name, whatever the order."""
    values = np.asarray(values, dtype=float)
    if not values.size or len(values) != len(names):
        raise ValueError("no values, or names that do not match them")
    index = int(np.argmin(values))
    return values[index], names[index]


def phase_skew(time, even, odd, level, start, stop, half_period):
    """Mean time of the odd phase's rising edges after the even phase's, less half a period.

    Only rising even edges between start and stop count, each paired with the next rising odd edge.
    """
    even_edges = crossings(time, even, level, "rise")
    odd_edges = crossings(time, odd, level, "rise")
    even_edges = even_edges[(even_edges > start) & (even_edges < stop)]
    if not even_edges.size:
        raise ValueError("no even edge in the window")
    skews = []
    for edge in even_edges:
        later = odd_edges[odd_edges > edge]
        if not later.size:
            raise ValueError(f"no odd edge after the even edge at {edge:.4g} s")
        gap = later[0] - edge
        if gap > 2 * half_period:
            raise ValueError(f"the odd edge comes {gap:.4g} s after the even edge, a pulse is missing")
        skews.append(gap - half_period)
    return float(np.mean(skews))


def nulling_code(skews, codes):
    """The code whose skew lies nearest zero, from skews measured in code order.

    The skews must change sign over the codes, so a trim that cannot null the skew fails.
    """
    skews = np.asarray(skews, dtype=float)
    if len(skews) != len(codes) or len(skews) < 2:
        raise ValueError("need at least two skews, one a code")
    if not np.isfinite(skews).all():
        raise ValueError("a skew is not finite")
    if skews.min() > 0 or skews.max() < 0:
        raise ValueError(f"the skew does not change sign from {skews[0]:.4g} to {skews[-1]:.4g}")
    index = int(np.argmin(np.abs(skews)))
    return codes[index], skews[index]


def running_delays(time, source, output, level, launches, period, longest):
    """Delay from each given source rising edge to the output rising edge it makes, on a running clock.

    The clock runs through the whole waveform and the output must keep every pulse, so the n-th rising
    output edge belongs to the n-th rising source edge. A lost, added or runt pulse fails, and so does
    a given edge that is no source edge, an output edge missing at the end, or a delay outside 0 to
    longest.
    """
    sources = crossings(time, source, level, "rise")
    arrivals = crossings(time, output, level, "rise")
    if sources.size < 2 or arrivals.size < 2:
        raise ValueError("fewer than two rising edges on the source or the output")
    if not sources[0] < arrivals[0] < sources[0] + longest:
        raise ValueError(f"the first output edge at {arrivals[0]:.4g} s is not the first source edge's")
    check_pulses(time, output, level, period)
    delays = []
    for launch in launches:
        index = int(np.argmin(np.abs(sources - launch)))
        if abs(sources[index] - launch) > period / 4:
            raise ValueError(f"no source edge near {launch:.4g} s")
        if index >= arrivals.size:
            raise ValueError(f"the output edge of the source edge at {sources[index]:.4g} s is missing")
        delay = arrivals[index] - sources[index]
        if not 0 < delay < longest:
            raise ValueError(f"a delay of {delay:.4g} s from {sources[index]:.4g} s, outside 0 to {longest:.4g} s")
        delays.append(delay)
    return np.array(delays)
