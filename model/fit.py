import numpy as np
from scipy import optimize


class FitError(ValueError):
    pass


def kick_shifts(edge_sets, kicks, period, settle=1.2):
    """Lasting time shift of the ring's edges that each kick leaves, averaged over every edge set.

    An edge between a kick and settle periods after it is still moving, so the shift is read from the
    last edge before the kick to the first edge after that, less the whole periods between them at
    the local period of the undisturbed intervals.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= settle * period):
        raise FitError("kicks must be increasing and further apart than the settling time")
    shifts = np.full((len(edge_sets), kicks.size), np.nan)
    for row, edges in enumerate(edge_sets):
        edges = np.asarray(edges, dtype=float)
        if edges.size < 4 or np.any(np.diff(edges) <= 0):
            raise FitError(f"edge set {row}: too few or unordered edges")
        starts, ends = edges[:-1], edges[1:]
        disturbed = np.zeros(starts.size, dtype=bool)
        for kick in kicks:
            disturbed |= (ends > kick) & (starts < kick + settle * period)
        clean = ~disturbed
        for column, kick in enumerate(kicks):
            before = np.flatnonzero(edges < kick)
            after = np.flatnonzero(edges > kick + settle * period)
            if before.size == 0 or after.size == 0:
                continue
            first, last = before[-1], after[0]
            near = clean & (np.abs(starts - kick) < 12 * period)
            if np.count_nonzero(near) < 2:
                continue
            local = np.median(ends[near] - starts[near])
            shifts[row, column] = edges[last] - edges[first] - (last - first) * local
    if np.any(np.all(np.isnan(shifts), axis=0)):
        raise FitError("a kick has no undisturbed edges on either side")
    return np.nanmean(shifts, axis=0)


def kick_phases(kicks, reference_edges):
    """Position of each kick in the cycle, from 0 to 1, counted from the last reference edge before it."""
    reference = np.asarray(reference_edges, dtype=float)
    phases = []
    for kick in np.asarray(kicks, dtype=float):
        index = np.searchsorted(reference, kick) - 1
        if index < 0 or index + 1 >= reference.size:
            raise FitError(f"kick at {kick:.4g} s lies outside the reference edges")
        phases.append((kick - reference[index]) / (reference[index + 1] - reference[index]))
    return np.array(phases)


def white_and_flicker(frequencies, density, below):
    """White level (A^2/Hz) and 1/f coefficient (A^2) of a noise density, fitted up to a frequency."""
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or not np.all(np.isfinite(s)) or np.any(f <= 0):
        raise FitError("noise density needs positive frequencies and finite values of equal length")
    used = f <= below
    if np.count_nonzero(used) < 4 or np.any(s[used] <= 0):
        raise FitError(f"fewer than four positive points below {below:.3g} Hz")
    f, s = f[used], s[used]
    terms = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (white, flicker), _ = optimize.nnls(terms, np.ones_like(f))
    return float(white), float(flicker)


def dead_zone(offsets, net_widths, up_widths, down_widths, least_gain=0.5):
    """Largest offset about zero at which the net pump time grows at less than least_gain of the
    offset, and the reset time (both pulses at the smallest offset)."""
    offsets = np.asarray(offsets, dtype=float)
    net = np.asarray(net_widths, dtype=float)
    if offsets.ndim != 1 or offsets.size < 3 or offsets.shape != net.shape:
        raise FitError("dead zone needs three or more offsets with one net width each")
    centre = int(np.argmin(np.abs(offsets)))
    if np.count_nonzero(offsets > offsets[centre]) == 0 or np.count_nonzero(offsets < offsets[centre]) == 0:
        raise FitError("dead zone needs offsets on both sides of zero")
    others = np.arange(offsets.size) != centre
    gain = (net[others] - net[centre]) / (offsets[others] - offsets[centre])
    outer = [int(np.argmin(offsets)), int(np.argmax(offsets))]
    span = (net[outer[1]] - net[outer[0]]) / (offsets[outer[1]] - offsets[outer[0]])
    if span < least_gain:
        raise FitError(f"the net pump time follows the offset at a gain of {span:.2f}; a swapped up and dn?")
    short = np.abs(offsets[others])[gain < least_gain]
    reset = (up_widths[centre] + down_widths[centre]) / 2
    return (float(short.max()) if short.size else 0.0), float(reset)


def event_charges(time, current, windows, quiet, tail=0.25, residual=1e-18):
    """Charge of each event window (start, stop) less the leakage, and the leakage itself, the mean current
    over the quiet window before the events.

    An event has settled when the current over the last tail of its window, less the leakage, would
    carry less than residual charge over the whole window.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise FitError("charge needs increasing time points with one current each")
    if not np.all(np.isfinite(current)):
        raise FitError("the current holds NaN or infinity")

    def integral(start, stop, values):
        if not time[0] <= start < stop <= time[-1]:
            raise FitError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
        inside = (time > start) & (time < stop)
        if np.count_nonzero(inside) < 4:
            raise FitError(f"window {start:.4g} to {stop:.4g} s holds fewer than four time points")
        grid = np.concatenate([[start], time[inside], [stop]])
        return float(np.trapezoid(np.interp(grid, time, values), grid))

    leakage = integral(*quiet, current) / (quiet[1] - quiet[0])
    charges = []
    for index, (start, stop) in enumerate(windows):
        net = current - leakage
        late = stop - tail * (stop - start)
        left = integral(late, stop, net) / (stop - late) * (stop - start)
        if abs(left) > residual:
            raise FitError(f"event {index}: the current has not settled to its leakage by the window's end "
                           f"({left * 1e18:.2f} aC at the late rate)")
        charges.append(integral(start, stop, net))
    return np.array(charges), leakage
