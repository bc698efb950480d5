import numpy as np


def as_times(values, name, minimum=1):
    times = np.asarray(values, dtype=float)
    if times.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D sequence, got shape {times.shape}")
    if times.size < minimum:
        raise ValueError(f"{name}: {times.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(times)):
        raise ValueError(f"{name}: holds NaN or infinity")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name}: times do not increase")
    return times


def crossings(t, v, level, edge="rise"):
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = np.asarray(t, dtype=float)
    value = np.asarray(v, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or time.size != value.size:
        raise ValueError(f"time and value differ in shape: {time.shape} and {value.shape}")
    if not np.all(np.isfinite(value)):
        raise ValueError("value holds NaN or infinity")
    if not np.isfinite(level):
        raise ValueError(f"level {level} is not finite")
    time = as_times(time, "time", minimum=2)
    # a sample exactly at the level counts as above it
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    step = value[index + 1] - value[index]
    fraction = (level - value[index]) / step
    return time[index] + fraction * (time[index + 1] - time[index])


def tie(edges, period=None):
    times = as_times(edges, "edges", minimum=2 if period is None else 1)
    count = np.arange(times.size, dtype=float)
    if period is None:
        period, phase = np.polyfit(count, times, 1)
    else:
        if not period > 0:
            raise ValueError(f"period {period} is not positive")
        phase = np.mean(times - count * period)
    intervals = np.diff(times) / period
    if np.any((intervals < 0.5) | (intervals > 1.5)):
        worst = intervals[np.argmax(np.abs(intervals - 1))]
        raise ValueError(f"edges: an interval of {worst:.3f} periods, an edge is missing or extra")
    return times - (phase + count * period)


def dj_pp(tie_values):
    values = np.asarray(tie_values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"at least 2 time interval errors needed, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("time interval errors hold NaN or infinity")
    return float(values.max() - values.min())


def spur_harmonics_dbc(edge_times, f_out, f_ref):
    if not (f_out > 0 and f_ref > 0):
        raise ValueError(f"frequencies must be positive: f_out {f_out}, f_ref {f_ref}")
    ratio = round(f_out / f_ref)
    if ratio < 3 or abs(f_out / f_ref - ratio) > 1e-6 * ratio:
        raise ValueError(f"f_out/f_ref = {f_out / f_ref} is not a whole ratio of 3 or more")
    times = as_times(edge_times, "edge_times", minimum=ratio + 1)
    periods = (times.size - 1) // ratio
    samples = periods * ratio
    # the period comes from edges a whole number of reference periods apart, so a periodic
    # error leaves it untouched and any frequency offset cancels
    period = (times[samples] - times[0]) / samples
    if abs(period * f_out - 1) > 0.01:
        raise ValueError(f"edges run at {1 / period:.6g} Hz, not near f_out {f_out:.6g} Hz")
    error = tie(times[:samples], period)
    spectrum = np.fft.rfft(error)
    harmonics = np.arange(1, min(5, (ratio - 1) // 2) + 1)
    amplitude = 2 * np.abs(spectrum[harmonics * periods]) / samples
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.pi * f_out * amplitude)


def spur_dbc(edge_times, f_out, f_ref):
    return float(np.max(spur_harmonics_dbc(edge_times, f_out, f_ref)))


def cycles_between(ring_edges, injection_edges):
    ring = as_times(ring_edges, "ring_edges")
    injection = as_times(injection_edges, "injection_edges", minimum=2)
    # each interval is closed at its start: the edge at an injection counts once, in the
    # interval it opens
    starts = np.searchsorted(ring, injection, side="left")
    return np.diff(starts)


def count_error(counts, n):
    values = np.asarray(counts, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no counts")
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
        raise ValueError(f"counts are not whole numbers: {values}")
    return int(np.max(np.abs(values - n)))


def duty(rise_edges, fall_edges):
    rises = as_times(rise_edges, "rise_edges", minimum=2)
    falls = as_times(fall_edges, "fall_edges")
    starts = np.searchsorted(falls, rises[:-1], side="right")
    ends = np.searchsorted(falls, rises[1:], side="left")
    per_cycle = ends - starts
    if np.any(per_cycle != 1):
        cycle = int(np.flatnonzero(per_cycle != 1)[0])
        raise ValueError(f"cycle {cycle} from {rises[cycle]:.6g} s holds "
                         f"{per_cycle[cycle]} falling edges, not 1")
    high = falls[starts] - rises[:-1]
    cycles = high / np.diff(rises)
    return cycles, float(cycles.mean())


def edge_offset(natural, injected, tolerance):
    natural_times = as_times(natural, "natural")
    injected_times = as_times(injected, "injected")
    if not tolerance > 0:
        raise ValueError(f"tolerance {tolerance} is not positive")
    index = np.searchsorted(injected_times, natural_times)
    before = np.clip(index - 1, 0, injected_times.size - 1)
    after = np.clip(index, 0, injected_times.size - 1)
    nearest = np.where(np.abs(natural_times - injected_times[before])
                       <= np.abs(injected_times[after] - natural_times), before, after)
    offsets = natural_times - injected_times[nearest]
    alone = np.flatnonzero(np.abs(offsets) > tolerance)
    if alone.size:
        edge = int(alone[0])
        raise ValueError(f"natural edge {edge} at {natural_times[edge]:.6g} s has no injected "
                         f"edge within {tolerance:.3g} s")
    if np.unique(nearest).size != nearest.size:
        raise ValueError("two natural edges share one injected edge")
    return offsets
