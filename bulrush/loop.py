import sys
from concurrent.futures import FIRST_EXCEPTION, Future, InvalidStateError, ThreadPoolExecutor, wait
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from bulrush import bbpd, measure, model, spice
from model import response

ROOT = Path(__file__).resolve().parent.parent
F_REF = 250e6
T_REF = 1 / F_REF
RATIO = 16
F_OUT = RATIO * F_REF
FIRST_EDGE = 2e-9
LAUNCH = FIRST_EDGE + T_REF
PUMP_DELAY_CYCLES = 8
SETTLE_CYCLES = 48
SETTLING_RUN_CYCLES = PUMP_DELAY_CYCLES + SETTLE_CYCLES
STEADY_CYCLES = 8
STEP_CYCLE = 1 + STEADY_CYCLES
AFTER_CYCLES = 18
RUN_CYCLES = STEP_CYCLE + AFTER_CYCLES
STEP_PS = 20.0
START_PHASE_PS = 20.0
LOCK_CYCLES = 8
TRIM_MID = 32
SUPPLY_RAMP = 0.5e-9
LOGIC_DELAY = 100e-12
# largest step of the transistor decks by corner: at ff one Newton iterate of the compiled BSIM-CMG model
# runs away at 2.5 ps with nothing to limit it, and 1.25 ps runs the loop through
TRANSISTOR_STEPS = {"tt": 2.5e-12, "ss": 2.5e-12, "ff": 1.25e-12}
# simultaneous ngspice runs by corner, so that the three corners' loop benches share 8 cores. With three,
# the settling run and the transistor pair run at once; with two, one of the pair waits for the
# settling run. ff gets three, since its pair at the 1.25 ps step is the longest run of the bench: with
# two, its twin waited for the settling run, and the bench took 66.3 minutes, with three 51.0, at a
# load of 2 to 5 (signoff sim loop at ff on commits a80b8d1 and f694a0f); ss runs its twin after the
# settling run and took 49.7 minutes at the same load (signoff sim loop at ss on commit 528d24b); tt
# gets three. Every corner runs at full priority, since under nice 5 the bench at ss ran out of its 90
# minutes in sign-off runs on a loaded machine
RUN_SLOTS = {"tt": 3, "ss": 2, "ff": 3}
SETTLING_MAX_STEP = 5e-12
PROBE_CYCLES = 1.3
LOCK_PROBE_CYCLES = 2.3
TRIM_RUN_CYCLES = 15
TRIM_BRACKET_PS = 10.0
TAIL_START = 6
LOAD_TOLERANCE = 0.003
FIT_PERIOD_TOLERANCE = 0.002
FIT_DELAY_TOLERANCE = 1e-12
FIT_ROUNDS = 8
ICP_NOMINAL = 20e-6
C1_NOMINAL = 0.36e-12


@dataclass
class Setting:
    band: int
    trim: int
    vlock: float
    kvco: float

    def vstart(self):
        """vctrl that puts the natural edge START_PHASE_PS late after one reference cycle: a slow ring."""
        return self.vlock - START_PHASE_PS * 1e-12 / T_REF / self.kvco


def bits(name, value, width):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


def includes(*names):
    return spice.header() + "".join(f'.include "{ROOT / "netlist" / name}"\n' for name in names)


def wires(names):
    return "\n".join(f"cw_{name} {name} 0 {{cwire}}" for name in names.split())


def pwl(points):
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


# decks

def reference_pwl(vdd, cycles, step_cycle=None, step=0.0, edge=40e-12):
    """ref_in: rising edges at FIRST_EDGE + k T_REF, later by step from reference edge step_cycle on."""
    points = [(0.0, 0.0)]
    for k in range(int(np.ceil(cycles)) + 2):
        shift = step if step_cycle is not None and k >= step_cycle else 0.0
        rise = FIRST_EDGE + k * T_REF + shift
        fall = rise + T_REF / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return pwl(points)


def restart(vdd, launch, period, pump_delay=PUMP_DELAY_CYCLES):
    """hold, div_rst_n, pfd_rst and cp_en as the sequencer drives them for a restart into LOCKING.

    hold falls after the reference edge before the launch, so the next edge launches the ring. The
    divider leaves reset on the falling ref_clk edge before the launch and pfd_rst on the one after it,
    before the first fbg edge, and cp_en rises pump_delay cycles after the launch (none: never).
    """
    edge = 20e-12
    waves = {
        "hold": [(0, vdd), (launch - period + LOGIC_DELAY, vdd), (launch - period + LOGIC_DELAY + edge, 0)],
        "div_rst_n": [(0, 0), (launch - period / 2 + LOGIC_DELAY, 0), (launch - period / 2 + LOGIC_DELAY + edge, vdd)],
        "pfd_rst": [(0, vdd), (launch + period / 2 + LOGIC_DELAY, vdd), (launch + period / 2 + LOGIC_DELAY + edge, 0)],
    }
    if pump_delay is not None:
        pump_on = launch + pump_delay * period + LOGIC_DELAY
        waves["cp_en"] = [(0, 0), (pump_on, 0), (pump_on + edge, vdd)]
    return waves


def drive(vdd, static, moving):
    """Logic outputs through 1 kOhm, each with its wire."""
    lines = []
    for net, level in static.items():
        lines += [f"v{net} {net}_s 0 {level * vdd:.4g}", f"r{net} {net}_s {net} 1k"]
    for net, points in moving.items():
        lines += [f"v{net} {net}_s 0 pwl({pwl(points)})", f"r{net} {net}_s {net} 1k"]
    lines += [f"cw_{net} {net} 0 {{cwire}}" for net in [*static, *moving]]
    return "\n".join(lines) + "\n"


def controls(vdd, band, trim, pump_delay=PUMP_DELAY_CYCLES, n16=1):
    """The logic's outputs for a restart into LOCKING, with clk_force running the spine."""
    static = {**bits("band", band, 7), **bits("trim", trim, 6), "n16": n16, "inj_en": 1, "lf_preset": 0, "clk_en": 1}
    if pump_delay is None:
        static["cp_en"] = 0
    return drive(vdd, static, restart(vdd, LAUNCH, T_REF, pump_delay))


def port_list():
    return "ref_in " + " ".join(f"band{b}" for b in range(7)) + " " + " ".join(f"trim{b}" for b in range(6))


PROBES = ("v(xmdll.refp) v(xmdll.p0) v(xmdll.nat) v(xmdll.vctrl) v(xmdll.sel) v(xmdll.xcore.fbg) "
          "v(xmdll.xcore.ref_pdd) v(xmdll.xcore.cp_out) v(out) v(inj_early) v(err_up) v(err_dn) i(vip)")
SETTLING_PROBES = ("v(xmdll.refp) v(xmdll.p0) v(xmdll.nat) v(xmdll.vctrl) v(xmdll.sel) v(xmdll.xcore.fbg) "
                   "v(xmdll.xcore.ref_pdd)")
PROBE_VECTORS = "v(xmdll.refp) v(xmdll.p0) v(xmdll.nat) v(xmdll.xcore.ref_pdd) v(xmdll.xcore.fbg)"


@dataclass
class Fit:
    """Behavioural ring: frequency fnom (1 + kv1 (v - vfit)), and tinj, the time constant of the mux
    stage while sel is high, which sets the injection delay."""
    fnom: float
    vfit: float
    kv1: float
    tinj: float = 30e-12

    def instance(self):
        return f"fnom={self.fnom:.8g} vfit={self.vfit:.6g} kv1={self.kv1:.6g} kv2=0 tinj={self.tinj:.4g}"


def settling_level(fit):
    """bc_mdll with the behavioural ring and divider in place of the transistor ones, and without the
    duty corrector and spine, which load neither the behavioural ring nor the loop."""
    lines = []
    for line in (ROOT / "netlist" / "bc_mdll.sp").read_text().splitlines():
        words = line.split()
        if words and words[-1] in ("bc_dcc", "bc_spine"):
            continue
        if words and words[-1] == "bc_ring":
            line = line.replace(" bc_ring", f" bc_ring_beh {fit.instance()}")
        elif words and words[-1] == "bc_div":
            line = line.replace(" bc_div", " bc_div_beh")
        lines.append(line)
    text = "\n".join(lines) + "\n"
    for name in ("xring", "xdiv"):
        if f"{name} " not in text:
            raise spice.SimulationError(f"bc_mdll has no instance {name} to swap for its behavioural model")
    return text


def by_corner(table, corner, what):
    if corner.name not in table:
        raise spice.SimulationError(f"no {what} for corner {corner.name}; the loop bench knows {', '.join(table)}")
    return table[corner.name]


def transistor_step(corner):
    return by_corner(TRANSISTOR_STEPS, corner, "transistor time step")


def loop_deck(corner, setting, cycles, output, step_cycle=None, start=None, pump_delay=PUMP_DELAY_CYCLES,
              fit=None):
    """The whole loop from power-up, launched at LAUNCH, with vctrl and C1 preset to start (by default
    START_PHASE_PS slow). With a fit, the ring and divider are behavioural."""
    stop = LAUNCH + (cycles + 0.5) * T_REF
    start = setting.vstart() if start is None else start
    step = f"{STEP_PS * 1e-12:.4g}" if step_cycle is not None else "0"
    reference = reference_pwl(corner.vdd, (stop - FIRST_EDGE) / T_REF,
                              None if step_cycle is None else step_cycle + 1, STEP_PS * 1e-12)
    if fit is None:
        title = "whole loop on transistors"
        level = includes("bc_core.sp", "bc_ring.sp", "bc_div.sp", "bc_mdll.sp")
        presets = (f"+ v(xmdll.xdcc.integrator_rise)={0.47 * corner.vdd:.4f} v(xmdll.xdcc.integrator_fall)={0.47 * corner.vdd:.4f}\n"
                   f"+ v(xmdll.xdcc.integrator_mid)={0.47 * corner.vdd:.4f}\n")
        max_step = transistor_step(corner)
    else:
        title = "settling run, behavioural ring and divider"
        level = includes("bc_core.sp", "bc_ring_beh.sp", "bc_div_beh.sp") + settling_level(fit)
        presets = ""
        max_step = SETTLING_MAX_STEP
    bias_hold = "\n".join(model.bias_hold(corner, "xmdll.xcore.xbias", FIRST_EDGE, SUPPLY_RAMP))
    return f"""{title}, band {setting.band}, trim {setting.trim}, reference step {step} s
{level}
vip vip 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})
vref ref_s 0 pwl({reference})
rref ref_s ref_in 1k
{controls(corner.vdd, setting.band, setting.trim, pump_delay)}
xmdll vip 0 {port_list()} n16 inj_en cp_en lf_preset hold pfd_rst div_rst_n clk_en
+ err_up err_dn inj_early vctrl_high vctrl_low ref_clk div_out out bc_mdll
cload out 0 100f
{wires("ref_in err_up err_dn inj_early vctrl_high vctrl_low ref_clk div_out")}
* vmid takes 0.5 us to charge its 20 pF, long settled on the chip before lock; left at 0 V, the filter's
* off preset gates leak C1 toward it and move the loop's offset through the run. The bias starts
* settled and held too, since from 0 V its current comes only 16 to 56 ns after the supply
{bias_hold}
.ic v(xmdll.vctrl)={start:.5f} v(xmdll.xcore.cp_out)={start:.5f}
+ v(xmdll.xcore.xcp.rep)={start:.5f} v(xmdll.xcore.xcp.dump)={start:.5f}
+ v(xmdll.xcore.vmid)={corner.vdd / 2:.4f}
+ {" ".join(model.bias_presets(corner, "xmdll.xcore.xbias"))}
{presets}* a 1 GOhm shunt on every node and a tight truncation error let the solver through at ff and -40 C,
* where it otherwise stopped on a too small step; the shunt leaks 0.35 nA from C1
.options method=trap klu abstol=1e-11 rshunt=1e9 trtol=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {max_step:.3g} {stop:.6g} 0 {max_step:.3g} uic
wrdata {output}
.endc
.end
"""


# analysis

@dataclass
class Cycles:
    """Per injected reference cycle: the reference edge, the injected p0 edge, its natural partner, and
    the ring cycles from this injection to the next."""
    reference: np.ndarray
    injected: np.ndarray
    natural: np.ndarray
    counts: np.ndarray

    def offsets_ps(self):
        return (self.natural - self.injected) * 1e12


def cycles_of(time, refp, p0, nat, vdd, launch):
    """Injected cycles from the first reference edge after the launch on. The launching edge has no
    natural partner, and the edges before it drive a ring held on the reference, so neither counts."""
    level = vdd / 2
    reference = measure.crossings(time, refp, level, "rise")
    reference = reference[reference > launch + T_REF / 2]
    if reference.size < 2:
        raise spice.SimulationError(f"{reference.size} reference edges after the launch at {launch * 1e9:.3f} ns")
    ring_edges = measure.crossings(time, p0, level, "rise")
    natural_edges = measure.crossings(time, nat, level, "rise")
    injected = []
    for edge in reference:
        after = ring_edges[(ring_edges > edge) & (ring_edges < edge + 0.1e-9)]
        if len(after) != 1:
            raise spice.SimulationError(f"no single injected p0 edge after the reference edge at {edge * 1e9:.3f} ns")
        injected.append(after[0])
    injected = np.array(injected)
    if natural_edges.size == 0:
        raise spice.SimulationError("no natural edge")
    nearest = np.array([natural_edges[np.argmin(np.abs(natural_edges - edge))] for edge in injected])
    natural = measure.edge_offset(nearest, injected, 0.5 / F_OUT) + injected
    counts = np.array(measure.cycles_between(ring_edges, injected))
    return Cycles(reference[:-1], injected[:-1], natural[:-1], counts)


def cycle_table(time, refp, p0, nat, sel, vctrl, vdd, launch, fbg=None, ref_pdd=None):
    """One line a reference cycle after the launch, the edges against the reference edge in ps, read
    before any judgement so that a run that loses injection still shows where and how. With fbg and
    ref_pdd given, each line also shows fbg against the PFD's reference edge of that cycle (positive:
    fbg late), the phase error that the pump acts on."""
    level = vdd / 2
    reference = measure.crossings(time, refp, level, "rise")
    ring_edges = measure.crossings(time, p0, level, "rise")
    natural_edges = measure.crossings(time, nat, level, "rise")
    opening = measure.crossings(time, sel, level, "rise")
    if (fbg is None) != (ref_pdd is None):
        raise ValueError("fbg and ref_pdd go together")
    if fbg is not None:
        fbg_edges = measure.crossings(time, fbg, level, "rise")
        pdd_edges = measure.crossings(time, ref_pdd, level, "rise")
    lines = []
    for edge in reference[reference > launch + T_REF / 2]:
        def near(edges, before, after):
            found = edges[(edges > edge - before) & (edges < edge + after)]
            return " ".join(f"{(value - edge) * 1e12:+.1f}" for value in found) or "none"
        line = (f"{edge * 1e9:8.3f} ns: p0 {near(ring_edges, 0.5 / F_OUT, 0.5 / F_OUT)}, nat {near(natural_edges, 0.5 / F_OUT, 0.5 / F_OUT)}, "
                f"sel opens {near(opening, 0.5 / F_OUT, 0.1e-9)}, vctrl {np.interp(edge, time, vctrl) * 1e3:.2f} mV")
        if fbg is not None:
            # the PFD's reference edge follows refp by the buffer and trim delay, well inside a ring cycle
            pdd = pdd_edges[(pdd_edges > edge) & (pdd_edges < edge + 0.5 / F_OUT)]
            if pdd.size != 1:
                line += ", fbg-ref_pdd none"
            else:
                partner = fbg_edges[np.abs(fbg_edges - pdd[0]) < T_REF / 2]
                line += ", fbg-ref_pdd " + (" ".join(f"{(value - pdd[0]) * 1e12:+.1f}" for value in partner) or "none")
        lines.append(line)
    return lines


def lock_error_ps(offsets_ps, last=LOCK_CYCLES):
    offsets = np.asarray(offsets_ps, dtype=float)
    if offsets.ndim != 1 or offsets.size < last:
        raise spice.SimulationError(f"only {offsets.size} reference cycles to judge lock, {last} needed")
    return float(np.max(np.abs(offsets[-last:])))


def natural_durations(cycles):
    """N T_nat of each cycle: from one injected edge to the natural edge that the next injection replaces."""
    return cycles.natural[1:] - cycles.injected[:-1]


def step_change(durations, step_index, after=AFTER_CYCLES - 2):
    """Change of N T_nat in each cycle from the first late reference edge on, against the mean of the
    LOCK_CYCLES cycles before it less the last of them. That cycle ends on the natural edge that meets
    the late reference edge, which already moves it (2 ps at tt) before the loop can act."""
    values = np.asarray(durations, dtype=float)
    if not LOCK_CYCLES <= step_index < values.size - 2:
        raise ValueError(f"step at cycle {step_index} of {values.size}")
    return values[step_index:step_index + after] - np.mean(values[step_index - LOCK_CYCLES:step_index - 1])


def correction(durations, step_index, predicted, after=AFTER_CYCLES - 2):
    """Change of N T_nat after a reference step, against the steady cycles before it.

    The change is taken positive for a ring that slows after a later reference. It passes when its
    peak has the right sign and at least half the predicted size, and when the loop then lets go of it
    (the last cycles below 0.6 of the peak), which a pump cut off or latched cannot show.
    """
    if not predicted > 0:
        raise ValueError(f"predicted change {predicted} is not positive")
    change = step_change(durations, step_index, after)
    peak = float(np.max(change))
    ok = peak > 0.5 * predicted and np.all(change[-4:] < 0.6 * peak)
    return int(ok), change, peak


def analyse(corner, data, twin, setting):
    """Figures of the transistor run. twin is the same run without the reference step, identical up to
    it, so the difference of their natural durations is the step's response alone, free of any drift
    that the loop still has. DJ, spur and power come from the last 2 * STEADY_CYCLES cycles of the twin."""
    time = data["time"]
    cycles = cycles_of(time, data["v(xmdll.refp)"], data["v(xmdll.p0)"], data["v(xmdll.nat)"], corner.vdd, LAUNCH)
    steady_cycles = cycles_of(twin["time"], twin["v(xmdll.refp)"], twin["v(xmdll.p0)"], twin["v(xmdll.nat)"], corner.vdd, LAUNCH)
    offsets = cycles.offsets_ps()
    step_index = STEP_CYCLE - 1
    step_time = LAUNCH + STEP_CYCLE * T_REF
    if cycles.reference.size <= step_index + 4 or abs(cycles.reference[step_index] - step_time - STEP_PS * 1e-12) > 50e-12:
        raise spice.SimulationError("no stepped reference edge where the step was placed")
    if steady_cycles.reference.size != cycles.reference.size or abs(steady_cycles.reference[step_index] - step_time) > 50e-12:
        raise spice.SimulationError("the run without the step does not match the stepped run cycle for cycle")
    durations = natural_durations(cycles)
    response = durations - natural_durations(steady_cycles)
    # the stepped cycle's own natural edge already feels the late reference edge, so the runs are
    # compared up to the cycle before it
    if np.max(np.abs(response[:step_index - 1])) > 0.05e-12:
        raise spice.SimulationError("the runs with and without the step differ before the step")

    steady = slice(steady_cycles.injected.size - 1 - 2 * STEADY_CYCLES, steady_cycles.injected.size - 1)
    start, stop = steady_cycles.injected[steady.start], steady_cycles.injected[-1]
    twin_time = twin["time"]
    out = measure.crossings(twin_time, twin["v(out)"], corner.vdd / 2, "rise")
    edges = out[(out >= start) & (out < stop)]
    edges = edges[:int(len(edges) // RATIO) * RATIO + 1]
    tie = measure.tie(edges)
    window = (twin_time >= start) & (twin_time < stop)
    supply = -np.trapezoid(twin["i(vip)"][window], twin_time[window]) / (twin_time[window][-1] - twin_time[window][0])
    predicted = T_REF * setting.kvco * ICP_NOMINAL * STEP_PS * 1e-12 / C1_NOMINAL
    ok, change, peak = correction(response, step_index, predicted)
    early = inj_early_balance(twin_time, twin["v(inj_early)"], steady_cycles.reference[steady], corner.vdd)
    filter_change = {net: node_change(data, twin, f"v(xmdll.{net})", cycles.reference[step_index:])
                     for net in ("xcore.cp_out", "vctrl")}
    twin_offsets = steady_cycles.offsets_ps()
    return {
        "offsets": offsets,
        "twin_offsets": twin_offsets,
        "edges": edges,
        "change": change,
        "count_err": max(measure.count_error(cycles.counts, RATIO), measure.count_error(steady_cycles.counts, RATIO)),
        "correction_ok": ok,
        "correction_peak_ps": peak * 1e12,
        "correction_expected_ps": predicted * 1e12,
        "dj_pp_ps": measure.dj_pp(tie) * 1e12,
        "spur_dbc": measure.spur_dbc(edges, F_OUT, F_REF),
        "power_mw": supply * corner.vdd * 1e3,
        "inj_early_balance": early,
        "offset_drift_ps": float(np.polyfit(np.arange(twin_offsets.size), twin_offsets, 1)[0]),
        "vctrl_end_v": float(twin["v(xmdll.vctrl)"][-1]),
        "cp_out_change": filter_change["xcore.cp_out"],
        "vctrl_change": filter_change["vctrl"],
    }


def node_change(data, twin, column, times):
    """A node of the stepped run less the same node of the run without the step, at each of the times."""
    for run in (data, twin):
        if column not in run:
            raise spice.SimulationError(f"the transistor runs wrote no {column}")
    return np.interp(times, data["time"], data[column]) - np.interp(times, twin["time"], twin[column])


def with_remainder(edges, remainder):
    """Output edges as they fall when the natural edge lands remainder after the injected one: the
    offset builds up over the N ring cycles of each reference cycle, and the injection takes it back.
    The edges start at an injected cycle."""
    times = measure.as_times(edges, "edges", minimum=RATIO + 1)
    return times + remainder * (np.arange(times.size) % RATIO) / RATIO


def jitter_with_remainder(edges, remainder):
    """DJ (s) and spur (dBc) with the detector's remainder added in the worse of its two signs."""
    results = []
    for sign in (1, -1):
        shifted = with_remainder(edges, sign * abs(remainder))
        results.append((measure.dj_pp(measure.tie(shifted)), measure.spur_dbc(shifted, F_OUT, F_REF)))
    return max(dj for dj, _ in results), max(spur for _, spur in results)


def inj_early_balance(time, value, reference_edges, vdd):
    """Share of cycles whose inj_early reads 1 just before the next reference edge."""
    samples = np.interp(np.asarray(reference_edges) + T_REF - 0.5e-9, time, value)
    return float(np.mean(samples > vdd / 2))


# codes as the searches reach them

def trim_deck(corner, code, data_file):
    """Reference buffer and trim delay line into the PFD, ref_in to ref_pdd at one code. The bias runs
    on a 250 MHz clock through a buffer of its own and starts held on its settled nodes, so the edge
    waits five reference cycles, not the 150 ns of a start from 0 V. The 2 ps step moves the trim
    bench's delays by less than 0.15 ps against 1 ps."""
    clock_edge = 2e-9
    bias_hold = "\n".join(model.bias_hold(corner, "xbias", clock_edge, 0.5e-9))
    edge = 20e-9
    stop = edge + 0.7e-9
    codes = "".join(f"v{net} {net} 0 {level * corner.vdd:.4g}\n" for net, level in bits("trim", code, 6).items())
    return f"""trim delay at code {code}
{spice.header()}
vip vip 0 pwl(0 0 0.5n {{vdd}})
vref ref_s 0 pwl(0 0 {edge:.6g} 0 {edge + 40e-12:.6g} {{vdd}})
rref ref_s ref_in 1k
vclk clk_s 0 pulse(0 {{vdd}} {clock_edge:.4g} 40p 40p {0.5 / F_REF - 40e-12:.4g} {1 / F_REF:.4g})
rclk clk_s clk_in 1k
{codes}vrst pfd_rst 0 {{vdd}}
vfbg fbg 0 0
vcp_en cp_en 0 0
xref vip 0 ref_in refp refn ref_pd ref_clk_trim bc_refbuf
xclk vip 0 clk_in clkp clkn clk_pd ref_clk bc_refbuf
xbias vip 0 ref_clk icp ibias vmid bc_bias
xtrim vip 0 ref_pd ibias {" ".join(f"trim{b}" for b in range(6))} ref_pdd bc_trim_dly
xpfd vip 0 ref_pdd fbg pfd_rst up upb dn dnb err_up err_dn bc_pfd
xcp vip 0 up upb dn dnb icp cp_en cp_out bc_cp
{wires("ref_in refp refn ref_pd ref_clk_trim ref_pdd up upb dn dnb err_up err_dn icp ibias vmid cp_out "
       "clk_in clkp clkn clk_pd ref_clk")}
{bias_hold}
.ic {" ".join(model.bias_presets(corner, "xbias"))}
.options method=trap klu abstol=1e-11 rshunt=1e9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {stop:.6g} 0 2p uic
wrdata {data_file} v(ref_in) v(ref_pdd)
.endc
.end
"""


def trim_delay(corner, code, cache):
    if code not in cache:
        name = f"trim{code:02d}"
        spice.run(trim_deck(corner, code, f"{name}.txt"), corner.folder, name)
        data = model.increasing(spice.read_wrdata(corner.folder / f"{name}.txt"))
        source = measure.crossings(data["time"], data["v(ref_in)"], corner.vdd / 2, "rise")
        delayed = measure.crossings(data["time"], data["v(ref_pdd)"], corner.vdd / 2, "rise")
        if len(source) != 1 or len(delayed) != 1:
            raise spice.SimulationError(f"trim code {code}: {len(source)} reference and {len(delayed)} delayed edges")
        cache[code] = float(delayed[0] - source[0])
    return cache[code]


@dataclass
class Probe:
    """A short run with the pump off: the free-running ring period at the preset vctrl, and, where the
    first injection happens, its delay and the offset at which the PFD balances. A run that goes on to
    the second injection also gives the natural-to-injected offset there, after one injected cycle."""
    period: float
    injection_delay: float = None
    balance: float = None
    vctrl: float = None
    offset: float = None


def probe(corner, setting, name, fit=None, start=None, cycles=PROBE_CYCLES):
    """The ring runs free from the launch to the first injection. The PFD balances ref_pdd against fbg,
    so the natural edge settles at ref_pdd less the delay from nat to fbg."""
    start = setting.vstart() if start is None else start
    spice.run(loop_deck(corner, setting, cycles, f"{name}.txt {PROBE_VECTORS}", start=start, pump_delay=None, fit=fit),
              corner.folder, name)
    data = model.increasing(spice.read_wrdata(corner.folder / f"{name}.txt"))
    time, level = data["time"], corner.vdd / 2
    injection = LAUNCH + T_REF
    p0 = measure.crossings(time, data["v(xmdll.p0)"], level, "rise")
    free = p0[(p0 > LAUNCH + 1.5 / F_OUT) & (p0 < injection - 0.5 / F_OUT)]
    if free.size < RATIO // 2:
        raise spice.SimulationError(f"{name}: {free.size} free-running ring edges between the launch and the first injection")
    period = float(np.polyfit(np.arange(free.size), free, 1)[0])
    reference = measure.crossings(time, data["v(xmdll.refp)"], level, "rise")
    reference = reference[(reference > injection - 0.2e-9) & (reference < injection + 0.2e-9)]
    injected = p0[(p0 > injection) & (p0 < injection + 0.2e-9)]
    pdd = measure.crossings(time, data["v(xmdll.xcore.ref_pdd)"], level, "rise")
    delayed = pdd[(pdd > injection) & (pdd < injection + 0.5e-9)]
    fbg = measure.crossings(time, data["v(xmdll.xcore.fbg)"], level, "rise")
    gated = fbg[(fbg > injection - 0.5e-9) & (fbg < injection + 0.5e-9)]
    if len(reference) != 1 or len(injected) != 1 or len(delayed) != 1 or len(gated) != 1:
        print(f"{name}: period {period * 1e12:.2f} ps, no injection to read: {len(reference)} reference, "
              f"{len(injected)} injected, {len(delayed)} ref_pdd and {len(gated)} fbg edges")
        return Probe(period, vctrl=start)
    nat = measure.crossings(time, data["v(xmdll.nat)"], level, "rise")
    natural = nat[np.argmin(np.abs(nat - gated[0]))]
    found = Probe(period, float(injected[0] - reference[0]), float(delayed[0] - injected[0] - (gated[0] - natural)), start)
    if cycles >= 2:
        second = injection + T_REF
        injected = p0[(p0 > second) & (p0 < second + 0.2e-9)]
        if len(injected) != 1:
            raise spice.SimulationError(f"{name}: {len(injected)} injected edges at the second injection")
        natural = nat[np.argmin(np.abs(nat - injected[0]))]
        found.offset = float(measure.edge_offset([natural], injected, 0.5 / F_OUT)[0])
    return found


def lock_probes(corner, setting, name):
    """Probes at vstart and at the ring bench's lock vctrl, in parallel, each to the second injection."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return gather([pool.submit(probe, corner, setting, name, None, None, LOCK_PROBE_CYCLES),
                       pool.submit(probe, corner, setting, f"{name}_lock", None, setting.vlock, LOCK_PROBE_CYCLES)])


def free_period(setting_start_phase=START_PHASE_PS):
    """Ring period at vstart: N of them span a reference period and the start phase."""
    return (T_REF + setting_start_phase * 1e-12) / RATIO


def load_ratio(period):
    return period / free_period()


def secant(points, target_error):
    """Next value from (value, error) pairs: a secant through the last two, or a step of the error
    itself from the only one."""
    (value, error) = points[-1]
    if len(points) < 2 or points[-2][0] == value:
        return value - target_error(error)
    (previous, previous_error) = points[-2]
    slope = (error - previous_error) / (value - previous)
    return value - error / slope if slope != 0 else value - target_error(error)


def fit_ring(corner, setting, transistor, kvco):
    """Behavioural ring whose free period at vstart and injection delay match the transistor probe's,
    within FIT_PERIOD_TOLERANCE and FIT_DELAY_TOLERANCE, in at most FIT_ROUNDS runs. The period is
    fitted first, since a ring far off its period is not injected at all."""
    start = setting.vstart()
    fit = Fit(fnom=1 / transistor.period / (1 + kvco * (start - setting.vlock)), vfit=setting.vlock, kv1=kvco)
    frequency_points, delay_points = [], []
    for attempt in range(FIT_ROUNDS):
        behavioural = probe(corner, setting, f"fit{attempt}", fit)
        period_error = behavioural.period / transistor.period - 1
        delay_error = None if behavioural.injection_delay is None else behavioural.injection_delay - transistor.injection_delay
        print(f"behavioural fit {attempt}: fnom {fit.fnom / 1e9:.5f} GHz, tinj {fit.tinj * 1e12:.2f} ps, period "
              f"{period_error * 100:+.3f} %, injection delay "
              + ("not read" if delay_error is None else f"{delay_error * 1e12:+.2f} ps"))
        if delay_error is not None and abs(period_error) <= FIT_PERIOD_TOLERANCE and abs(delay_error) <= FIT_DELAY_TOLERANCE:
            return fit, period_error, delay_error
        frequency_points.append((np.log(fit.fnom), period_error))
        fit.fnom = float(np.exp(secant(frequency_points, lambda error: -error)))
        if delay_error is not None and abs(period_error) < 10 * FIT_PERIOD_TOLERANCE:
            delay_points.append((fit.tinj, delay_error))
            fit.tinj = max(float(secant(delay_points, lambda error: error / np.log(2))), 1e-12)
    raise spice.SimulationError(f"the behavioural ring is not within {FIT_PERIOD_TOLERANCE * 100:.2g} % and "
                                f"{FIT_DELAY_TOLERANCE * 1e12:.2g} ps of the transistor ring after {FIT_ROUNDS} runs")


def free_vctrl(probe, kvco, offset):
    """vctrl at which N free periods of a ring, probed at probe.vctrl with Kvco/f kvco, span a
    reference period and offset. The behavioural ring runs N free periods after each injection."""
    target = (T_REF + offset) / RATIO
    return probe.vctrl + (probe.period / target - 1) / kvco


def free_kvco(slow, fast):
    """Kvco/f of the free-running ring from probes at two vctrl."""
    kvco = (slow.period / fast.period - 1) / (fast.vctrl - slow.vctrl)
    if not 0 < kvco < 5:
        raise spice.SimulationError(f"Kvco/f of {kvco:.3g} /V between the probes at {slow.vctrl:.4f} and {fast.vctrl:.4f} V")
    return kvco


def locked_vctrl(slow, fast, offset):
    """vctrl at which the transistor ring's natural edge lands offset after the injected one, on the line
    through the offsets of two probes after one injected cycle. The cycle after an injection is longer
    than the free ones, by 3 to 5 ps at tt, so the free period alone misplaces the lock."""
    if slow.offset is None or fast.offset is None or fast.vctrl == slow.vctrl:
        raise spice.SimulationError("the lock probes give no offset after an injected cycle")
    slope = (fast.offset - slow.offset) / (fast.vctrl - slow.vctrl)
    if not slope < 0:
        raise spice.SimulationError(f"the natural edge moves {slope * 1e9:.3g} ps/mV later as vctrl rises")
    return fast.vctrl + (offset - fast.offset) / slope


def settled_offset(runs, ratios=np.linspace(0.8, 0.995, 196)):
    """Offset that first-order approaches c + a_k r^n of one or more runs are heading for, and the ratio
    r a cycle. The runs share c and r and each has its own a_k: c and the a_k by least squares at each r
    of a grid, the r of least error kept. Runs that start on either side of c bracket it, which holds the
    fit far better than one run's tail."""
    runs = [np.asarray(run, dtype=float) for run in runs]
    if not runs or any(run.ndim != 1 or run.size < 4 or not np.all(np.isfinite(run)) for run in runs):
        raise ValueError("each run needs at least four finite offsets")
    if sum(run.size for run in runs) < 8:
        raise ValueError(f"need at least eight offsets in all, not {sum(run.size for run in runs)}")
    values = np.concatenate(runs)
    best = None
    for ratio in ratios:
        basis = np.zeros((values.size, 1 + len(runs)))
        basis[:, 0] = 1
        row = 0
        for index, run in enumerate(runs):
            basis[row:row + run.size, 1 + index] = ratio ** np.arange(run.size)
            row += run.size
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        error = float(np.sum((basis @ coefficients - values) ** 2))
        if best is None or error < best[0]:
            best = (error, float(coefficients[0]), float(ratio))
    return best[1], best[2]


def trim_runs(corner, setting, fit, transistor, kvco, offset, pool):
    """The on-chip TRIM search runs with the loop closed, so it trims away whatever offset the loop
    settles at, the PFD's and pump's own included. Two settling runs, one started at the predicted lock
    point and one TRIM_BRACKET_PS earlier, show where the loop heads at this trim code. The behavioural
    ring is fitted to the transistor ring's free period at vstart with the same Kvco/f."""
    names = ("trimrun", "trimrun_early")
    starts = (free_vctrl(transistor, kvco, offset), free_vctrl(transistor, kvco, offset - TRIM_BRACKET_PS * 1e-12))
    runs = [pool.submit(spice.run, loop_deck(corner, setting, TRIM_RUN_CYCLES, f"{name}.txt " + SETTLING_PROBES,
                                             start=start, pump_delay=0, fit=fit), corner.folder, name)
            for name, start in zip(names, starts)]
    gather(runs)
    offsets = []
    for name in names:
        data = model.increasing(spice.read_wrdata(corner.folder / f"{name}.txt"))
        offsets.append(cycles_of(data["time"], data["v(xmdll.refp)"], data["v(xmdll.p0)"], data["v(xmdll.nat)"],
                                 corner.vdd, LAUNCH).offsets_ps())
    settled, ratio = settled_offset([run[TAIL_START:] for run in offsets])
    return offsets, settled * 1e-12, ratio


def trial_codes(final):
    """The codes that the TRIM search tries on its way to final: from the MSB, the bits of final above
    each bit with that bit set."""
    return [(final >> (bit + 1) << (bit + 1)) | (1 << bit) for bit in reversed(range(6))]


def likely_codes(reference_code, offset_mid, cache, spread=2):
    """Codes that the search is likely to try, from the delays of codes 0 and 63 taken as a straight
    line: the trial codes of the code that the line predicts and of its neighbours within spread. The
    line missed the code by two in the second search at ff (signoff sim loop at ff on commit f694a0f)."""
    first, last, reference = cache[0], cache[63], cache[reference_code]
    lsb = (last - first) / 63
    if not lsb > 0:
        raise spice.SimulationError(f"the trim line's delay falls from code 0 to 63 ({first * 1e12:.2f} to {last * 1e12:.2f} ps)")
    # the search keeps a bit while offset_mid + delay(code) - reference <= 0
    predicted = int(np.clip(np.floor((reference - offset_mid - first) / lsb), 0, 63))
    codes = set()
    for final in range(max(predicted - spread, 0), min(predicted + spread, 63) + 1):
        codes.update(trial_codes(final))
    return sorted(codes)


def fetch_delays(corner, codes, cache):
    """Delays of the codes not yet in cache, simulated at once (the bench's run slots cap them)."""
    missing = [code for code in dict.fromkeys(codes) if code not in cache]
    if missing:
        with ThreadPoolExecutor(max_workers=len(missing)) as pool:
            gather([pool.submit(trim_delay, corner, code, cache) for code in missing])


def prefetched_search(corner, setting, offset_mid, cache):
    """search_trim on delays simulated side by side where the search is likely to go: the reference
    code and the two ends first, then the likely trial codes. The search itself is unchanged and
    simulates any code that it reaches and the guess missed, so the code found is the same."""
    fetch_delays(corner, [setting.trim, 0, 63], cache)
    fetch_delays(corner, likely_codes(setting.trim, offset_mid, cache), cache)
    return search_trim(corner, setting, offset_mid, cache)


def search_trim(corner, setting, offset_mid, cache):
    """The TRIM search with a detector of no offset: from the MSB, keep a bit while the natural edge
    is not late. cache holds the delay of each code already simulated."""
    reference = trim_delay(corner, setting.trim, cache)
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        if offset_mid + trim_delay(corner, trial, cache) - reference <= 0:
            code = trial
    predicted = offset_mid + trim_delay(corner, code, cache) - reference
    lsb = (trim_delay(corner, 63, cache) - trim_delay(corner, 0, cache)) / 63
    return code, offset_mid, predicted, lsb


def gather(futures):
    """Results of the futures in order. The first to fail stops every other run of the bench, since a
    bench that has failed gains nothing from them."""
    wait(futures, return_when=FIRST_EXCEPTION)
    for future in futures:
        if future.done() and future.exception() is not None:
            spice.stop_all(f"another run of the loop bench failed: {str(future.exception()).splitlines()[0]}")
            raise future.exception()
    return [future.result() for future in futures]


def report(name, value):
    print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def settling_run(corner, setting, fit):
    spice.run(loop_deck(corner, setting, SETTLING_RUN_CYCLES, "settle.txt " + SETTLING_PROBES, fit=fit),
              corner.folder, "settle")
    return model.increasing(spice.read_wrdata(corner.folder / "settle.txt"))


def detector_and_model(corner, setting, lock):
    detector = bbpd.remainders(band=setting.band, vctrl=setting.vlock, folder=corner.folder / "bbpd")
    params = model.parameters(model.measure_corner(corner, with_noise=False, lock=lock), corner)
    return detector, params


def release(future):
    """Mark a bare future done, once: the settling run's end and a failure may both release it."""
    try:
        future.set_result(None)
    except InvalidStateError:
        pass


def seeds_after(start, corner, setting, lock):
    """detector_and_model once start (a future, or None for at once) is done."""
    if start is not None:
        start.result()
    return detector_and_model(corner, setting, lock)


def print_run(label, data, corner):
    print(f"edges of each reference cycle after the launch against the reference edge (ps), {label}:")
    for line in cycle_table(data["time"], data["v(xmdll.refp)"], data["v(xmdll.p0)"], data["v(xmdll.nat)"],
                            data["v(xmdll.sel)"], data["v(xmdll.vctrl)"], corner.vdd, LAUNCH,
                            fbg=data["v(xmdll.xcore.fbg)"], ref_pdd=data["v(xmdll.xcore.ref_pdd)"]):
        print("  " + line)


def main():
    corner = model.Corner.from_environment()
    spice.limit_runs(by_corner(RUN_SLOTS, corner, "run count"))
    report("transistor_step_ps", transistor_step(corner) * 1e12)
    report("simultaneous_runs", by_corner(RUN_SLOTS, corner, "run count"))

    # band and vctrl on the loop's loads
    # the ring bench carries an equivalent of the loop's loads, 0.2 % heavier than the blocks
    # themselves, so its lock point is taken as it is and the probe checks it
    lock = model.lock_point(corner, F_OUT)
    setting = Setting(lock.band, TRIM_MID, lock.vlock, lock.kvco)
    transistor, at_lock = lock_probes(corner, setting, "probe")
    ratio = load_ratio(transistor.period)
    report("ring_bench_band", lock.band)
    report("load_ratio_left", ratio)
    if abs(ratio - 1) > LOAD_TOLERANCE or transistor.balance is None:
        lock = model.lock_point(corner, F_OUT * ratio)
        setting = Setting(lock.band, TRIM_MID, lock.vlock, lock.kvco)
        transistor, at_lock = lock_probes(corner, setting, "probe_loaded")
        report("load_ratio_after", load_ratio(transistor.period))
        if transistor.balance is None:
            raise spice.SimulationError("the loaded ring's lock point does not inject either")
    report("band", setting.band)
    report("vlock_v", setting.vlock)
    report("kvco_per_v", setting.kvco)
    report("injection_delay_ps", transistor.injection_delay * 1e12)
    kvco = free_kvco(transistor, at_lock)
    report("kvco_free_per_v", kvco)
    for label, found in (("vstart", transistor), ("vlock", at_lock)):
        if found.offset is not None:
            report(f"probe_offset_{label}_ps", found.offset * 1e12)
            report(f"injected_cycle_extra_{label}_ps", (found.offset - (RATIO * found.period - T_REF)) * 1e12)

    # detector seeds, model runs and the behavioural fit need no trim code. Where the bench has a run
    # slot beside the settling run and the transistor pair, the seeds wait for the settling run and take
    # its slot while the pair goes on, so that the trim search and the fit, which every later run waits
    # for, have the slots to themselves; otherwise the seeds run from the start, since they would hold
    # up the second of the pair
    delays = {}
    seeds_wait = by_corner(RUN_SLOTS, corner, "run count") >= 3
    settled_first = Future()
    with ThreadPoolExecutor(max_workers=4) as pool:
        try:
            seeds = pool.submit(seeds_after, settled_first if seeds_wait else None, corner, replace(setting), lock)
            fitting = pool.submit(fit_ring, corner, replace(setting), transistor, kvco)
            setting.trim, offset_mid, predicted, lsb = prefetched_search(corner, setting, transistor.balance, delays)
            fit, period_error, delay_error = gather([fitting])[0]
            report("trim_from_delays", setting.trim)
            report("trim_offset_mid_ps", offset_mid * 1e12)
            report("trim_lsb_ps", lsb * 1e12)
            report("fit_period_err_pct", period_error * 100)
            report("fit_delay_err_ps", delay_error * 1e12)

            # the trim code at which the closed loop settles on the injected edge
            offsets, settled, ratio = trim_runs(corner, setting, fit, transistor, kvco, predicted, pool)
            for label, run in zip(("the predicted lock point", f"{TRIM_BRACKET_PS:g} ps ahead of it"), offsets):
                print(f"natural-to-injected offset of each cycle (ps), closed loop at trim {setting.trim} from "
                      f"{label}, behavioural ring: " + " ".join(f"{value:.2f}" for value in run))
            report("trim_run_settled_ps", settled * 1e12)
            report("trim_run_ratio", ratio)
            setting.trim, _, predicted, _ = prefetched_search(corner, setting, settled, delays)
            report("trim", setting.trim)
            report("trim_offset_predicted_ps", predicted * 1e12)

            # settling run and transistor runs
            start = locked_vctrl(transistor, at_lock, predicted)
            settling = pool.submit(settling_run, corner, setting, fit)
            settling.add_done_callback(lambda done: release(settled_first))
            locked = [pool.submit(spice.run, loop_deck(corner, setting, RUN_CYCLES, f"{name}.txt " + PROBES, step,
                                                        start=start, pump_delay=0), corner.folder, name)
                      for name, step in (("run", STEP_CYCLE), ("twin", None))]
            settle, _, _, (detector, params) = gather([settling, *locked, seeds])
        except BaseException as error:
            spice.stop_all(f"the loop bench failed: {str(error).splitlines()[0] if str(error) else type(error).__name__}")
            release(settled_first)
            raise

    print_run("settling run (behavioural ring and divider)", settle, corner)
    settled = cycles_of(settle["time"], settle["v(xmdll.refp)"], settle["v(xmdll.p0)"], settle["v(xmdll.nat)"], corner.vdd, LAUNCH)
    print("natural-to-injected offset of each cycle after the launch (ps), settling run: "
          + " ".join(f"{value:.2f}" for value in settled.offsets_ps()))
    print("lock_err_ps: the last eight cycles of the settling run, behavioural ring and divider")
    report("lock_err_ps", lock_error_ps(settled.offsets_ps()))
    report("settle_vctrl_end_v", float(settle["v(xmdll.vctrl)"][-1]))

    report("locked_start_vctrl_v", start)
    data = model.increasing(spice.read_wrdata(corner.folder / "run.txt"))
    twin = model.increasing(spice.read_wrdata(corner.folder / "twin.txt"))
    print_run("transistor run", data, corner)
    result = analyse(corner, data, twin, setting)
    print("natural-to-injected offset of each cycle after the launch (ps), transistor run: "
          + " ".join(f"{value:.2f}" for value in result["offsets"]))
    print("the same without the step: " + " ".join(f"{value:.2f}" for value in result["twin_offsets"]))
    print("change of N T_nat after the reference step against the run without it (ps), transistor runs: "
          + " ".join(f"{value * 1e12:.3f}" for value in result["change"]))
    for net in ("cp_out", "vctrl"):
        print(f"change of {net} at each reference edge from the step on, against the run without it (mV): "
              + " ".join(f"{value * 1e3:.3f}" for value in result[f"{net}_change"]))
    print("the figures below come from the transistor runs; DJ, spur and power from the last 16 cycles "
          "of the run without the step")
    for name in ("offset_drift_ps", "count_err", "correction_ok", "correction_peak_ps", "correction_expected_ps",
                 "power_mw", "inj_early_balance", "vctrl_end_v"):
        report(name, result[name])
    report("dj_run_pp_ps", result["dj_pp_ps"])
    report("spur_run_dbc", result["spur_dbc"])

    print(f"trim detector remainders over {len(detector.seeds)} seeds at a threshold sigma of "
          f"{detector.vt_sigma * 1e3:.3g} mV (ps): " + " ".join(f"{value * 1e12:.2f}" for value in detector.values))
    report("bbpd_nominal_ps", detector.nominal * 1e12)
    report("bbpd_sigma_ps", detector.sigma * 1e12)
    report("bbpd_worst_ps", detector.worst * 1e12)

    # where the on-chip TRIM search would end, from the level that the transistor loop itself settles at
    settled_run, settled_ratio = settled_offset([result["twin_offsets"][TAIL_START:]])
    balance = detector.nominal * 1e12
    search_end, _, end_offset, _ = prefetched_search(corner, setting, (settled_run - balance) * 1e-12, delays)
    print("trim_search_end: the code whose settled offset lies at or just before the detector's balance, "
          "from the settled level of the transistor run without the step and the trim line's delays")
    report("transistor_settled_ps", settled_run)
    report("transistor_settle_ratio", settled_ratio)
    report("bbpd_balance_ps", balance)
    report("trim_search_end", search_end)
    report("trim_end_from_balance_ps", end_offset * 1e12)
    report("trim_run", setting.trim)

    dj, spur = jitter_with_remainder(result["edges"], detector.worst)
    print("dj_pp_ps and spur_dbc: the transistor run with the worst seed's remainder added as a sawtooth")
    report("dj_pp_ps", dj * 1e12)
    report("spur_dbc", spur)

    predicted_change = response.step_change(params, STEP_PS * 1e-12, result["change"].size)
    print("change of N T_nat after the reference step (ps), model: " + " ".join(f"{value * 1e12:.3f}" for value in predicted_change))
    report("model_err_pct", response.model_error_pct(predicted_change, result["change"]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, model.BenchError, response.ResponseError, ValueError, FileNotFoundError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
