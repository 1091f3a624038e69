import math

# segment edges closer than this are taken as the same instant
ALIGNMENT = 1e-12


def _inside(segments, start, end):
    if not segments:
        raise ValueError("no segments")
    if end <= start:
        raise ValueError(f"empty span {start:g} to {end:g}")
    chosen = [segment for segment in segments
              if segment.start >= start - ALIGNMENT and segment.end <= end + ALIGNMENT]
    if not chosen:
        raise ValueError(f"no segment between {start:g} and {end:g}")
    if abs(chosen[0].start - start) > ALIGNMENT or abs(chosen[-1].end - end) > ALIGNMENT:
        raise ValueError(f"span {start:g} to {end:g} does not fall on segment edges")
    return chosen


def teg_energy(segments, voc, resistance, start, end):
    """Energy that leaves the TEG's resistance, v (VOC - v) / R, over a span."""
    chosen = _inside(segments, start, end)
    return sum(voc * segment.integral_v - segment.integral_v2 for segment in chosen) / resistance


def power_pct(segments, voc, resistance, start, end):
    """Mean TEG power over a span, of VOC^2/4R."""
    if voc <= 0:
        raise ValueError(f"VOC of {voc:g} V")
    power = teg_energy(segments, voc, resistance, start, end) / (end - start)
    return 100 * power / (voc * voc / (4 * resistance))


def period_power_pct(segments, voc, resistance, interval_starts):
    """Mean TEG power over the whole periods between the first and last interval start."""
    if len(interval_starts) < 2:
        raise ValueError("a whole period needs two interval starts")
    return power_pct(segments, voc, resistance, interval_starts[0], interval_starts[-1])


def closures(segments, start, end):
    """Instants at which the switch closes inside a span."""
    times = []
    for before, after in zip(segments, segments[1:]):
        if not before.closed and after.closed and start <= after.start <= end:
            times.append(after.start)
    return times


def midpoint_error_pct(segments, voc, start, end, cycles=None):
    """Mean source voltage over whole switching cycles in a span, against VOC/2."""
    edges = closures(segments, start, end)
    if len(edges) < 2:
        raise ValueError(f"fewer than two closures between {start:g} and {end:g}")
    if cycles is not None:
        if len(edges) < cycles + 1:
            raise ValueError(f"{len(edges) - 1} whole cycles where {cycles} are measured")
        edges = edges[:cycles + 1]
    chosen = _inside(segments, edges[0], edges[-1])
    mean = sum(segment.integral_v for segment in chosen) / (edges[-1] - edges[0])
    return 100 * (mean / (voc / 2) - 1)


def mean_error_pct(segments, voc, start, end):
    """Mean source voltage over a span, against VOC/2."""
    chosen = _inside(segments, start, end)
    mean = sum(segment.integral_v for segment in chosen) / (end - start)
    return 100 * (mean / (voc / 2) - 1)


def agreement_pct(model, transistors):
    """Model figure against the transistors' figure, as a share of the latter."""
    for name, value in (("model", model), ("transistors", transistors)):
        if not math.isfinite(value):
            raise ValueError(f"{name} figure is {value}")
    if transistors <= 0:
        raise ValueError(f"transistors' figure of {transistors:g} leaves no scale")
    return 100 * abs(model - transistors) / transistors


def worst_magnitude(values):
    values = list(values)
    if not values:
        raise ValueError("no figures")
    return max(values, key=abs)
