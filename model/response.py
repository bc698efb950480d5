import math
from array import array
from dataclasses import dataclass

import numpy as np

from model import noise, plant

RATIO = 16
SETTLE = 300
# the plant's reference edges are shifted by this much whenever an offset is applied, because an
# event cannot be scheduled before the nominal edge that triggers it. Delay and offset together must
# stay inside the select window's lead of 0.375 ring periods.
REFERENCE_DELAY = 30e-12
OFFSET_LIMIT = 25e-12
RJ_BAND = (10e3, 100e6)


class ResponseError(RuntimeError):
    pass


class LoopPlant(plant.Plant):
    """The plant with reference edges moved by an offset per cycle, recording the natural duration of
    every injected cycle and, when asked, every ring edge."""

    def __init__(self, params, period_noise=None, reference_offset=None, record_edges=False):
        super().__init__(params, period_noise)
        self.reference_offset = reference_offset
        self.durations = []
        self.injected_at = []
        self.edges = array("d") if record_edges else None
        self.last_injection = None

    def reference_edge(self, time, moved=False):
        if self.reference_offset is not None and not moved:
            cycle = round(time / self.params.t_ref)
            offset = self.reference_offset(cycle)
            if abs(offset) > OFFSET_LIMIT:
                raise ResponseError(f"reference offset {offset * 1e12:.1f} ps beyond +-{OFFSET_LIMIT * 1e12:.0f} ps")
            self.schedule(time + REFERENCE_DELAY + offset, self.reference_edge, True)
            return
        if self.window and not self.held:
            if self.last_injection is not None:
                self.durations.append(self.expected - self.last_injection)
                self.injected_at.append(time)
            self.last_injection = time
        super().reference_edge(time)

    def ring_edge(self, time):
        if self.edges is not None:
            self.edges.append(time)
        super().ring_edge(time)


def lock_voltage(params, band):
    target = params.t_ref / RATIO
    return params.vmid - math.log(target / params.band_period(band)) / params.kvco_f


def locked(params, band=None, trim=None, period_noise=None, reference_offset=None, record_edges=False,
           settle=SETTLE):
    """A plant taken through the sequencer's restart into lock, with vctrl preset to its lock value."""
    band = params.ideal_band(RATIO) if band is None else band
    trim = params.ideal_trim() if trim is None else trim
    if band is None:
        raise ResponseError("no band reaches the target frequency")
    loop = LoopPlant(params, period_noise, reference_offset, record_edges)
    controls = dict(band=band, trim=trim, n16=1, inj_en=1, cp_en=0, lf_preset=0, hold=1, pfd_rst=1, div_rst_n=0)
    for _ in range(2):
        loop.step(plant.Controls(**controls))
    loop.v1 = loop.v2 = lock_voltage(params, band)
    controls.update(hold=0, div_rst_n=1)
    loop.step(plant.Controls(**controls))
    controls.update(pfd_rst=0)
    for _ in range(8):
        loop.step(plant.Controls(**controls))
    controls.update(cp_en=1)
    state = plant.Controls(**controls)
    for _ in range(settle):
        loop.step(state)
    if loop.offset is None or abs(loop.offset) > 5e-12:
        raise ResponseError(f"the plant did not lock: natural-to-injected offset {loop.offset}")
    loop.state = state
    return loop


def run(loop, cycles):
    for _ in range(int(cycles)):
        loop.step(loop.state)
    return loop


# tracking bandwidth

@dataclass
class Response:
    frequencies: np.ndarray
    gain: np.ndarray

    @property
    def magnitude_db(self):
        return 20 * np.log10(np.abs(self.gain))

    def bandwidth(self):
        """Lowest frequency where the magnitude falls through -3 dB, interpolated on log frequency."""
        level = self.magnitude_db
        below = np.flatnonzero(level < -3.0103)
        if below.size == 0 or below[0] == 0:
            raise ResponseError("the response does not fall through -3 dB inside the tones")
        index = below[0]
        ends = np.log10(self.frequencies[[index - 1, index]])
        values = level[[index - 1, index]]
        return float(10 ** np.interp(-3.0103, values[::-1], ends[::-1]))

    def peaking(self):
        return float(max(0.0, self.magnitude_db.max()))


def tone_bins(cycles, low, high, count, f_ref):
    bins = np.unique(np.round(np.geomspace(low, high, count) * cycles / f_ref).astype(int))
    if bins[0] < 1 or bins[-1] >= cycles // 2:
        raise ResponseError("tones outside the record")
    return bins


def multitone(bins, cycles, amplitude):
    """Phase offsets (s) for every cycle: equal tones at whole bins of the record, Schroeder phases."""
    count = len(bins)
    phases = np.pi * np.arange(count) ** 2 / count
    index = np.arange(cycles)
    return amplitude * np.cos(2 * np.pi * np.outer(index, bins) / cycles + phases).sum(axis=1)


def frequency_response(runner, f_ref, cycles=1 << 14, low=0.2e6, high=50e6, count=36, amplitude=0.4e-12):
    """Closed-loop gain from the reference period to the natural period (N times the ring's), from
    tones of reference phase modulation. runner(offsets) returns (reference edge times, natural durations),
    one each per cycle of the record."""
    bins = tone_bins(cycles, low, high, count, f_ref)
    offsets = multitone(bins, cycles, amplitude)
    reference, durations = runner(offsets)
    if len(reference) != cycles + 1 or len(durations) != cycles:
        raise ResponseError(f"the run returned {len(reference)} reference edges and {len(durations)} durations")
    periods = np.diff(reference)
    gain = np.fft.rfft(durations - durations.mean())[bins] / np.fft.rfft(periods - periods.mean())[bins]
    return Response(bins * f_ref / cycles, gain)


def plant_runner(params, band=None, trim=None, settle=SETTLE):
    """A runner for frequency_response on the plant, started in lock with the modulation already on."""

    def runner(offsets):
        record = len(offsets)
        loop = locked(params, band, trim, reference_offset=lambda cycle: offsets[cycle % record], settle=settle)
        start = len(loop.durations)
        run(loop, record + 1)
        durations = np.array(loop.durations[start:start + record + 1])
        reference = np.array(loop.injected_at[start:start + record + 1])
        if durations.size != record + 1:
            raise ResponseError("the plant skipped injections during the record")
        return reference, durations[1:]

    return runner


# phase step

def step_change(params, step, cycles, band=None, trim=None, settle=SETTLE):
    """Change of the natural duration (N ring periods) per reference cycle after a reference phase step.

    Element 0 is the cycle that starts at the first late reference edge. The change is taken against
    the mean duration of the eight cycles before the step.
    """
    if not 0 < abs(step) <= OFFSET_LIMIT:
        raise ResponseError(f"step {step} must lie within +-{OFFSET_LIMIT * 1e12:.0f} ps and not be zero")
    state = {"step_cycle": None}

    def offset(cycle):
        late = state["step_cycle"] is not None and cycle >= state["step_cycle"]
        return step if late else 0.0

    loop = locked(params, band, trim, reference_offset=offset, settle=settle)
    before = len(loop.durations)
    # the edge that ends the next plant cycle is the first late one
    state["step_cycle"] = loop.cycle + 1
    run(loop, cycles + 2)
    durations = np.array(loop.durations)
    if before < 8 or durations.size < before + 1 + cycles:
        raise ResponseError("too few injected cycles around the step")
    baseline = durations[before - 8:before].mean()
    return durations[before + 1:before + 1 + cycles] - baseline


def model_error_pct(model, transistor):
    """Worst difference over the cycles, both changes normalised to the transistor run's peak."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.ndim != 1 or model.size < 2:
        raise ResponseError(f"the changes differ in shape: {model.shape} and {transistor.shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise ResponseError("a change holds NaN or infinity")
    peak = transistor[np.argmax(np.abs(transistor))]
    if peak == 0:
        raise ResponseError("the transistor run shows no change")
    return float(np.max(np.abs(model / peak - transistor / peak)) * 100)


# random jitter

@dataclass
class NoiseSources:
    sigma: float
    corner: float
    filter_frequencies: np.ndarray
    filter_density: np.ndarray


def perturbations(params, sources, count, parts, seed=1):
    """Period perturbation of every ring cycle from the chosen parts: white, flicker, filter."""
    rng = np.random.default_rng(seed)
    rate = RATIO * params.f_ref
    white = rng.standard_normal(count) * sources.sigma
    total = np.zeros(count)
    if "white" in parts:
        total += white
    if "flicker" in parts and sources.corner > 0:
        total += noise.flicker_filtered(white, sources.sigma, rate, sources.corner, rng) - white
    if "filter" in parts:
        density = noise.averaged(sources.filter_frequencies, sources.filter_density, params.t_ref)
        steps = noise.shaped(count // RATIO + 1, params.f_ref, sources.filter_frequencies, density, rng)
        total += -params.t_ref / RATIO * params.kvco_f * np.repeat(steps, RATIO)[:count]
    return total


def output_jitter(params, sources, cycles, parts, segment, band=None, trim=None, seed=1):
    """Jitter density of the output edges (s^2/Hz) and its rms over RJ_BAND, from a locked run."""
    count = RATIO * (cycles + SETTLE + 64)
    values = perturbations(params, sources, count, parts, seed)
    source = iter(values)

    def draw():
        try:
            return next(source)
        except StopIteration:
            raise ResponseError("the period perturbations ran out") from None

    loop = locked(params, band, trim, period_noise=draw, record_edges=True)
    start = len(loop.edges)
    run(loop, cycles)
    edges = np.frombuffer(loop.edges, dtype=float)[start:]
    tie = random_tie(edges, params.t_ref / RATIO)
    frequencies, density = noise.jitter_density(tie, RATIO * params.f_ref, segment)
    return frequencies, density, noise.integrated(frequencies, density, *RJ_BAND)


def random_tie(edges, period):
    """Time interval error of the edges less its pattern repeated every reference cycle."""
    edges = np.asarray(edges, dtype=float)
    whole = (edges.size // RATIO) * RATIO
    if whole < 4 * RATIO:
        raise ResponseError(f"{edges.size} edges are too few")
    edges = edges[:whole]
    intervals = np.diff(edges) / period
    if np.any(np.abs(intervals - 1) > 0.5):
        raise ResponseError("an output edge is missing or extra")
    tie = edges - edges[0] - np.arange(whole) * period
    pattern = tie.reshape(-1, RATIO)
    return (pattern - pattern.mean(axis=0)).ravel()
