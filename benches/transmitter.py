"""Bench transmitter: open-circuit source voltages of the data and clock lanes."""

from prbs import SYNC_BITS, prbs7

SOURCE_RESISTANCE = 50.0
HS_LOW = 0.0
HS_HIGH = 0.4
LP_LOW = 0.0
LP_HIGH = 0.7
HS_EDGE = 25e-12 / 0.6
LP_EDGE = 0.5e-9
POINTS_PER_LINE = 8


def check(burst):
    if not 1 <= burst.seed <= 0x7F:
        raise ValueError(f"PRBS7 seed {burst.seed:#x} is not a non-zero 7-bit state")
    if not burst.ui > HS_EDGE:
        raise ValueError(f"bit rate {burst.bitrate:g} leaves no room for {HS_EDGE * 1e12:.1f} ps edges")


def payload(burst):
    check(burst)
    return prbs7(burst.payload_bits, burst.seed)


def hs_levels(bit):
    return (HS_HIGH, HS_LOW) if bit else (HS_LOW, HS_HIGH)


def ramps(levels, start, end):
    """Breakpoints of (time, level, edge) steps, each edge a linear ramp centred on its time."""
    points = [(start, *levels[0][1])]
    for (time, level, edge) in levels[1:]:
        previous = points[-1][1:]
        if level == previous:
            continue
        if time - edge / 2 <= points[-1][0]:
            raise ValueError(f"edge at {time * 1e9:.4f} ns overlaps the one before")
        points.append((time - edge / 2, *previous))
        points.append((time + edge / 2, *level))
    points.append((end, *points[-1][1:]))
    return points


def hs_bits(burst):
    """Every bit sent in HS, from hs_start, with the index of the first sync bit."""
    zeros = round((burst.sync_start - burst.hs_start) / burst.ui)
    data = payload(burst)
    trail = [1 - data[-1]] * burst.trail_bits
    return [0] * zeros + SYNC_BITS + data + trail, zeros


def data_points(burst):
    """(time, vp, vn) breakpoints of the data lane for one burst."""
    bits, _ = hs_bits(burst)
    steps = [(0.0, (LP_HIGH, LP_HIGH), LP_EDGE),
             (burst.lp01, (LP_LOW, LP_HIGH), LP_EDGE),
             (burst.lp10, (LP_HIGH, LP_LOW), LP_EDGE)]
    steps += [(burst.hs_start + index * burst.ui, hs_levels(bit), LP_EDGE if index == 0 else HS_EDGE)
              for index, bit in enumerate(bits)]
    steps.append((burst.lp11, (LP_HIGH, LP_HIGH), LP_EDGE))
    return ramps(steps, 0.0, burst.end)


def clock_points(burst):
    """(time, vp, vn) breakpoints of the forwarded clock, p rising at the centre of every even bit."""
    check(burst)
    first_rise = burst.sync_start + burst.ui / 2
    period = 2 * burst.ui
    rise = first_rise - period * int(first_rise // period)
    if rise < HS_EDGE:
        rise += period
    steps = [(0.0, hs_levels(0), HS_EDGE)]
    while rise + burst.ui + HS_EDGE < burst.end:
        steps.append((rise, hs_levels(1), HS_EDGE))
        steps.append((rise + burst.ui, hs_levels(0), HS_EDGE))
        rise += period
    return ramps(steps, 0.0, burst.end)


def source_lines(name, node_p, node_n, points):
    """Behavioural PWL sources and their 50 ohm resistors for one lane.

    A B source reads its table at the simulator's own time points. A V source's PWL puts a breakpoint on
    every corner and restarts the step from a tenth of the gap after each one, which cost the lane deck
    a fifth of its time points at a 5 ps maximum step.
    """
    times = [point[0] for point in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{name}: breakpoint times must increase")
    # A B source's pwl extrapolates its first and last segments, where a V source holds its end values.
    if len(points) < 2 or times[0] != 0.0 or tuple(points[-1][1:]) != tuple(points[-2][1:]):
        raise ValueError(f"{name}: the table must start at 0 and end level")
    lines = []
    for column, side, node in ((0, "p", node_p), (1, "n", node_n)):
        source = f"{name}_source_{side}"
        pairs = [f"{time:.9e},{point[column]:.4g}" for time, *point in points]
        lines.append(f"B{name}_{side} {source} 0 v = pwl(time,")
        for start in range(0, len(pairs), POINTS_PER_LINE):
            last = start + POINTS_PER_LINE >= len(pairs)
            lines.append("+ " + ",".join(pairs[start:start + POINTS_PER_LINE]) + (")" if last else ","))
        lines.append(f"R{name}_{side} {source} {node} {SOURCE_RESISTANCE:g}")
    return lines
