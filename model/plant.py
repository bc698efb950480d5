import heapq
import math
from dataclasses import dataclass
from typing import Callable, Optional

import numpy as np

TRIM_MID = 32
BAND_CODES = 128
TRIM_CODES = 64


@dataclass(frozen=True)
class Parameters:
    """Plant parameters, nominal at tt. Times in seconds, voltages in volts."""
    f_ref: float = 250e6
    vdd: float = 0.70

    # ring at vmid, with band_step the period step of one band LSB against band 0
    f_fast: float = 5.69e9
    band_step: float = 0.0127
    band_weights: tuple = (1, 2, 4, 8, 16, 32, 64)
    kvco_f: float = 0.5
    window_open: float = 0.375

    # vctrl tunes the ring over vmid +- fine_span and the period holds beyond it. The range flags rise
    # above flag_high * vdd and below flag_low * vdd, as the comparators trip at tt
    fine_span: float = 0.14
    flag_high: float = 0.66
    flag_low: float = 0.35

    # pfd and trim delay
    pdd_delay: float = 60e-12
    fbg_delay: float = 60e-12
    trim_lsb: float = 0.65e-12
    pfd_reset: float = 168e-12
    tau_win: float = 188e-12

    # pump and filter
    icp: float = 20e-6
    dn_mismatch: float = 0.0
    c1: float = 0.5e-12
    r2: float = 40e3
    c2: float = 0.1e-12

    # net pump charge into C1 per reference cycle against fbg less ref_pdd, rows (s, C); empty keeps
    # the currents alone, which give Icp e less the down mismatch over the reset
    charge_table: tuple = ()

    # trim detector
    bbpd_offset: float = 0.0
    bbpd_delay: float = 100e-12

    # ref_clk to the logic's outputs at the analog blocks
    logic_delay: float = 40e-12

    def __post_init__(self):
        positive = ("f_ref", "vdd", "f_fast", "band_step", "kvco_f", "window_open", "fine_span", "trim_lsb", "pfd_reset",
                    "tau_win", "icp", "c1", "r2", "c2", "logic_delay")
        for name in positive:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        for name in ("pdd_delay", "fbg_delay", "dn_mismatch", "bbpd_offset", "bbpd_delay"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ValueError(f"{name} must be a finite number, not {value!r}")
        if len(self.band_weights) != 7 or any(not weight > 0 for weight in self.band_weights):
            raise ValueError(f"band_weights needs seven positive weights, not {self.band_weights!r}")
        if not 0 < self.flag_low < 0.5 < self.flag_high < 1:
            raise ValueError(f"flag_low {self.flag_low!r} and flag_high {self.flag_high!r} must lie below and above 0.5 vdd")
        if self.logic_delay >= 0.5 / self.f_ref:
            raise ValueError("logic_delay must be shorter than half a reference period")
        # a table read back from json comes as lists
        object.__setattr__(self, "charge_table", checked_table(self.charge_table))

    @property
    def t_ref(self):
        return 1 / self.f_ref

    @property
    def vmid(self):
        return self.vdd / 2

    @property
    def tau_filter(self):
        return self.r2 * self.c1 * self.c2 / (self.c1 + self.c2)

    def band_period(self, band):
        """Natural period at vctrl = vmid."""
        if not 0 <= band < BAND_CODES:
            raise ValueError(f"band {band} outside 0..{BAND_CODES - 1}")
        load = sum(weight for bit, weight in enumerate(self.band_weights) if band >> bit & 1)
        return (1 + self.band_step * load) / self.f_fast

    def natural_period(self, band, vctrl):
        tuned = min(max(vctrl - self.vmid, -self.fine_span), self.fine_span)
        return self.band_period(band) * math.exp(-self.kvco_f * tuned)

    def range_flags(self, vctrl):
        """The vctrl comparators' outputs (high, low)."""
        return int(vctrl > self.flag_high * self.vdd), int(vctrl < self.flag_low * self.vdd)

    def ideal_band(self, ratio):
        """The code that a search on sign decisions ends at: the slowest band not slower than the target."""
        target = self.t_ref / ratio
        fast_enough = [band for band in range(BAND_CODES) if self.band_period(band) <= target]
        return max(fast_enough) if fast_enough else None

    def balance_offset(self, trim):
        """Natural-to-injected offset at which the PFD balances: the delays, and with a charge table the
        input time difference at which the pump leaves no net charge."""
        pump = self.charge_balance() if self.charge_table else 0.0
        return self.pdd_delay + self.trim_lsb * (trim - TRIM_MID) - self.fbg_delay + pump

    def pump_charge(self, offset):
        """Net charge of one pfd event whose fbg edge comes offset after ref_pdd: the table, with the
        slope of its end rows beyond them."""
        offsets, charges = np.array(self.charge_table).T
        if offsets[0] <= offset <= offsets[-1]:
            return float(np.interp(offset, offsets, charges))
        inner, outer = (1, 0) if offset < offsets[0] else (-2, -1)
        slope = (charges[outer] - charges[inner]) / (offsets[outer] - offsets[inner])
        return float(charges[outer] + slope * (offset - offsets[outer]))

    def charge_balance(self):
        """Input time difference at which a pfd event leaves no net charge."""
        offsets, charges = np.array(self.charge_table).T
        rising = np.flatnonzero(charges > 0)
        if rising.size == 0:
            index = offsets.size - 1
        else:
            index = min(max(rising[0], 1), offsets.size - 1)
        below, above = index - 1, index
        slope = (charges[above] - charges[below]) / (offsets[above] - offsets[below])
        return float(offsets[above] - charges[above] / slope)

    def ideal_trim(self):
        """The code that the trim search ends at: the largest code whose offset is not above zero."""
        fitting = [trim for trim in range(TRIM_CODES) if self.balance_offset(trim) + self.bbpd_offset <= 0]
        return max(fitting) if fitting else 0


def checked_table(table):
    try:
        rows = tuple((float(offset), float(charge)) for offset, charge in table)
    except (TypeError, ValueError) as error:
        raise ValueError(f"charge_table needs rows of an offset and a charge: {error}") from None
    if not rows:
        return rows
    if len(rows) < 3:
        raise ValueError(f"charge_table needs three rows or more, not {len(rows)}")
    offsets, charges = np.array(rows).T
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(charges)):
        raise ValueError("charge_table holds NaN or infinity")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("charge_table offsets must increase")
    if not offsets[0] < 0 < offsets[-1]:
        raise ValueError("charge_table must reach both sides of zero")
    # a charge that falls anywhere gives the loop more than one balance
    steps = np.diff(charges)
    if np.any(steps < 0) or steps[0] <= 0 or steps[-1] <= 0:
        raise ValueError("charge_table charges must rise with the offset, and strictly at both ends")
    return rows


@dataclass(frozen=True)
class Controls:
    band: int = 64
    trim: int = TRIM_MID
    n16: int = 1
    inj_en: int = 0
    cp_en: int = 0
    lf_preset: int = 1
    hold: int = 1
    pfd_rst: int = 1
    div_rst_n: int = 0
    clk_en: int = 0

    def __post_init__(self):
        if not (isinstance(self.band, int) and 0 <= self.band < BAND_CODES):
            raise ValueError(f"band {self.band!r} outside 0..{BAND_CODES - 1}")
        if not (isinstance(self.trim, int) and 0 <= self.trim < TRIM_CODES):
            raise ValueError(f"trim {self.trim!r} outside 0..{TRIM_CODES - 1}")
        for name in ("n16", "inj_en", "cp_en", "lf_preset", "hold", "pfd_rst", "div_rst_n", "clk_en"):
            if getattr(self, name) not in (0, 1):
                raise ValueError(f"{name} must be 0 or 1, not {getattr(self, name)!r}")

    @property
    def ratio(self):
        return 16 if self.n16 else 12


@dataclass(frozen=True)
class Readings:
    err_up: int
    err_dn: int
    inj_early: int
    vctrl_high: int = 0
    vctrl_low: int = 0


@dataclass
class Launch:
    time: float
    pfd_rst_at_ref: Optional[int] = None
    first_fbg: Optional[float] = None
    pfd_rst_at_fbg: Optional[int] = None


class Plant:
    """The analog blocks around bc_ctrl, event by event. step() runs one ref_clk cycle."""

    def __init__(self, params=None, period_noise: Optional[Callable[[], float]] = None):
        self.params = params or Parameters()
        self.period_noise = period_noise
        self.cycle = 0
        self.time = 0.0
        self.controls = Controls()
        self.queue = []
        self.order = 0

        self.v1 = self.v2 = self.params.vmid

        self.held = True
        self.ring_token = 0
        self.count = None
        self.window = False
        self.expected = None
        self.period = self.params.natural_period(self.controls.band, self.v2)

        self.up = self.dn = 0
        self.up_since = self.dn_since = None
        self.pfd_token = 0
        self.err_up = self.err_dn = self.inj_early = 0
        self.fbg_to_drop = 0

        self.offset = None
        self.phase_error = None
        self.injections = 0
        self.last_pdd = None
        self.last_fbg = None
        self.launches = []
        self.fbg_edges = []
        self.violations = []

    @property
    def vctrl(self):
        return self.v2

    @property
    def locked(self):
        return self.phase_error is not None and abs(self.phase_error) < 5e-12

    def natural_period(self):
        return self.params.natural_period(self.controls.band, self.v2)

    def step(self, controls, mid_cycle=None):
        """Runs one reference cycle. controls apply from the rising ref_clk edge and mid_cycle from the
        falling one. Returns the error bits as the logic samples them at the next rising edge."""
        p = self.params
        start = self.cycle * p.t_ref
        self.schedule(start + p.logic_delay, self.apply, controls)
        self.schedule(start + p.t_ref / 2 + p.logic_delay, self.apply, mid_cycle or controls)
        self.schedule(start + p.t_ref, self.reference_edge)

        self.run_until(start + p.t_ref)
        readings = Readings(self.err_up, self.err_dn, self.inj_early, *self.params.range_flags(self.v2))
        self.run_until(start + p.t_ref + p.logic_delay)
        self.cycle += 1
        return readings

    def scramble(self, rng):
        """Random ring phase, divider count, PFD state and error bits, as a restart may find them."""
        p = self.params
        ratio = self.controls.ratio
        if not self.held:
            self.ring_token += 1
            self.window = False
            self.expected = None
            self.schedule(self.time + rng.uniform(0, self.period), self.natural_edge, self.ring_token)
        if self.count is not None:
            self.count = int(rng.integers(0, ratio))
        if not self.controls.pfd_rst:
            self.set_pfd(int(rng.integers(0, 2)), int(rng.integers(0, 2)))
            if self.up and self.dn:
                self.schedule(self.time + p.pfd_reset, self.clear_pfd, self.pfd_token)
        self.err_up, self.err_dn = int(rng.integers(0, 2)), int(rng.integers(0, 2))

    def lose_fbg(self, edges=1):
        self.fbg_to_drop += edges

    # event queue

    def schedule(self, time, action, *data):
        heapq.heappush(self.queue, (time, self.order, action, data))
        self.order += 1

    def run_until(self, end):
        while self.queue and self.queue[0][0] < end:
            time, _, action, data = heapq.heappop(self.queue)
            self.advance(time)
            action(time, *data)
        self.advance(end)

    # pump and filter

    def pump_current(self):
        c = self.controls
        if not c.cp_en or c.lf_preset:
            return 0.0
        return self.params.icp * (self.up - (1 + self.params.dn_mismatch) * self.dn)

    def advance(self, time):
        p = self.params
        dt = time - self.time
        if dt < -1e-15:
            raise RuntimeError(f"event at {time:.6e} s before the plant time {self.time:.6e} s")
        time = max(time, self.time)
        if self.controls.lf_preset:
            self.v1 = self.v2 = p.vmid
        elif time > self.time:
            self.v1 += self.pump_current() * dt / p.c1
            self.v1 = min(max(self.v1, 0.0), p.vdd)
            settled = (p.c1 * self.v1 + p.c2 * self.v2) / (p.c1 + p.c2)
            difference = (self.v1 - self.v2) * math.exp(-dt / p.tau_filter)
            self.v1 = settled + difference * p.c2 / (p.c1 + p.c2)
            self.v2 = settled - difference * p.c1 / (p.c1 + p.c2)
        self.time = time

    # logic outputs

    def apply(self, time, new):
        old = self.controls
        if new.ratio != old.ratio and old.div_rst_n and new.div_rst_n:
            self.violations.append(f"n16 changed at {time * 1e9:.3f} ns while the divider runs")
        self.controls = new
        if new.lf_preset:
            self.v1 = self.v2 = self.params.vmid
        if new.pfd_rst and not old.pfd_rst:
            self.set_pfd(0, 0)
        if not new.div_rst_n:
            self.count = None
        elif not old.div_rst_n:
            self.count = 0
        if new.hold and not old.hold:
            self.schedule(self.next_reference_low(time), self.engage_hold)

    def reference_high(self, time):
        return (time % self.params.t_ref) < self.params.t_ref / 2

    def next_reference_low(self, time):
        if not self.reference_high(time):
            return time
        return (math.floor(time / self.params.t_ref) + 0.5) * self.params.t_ref

    def engage_hold(self, time):
        if self.controls.hold and not self.held:
            self.held = True
            self.ring_token += 1
            self.window = False
            self.expected = None

    # ring, divider and select window

    def ring_period(self):
        period = self.natural_period()
        if self.period_noise is not None:
            period += self.period_noise()
        return period

    def ring_edge(self, time):
        """A rising edge at the mux output: the ring runs on from it."""
        self.ring_token += 1
        self.period = self.ring_period()
        self.schedule(time + self.period, self.natural_edge, self.ring_token)
        self.schedule(time + self.period / 2, self.divider_clock, self.ring_token, time + self.period, self.period)

    def natural_edge(self, time, token):
        if token != self.ring_token:
            return
        if self.window:
            # the mux sits on its reference branch, so the ring waits for refp
            return
        self.ring_edge(time)

    def divider_clock(self, time, token, next_edge, period):
        if token != self.ring_token or self.count is None:
            return
        self.count += 1
        if self.count % self.controls.ratio == 0:
            self.expected = next_edge
            self.schedule(next_edge + self.params.fbg_delay, self.feedback_edge)
            self.schedule(next_edge - self.params.window_open * period, self.open_window, token)

    def held_divider_clock(self, time):
        if self.count is None or not self.held:
            return
        self.count += 1
        if self.count % self.controls.ratio == 0:
            self.schedule(time + self.params.t_ref / 2 + self.params.fbg_delay, self.feedback_edge)

    def open_window(self, time, token):
        if token != self.ring_token or self.held or not self.controls.inj_en:
            return
        if self.reference_high(time):
            return
        self.window = True

    def reference_edge(self, time):
        p = self.params
        c = self.controls
        if self.held:
            if c.hold:
                self.schedule(time + p.t_ref / 2, self.held_divider_clock)
            else:
                self.held = False
                self.launches.append(Launch(time))
                self.ring_edge(time)
        elif self.window:
            self.window = False
            natural = self.expected
            self.offset = natural - time
            self.injections += 1
            self.ring_edge(time)
            self.schedule(max(time, natural) + p.bbpd_delay, self.detect_trim, self.offset)
        pdd = time + p.pdd_delay + p.trim_lsb * (c.trim - TRIM_MID)
        self.schedule(pdd, self.reference_pdd)

    def detect_trim(self, time, offset):
        self.inj_early = int(offset + self.params.bbpd_offset > 0)

    # pfd

    def set_pfd(self, up, dn):
        self.up, self.dn = up, dn
        self.up_since = self.time if up else None
        self.dn_since = self.time if dn else None
        self.pfd_token += 1

    def reference_pdd(self, time):
        self.last_pdd = time
        if self.launches and self.launches[-1].pfd_rst_at_ref is None:
            self.launches[-1].pfd_rst_at_ref = self.controls.pfd_rst
        if self.last_fbg is not None and time - self.last_fbg < self.params.t_ref / 2:
            self.phase_error = self.last_fbg - time
        if not self.controls.pfd_rst and not self.up:
            self.up, self.up_since = 1, time
            if self.dn:
                self.schedule(time + self.params.pfd_reset, self.clear_pfd, self.pfd_token)
        self.schedule(time + self.params.tau_win, self.sample_up)

    def feedback_edge(self, time):
        if self.count is None:
            return
        if self.fbg_to_drop:
            self.fbg_to_drop -= 1
            return
        self.fbg_edges.append(time)
        if self.launches and self.launches[-1].first_fbg is None:
            self.launches[-1].first_fbg = time
            self.launches[-1].pfd_rst_at_fbg = self.controls.pfd_rst
        self.last_fbg = time
        if self.last_pdd is not None and time - self.last_pdd < self.params.t_ref / 2:
            self.phase_error = time - self.last_pdd
        if not self.controls.pfd_rst and not self.dn:
            self.dn, self.dn_since = 1, time
            if self.up:
                self.schedule(time + self.params.pfd_reset, self.clear_pfd, self.pfd_token)
        self.schedule(time + self.params.tau_win, self.sample_dn)

    def clear_pfd(self, time, token):
        if token == self.pfd_token:
            self.complete_charge(time)
            self.set_pfd(0, 0)

    def complete_charge(self, time):
        """The currents run while up or dn is set, as a latched pfd needs. At the reset the event's charge
        is made up to the measured net charge of the pfd and pump for its input time difference."""
        p = self.params
        c = self.controls
        if not p.charge_table or not c.cp_en or c.lf_preset:
            return
        given = p.icp * ((time - self.up_since) - (1 + p.dn_mismatch) * (time - self.dn_since))
        measured = p.pump_charge(self.dn_since - self.up_since)
        self.v1 = min(max(self.v1 + (measured - given) / p.c1, 0.0), p.vdd)

    def sample_up(self, time):
        self.err_up = self.up

    def sample_dn(self, time):
        self.err_dn = self.dn
