import sys
from dataclasses import dataclass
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
AFTER_CYCLES = 24
STEP_CYCLE = PUMP_DELAY_CYCLES + SETTLE_CYCLES
RUN_CYCLES = STEP_CYCLE + AFTER_CYCLES
STEP_PS = 20.0
START_PHASE_PS = 20.0
LOCK_CYCLES = 8
STEADY_CYCLES = 16
TRIM_MID = 32
SUPPLY_RAMP = 0.5e-9
LOGIC_DELAY = 100e-12
MAX_STEP = 2.5e-12
ICP_NOMINAL = 20e-6
C1_NOMINAL = 0.5e-12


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


def restart(vdd, launch, period, pump=True):
    """hold, div_rst_n, pfd_rst and cp_en as the sequencer drives them for a restart into LOCKING.

    hold falls after the reference edge before the launch, so the next edge launches the ring. The
    divider leaves reset on the falling ref_clk edge before the launch and pfd_rst on the one after it,
    before the first fbg edge, and cp_en rises PUMP_DELAY_CYCLES after the launch.
    """
    edge = 20e-12
    waves = {
        "hold": [(0, vdd), (launch - period + LOGIC_DELAY, vdd), (launch - period + LOGIC_DELAY + edge, 0)],
        "div_rst_n": [(0, 0), (launch - period / 2 + LOGIC_DELAY, 0), (launch - period / 2 + LOGIC_DELAY + edge, vdd)],
        "pfd_rst": [(0, vdd), (launch + period / 2 + LOGIC_DELAY, vdd), (launch + period / 2 + LOGIC_DELAY + edge, 0)],
    }
    if pump:
        pump_on = launch + PUMP_DELAY_CYCLES * period + LOGIC_DELAY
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


def controls(vdd, band, trim, n16=1):
    """The logic's outputs for a restart into LOCKING, with clk_force running the spine."""
    static = {**bits("band", band, 7), **bits("trim", trim, 6), "n16": n16, "inj_en": 1, "lf_preset": 0, "clk_en": 1}
    return drive(vdd, static, restart(vdd, LAUNCH, T_REF))


def port_list():
    return "ref_in " + " ".join(f"band{b}" for b in range(7)) + " " + " ".join(f"trim{b}" for b in range(6))


PROBES = ("v(xmdll.refp) v(xmdll.p0) v(xmdll.nat) v(xmdll.vctrl) v(xmdll.sel) v(xmdll.xcore.fbg) "
          "v(xmdll.xcore.ref_pdd) v(out) v(inj_early) v(err_up) v(err_dn) i(vip)")


def loop_deck(corner, setting, cycles, output, step_cycle=None):
    """The whole loop on transistors from power-up, launched at LAUNCH, with vctrl and C1 preset."""
    stop = LAUNCH + (cycles + 0.5) * T_REF
    start = setting.vstart()
    step = f"{STEP_PS * 1e-12:.4g}" if step_cycle is not None else "0"
    reference = reference_pwl(corner.vdd, (stop - FIRST_EDGE) / T_REF,
                              None if step_cycle is None else step_cycle + 1, STEP_PS * 1e-12)
    return f"""whole loop on transistors, band {setting.band}, trim {setting.trim}, reference step {step} s
{includes("bc_core.sp", "bc_ring.sp", "bc_div.sp", "bc_mdll.sp")}
vip vip 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})
vref ref_s 0 pwl({reference})
rref ref_s ref_in 1k
{controls(corner.vdd, setting.band, setting.trim)}
xmdll vip 0 {port_list()} n16 inj_en cp_en lf_preset hold pfd_rst div_rst_n clk_en
+ err_up err_dn inj_early ref_clk div_out out bc_mdll
cload out 0 100f
{wires("ref_in err_up err_dn inj_early ref_clk div_out")}
.ic v(xmdll.vctrl)={start:.5f} v(xmdll.xcore.cp_out)={start:.5f}
+ v(xmdll.xcore.xcp.rep)={start:.5f} v(xmdll.xcore.xcp.dump)={start:.5f}
+ v(xmdll.xdcc.integrator_rise)={0.47 * corner.vdd:.4f} v(xmdll.xdcc.integrator_fall)={0.47 * corner.vdd:.4f}
+ v(xmdll.xdcc.integrator_mid)={0.47 * corner.vdd:.4f}
* a 1 GOhm shunt on every node and a tight truncation error let the solver through at ff and -40 C,
* where it otherwise stopped on a too small step; the shunt leaks 0.35 nA from C1
.options method=trap klu abstol=1e-11 rshunt=1e9 trtol=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {MAX_STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g} uic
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


def cycle_table(time, refp, p0, nat, sel, vctrl, vdd, launch):
    """One line a reference cycle after the launch, the edges against the reference edge in ps, read
    before any judgement so that a run that loses injection still shows where and how."""
    level = vdd / 2
    reference = measure.crossings(time, refp, level, "rise")
    ring_edges = measure.crossings(time, p0, level, "rise")
    natural_edges = measure.crossings(time, nat, level, "rise")
    opening = measure.crossings(time, sel, level, "rise")
    lines = []
    for edge in reference[reference > launch + T_REF / 2]:
        def near(edges, before, after):
            found = edges[(edges > edge - before) & (edges < edge + after)]
            return " ".join(f"{(value - edge) * 1e12:+.1f}" for value in found) or "none"
        lines.append(f"{edge * 1e9:8.3f} ns: p0 {near(ring_edges, 0.5 / F_OUT, 0.5 / F_OUT)}, nat {near(natural_edges, 0.5 / F_OUT, 0.5 / F_OUT)}, "
                     f"sel opens {near(opening, 0.5 / F_OUT, 0.1e-9)}, vctrl {np.interp(edge, time, vctrl) * 1e3:.2f} mV")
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
    LOCK_CYCLES cycles before it, as the model reports its own."""
    values = np.asarray(durations, dtype=float)
    if not LOCK_CYCLES <= step_index < values.size - 2:
        raise ValueError(f"step at cycle {step_index} of {values.size}")
    return values[step_index:step_index + after] - np.mean(values[step_index - LOCK_CYCLES:step_index])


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


def analyse(corner, data, setting):
    time = data["time"]
    cycles = cycles_of(time, data["v(xmdll.refp)"], data["v(xmdll.p0)"], data["v(xmdll.nat)"], corner.vdd, LAUNCH)
    offsets = cycles.offsets_ps()
    step_index = STEP_CYCLE - 1
    step_time = LAUNCH + STEP_CYCLE * T_REF
    if cycles.reference.size <= step_index + 4 or abs(cycles.reference[step_index] - step_time - STEP_PS * 1e-12) > 50e-12:
        raise spice.SimulationError("no stepped reference edge where the step was placed")
    steady = slice(step_index - STEADY_CYCLES, step_index)
    start, stop = cycles.injected[steady.start], cycles.injected[step_index]
    out = measure.crossings(time, data["v(out)"], corner.vdd / 2, "rise")
    edges = out[(out >= start) & (out < stop)]
    edges = edges[:int(len(edges) // RATIO) * RATIO + 1]
    tie = measure.tie(edges)
    window = (time >= start) & (time < stop)
    supply = -np.trapezoid(data["i(vip)"][window], time[window]) / (time[window][-1] - time[window][0])
    predicted = T_REF * setting.kvco * ICP_NOMINAL * STEP_PS * 1e-12 / C1_NOMINAL
    ok, change, peak = correction(natural_durations(cycles), step_index, predicted)
    early = inj_early_balance(time, data["v(inj_early)"], cycles.reference[steady], corner.vdd)
    return {
        "offsets": offsets,
        "edges": edges,
        "change": change,
        "lock_err_ps": lock_error_ps(offsets[:step_index]),
        "count_err": measure.count_error(cycles.counts, RATIO),
        "correction_ok": ok,
        "correction_peak_ps": peak * 1e12,
        "correction_expected_ps": predicted * 1e12,
        "dj_pp_ps": measure.dj_pp(tie) * 1e12,
        "spur_dbc": measure.spur_dbc(edges, F_OUT, F_REF),
        "power_mw": supply * corner.vdd * 1e3,
        "inj_early_balance": early,
        "vctrl_end_v": float(data["v(xmdll.vctrl)"][-1]),
    }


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
    """Reference buffer and trim delay line into the PFD, ref_in to ref_pdd at one code."""
    stop = 1.2e-9
    codes = "".join(f"v{net} {net} 0 {level * corner.vdd:.4g}\n" for net, level in bits("trim", code, 6).items())
    return f"""trim delay at code {code}
{spice.header()}
vip vip 0 {{vdd}}
vref ref_s 0 pwl(0 0 0.5n 0 0.54n {{vdd}})
rref ref_s ref_in 1k
{codes}vrst pfd_rst 0 {{vdd}}
vfbg fbg 0 0
xref vip 0 ref_in refp refn ref_pd ref_clk bc_refbuf
xtrim vip 0 ref_pd {" ".join(f"trim{b}" for b in range(6))} ref_pdd bc_trim_dly
xpfd vip 0 ref_pdd fbg pfd_rst up upb dn dnb err_up err_dn bc_pfd
{wires("ref_in refp refn ref_pd ref_clk ref_pdd up upb dn dnb err_up err_dn")}
.options method=trap klu abstol=1e-11 rshunt=1e9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p {stop:.3g} 0 0.5p uic
wrdata {data_file} v(ref_in) v(ref_pdd)
.endc
.end
"""


def trim_delay(corner, code, cache):
    if code not in cache:
        name = f"trim{code:02d}"
        spice.run(trim_deck(corner, code, f"{name}.txt"), corner.folder, name)
        data = spice.read_wrdata(corner.folder / f"{name}.txt")
        source = measure.crossings(data["time"], data["v(ref_in)"], corner.vdd / 2, "rise")
        delayed = measure.crossings(data["time"], data["v(ref_pdd)"], corner.vdd / 2, "rise")
        if len(source) != 1 or len(delayed) != 1:
            raise spice.SimulationError(f"trim code {code}: {len(source)} reference and {len(delayed)} delayed edges")
        cache[code] = float(delayed[0] - source[0])
    return cache[code]


def balance_offset(corner, setting):
    """Natural-to-injected offset at which the PFD balances, at the current trim code.

    The PFD balances ref_pdd against fbg, so the natural edge settles at ref_pdd less the delay from nat
    to fbg. Both delays come from the first injected cycle of a short run of the whole loop.
    """
    probes = "probe.txt v(xmdll.refp) v(xmdll.p0) v(xmdll.nat) v(xmdll.xcore.ref_pdd) v(xmdll.xcore.fbg)"
    spice.run(loop_deck(corner, setting, 1.3, probes), corner.folder, "probe")
    data = spice.read_wrdata(corner.folder / "probe.txt")
    time, level = data["time"], corner.vdd / 2
    injection = LAUNCH + T_REF
    p0 = measure.crossings(time, data["v(xmdll.p0)"], level, "rise")
    pdd = measure.crossings(time, data["v(xmdll.xcore.ref_pdd)"], level, "rise")
    nat = measure.crossings(time, data["v(xmdll.nat)"], level, "rise")
    fbg = measure.crossings(time, data["v(xmdll.xcore.fbg)"], level, "rise")
    injected = p0[(p0 > injection) & (p0 < injection + 0.2e-9)]
    delayed = pdd[(pdd > injection) & (pdd < injection + 0.5e-9)]
    gated = fbg[(fbg > injection - 0.5e-9) & (fbg < injection + 0.5e-9)]
    if len(injected) != 1 or len(delayed) != 1 or len(gated) != 1:
        raise spice.SimulationError(f"probe run: {len(injected)} injected edges, {len(delayed)} ref_pdd edges, {len(gated)} fbg edges")
    natural = nat[np.argmin(np.abs(nat - gated[0]))]
    return float(delayed[0] - injected[0] - (gated[0] - natural))


def search_trim(corner, setting):
    """The TRIM search with a detector of no offset: from the MSB, keep a bit while the natural edge
    is not late."""
    cache = {}
    offset_mid = balance_offset(corner, setting)
    reference = trim_delay(corner, setting.trim, cache)
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        if offset_mid + trim_delay(corner, trial, cache) - reference <= 0:
            code = trial
    predicted = offset_mid + trim_delay(corner, code, cache) - reference
    lsb = (trim_delay(corner, 63, cache) - trim_delay(corner, 0, cache)) / 63
    return code, offset_mid, predicted, lsb


def report(name, value):
    print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main():
    corner = model.Corner.from_environment()
    lock = model.lock_point(corner)
    setting = Setting(lock.band, TRIM_MID, lock.vlock, lock.kvco)
    report("band", setting.band)
    report("vlock_v", setting.vlock)
    report("kvco_per_v", setting.kvco)

    setting.trim, offset_mid, predicted, lsb = search_trim(corner, setting)
    report("trim", setting.trim)
    report("trim_offset_mid_ps", offset_mid * 1e12)
    report("trim_offset_predicted_ps", predicted * 1e12)
    report("trim_lsb_ps", lsb * 1e12)

    spice.run(loop_deck(corner, setting, RUN_CYCLES, "run.txt " + PROBES, STEP_CYCLE), corner.folder, "run")
    data = spice.read_wrdata(corner.folder / "run.txt")
    print("edges of each reference cycle after the launch against the reference edge (ps), transistor run:")
    for line in cycle_table(data["time"], data["v(xmdll.refp)"], data["v(xmdll.p0)"], data["v(xmdll.nat)"],
                            data["v(xmdll.sel)"], data["v(xmdll.vctrl)"], corner.vdd, LAUNCH):
        print("  " + line)
    result = analyse(corner, data, setting)
    print("natural-to-injected offset of each cycle after the launch (ps), transistor run: "
          + " ".join(f"{value:.2f}" for value in result["offsets"]))
    print("change of N T_nat after the reference step (ps), transistor run: "
          + " ".join(f"{value * 1e12:.3f}" for value in result["change"]))
    for name in ("lock_err_ps", "count_err", "correction_ok", "correction_peak_ps", "correction_expected_ps",
                 "power_mw", "inj_early_balance", "vctrl_end_v"):
        report(name, result[name])
    report("dj_run_pp_ps", result["dj_pp_ps"])
    report("spur_run_dbc", result["spur_dbc"])

    detector = bbpd.remainders(band=setting.band, vctrl=setting.vlock, folder=corner.folder / "bbpd")
    print(f"trim detector remainders over {len(detector.seeds)} seeds at a threshold sigma of "
          f"{detector.vt_sigma * 1e3:.3g} mV (ps): " + " ".join(f"{value * 1e12:.2f}" for value in detector.values))
    report("bbpd_nominal_ps", detector.nominal * 1e12)
    report("bbpd_sigma_ps", detector.sigma * 1e12)
    report("bbpd_worst_ps", detector.worst * 1e12)
    dj, spur = jitter_with_remainder(result["edges"], detector.worst)
    print("dj_pp_ps and spur_dbc: the transistor run with the worst seed's remainder added as a sawtooth")
    report("dj_pp_ps", dj * 1e12)
    report("spur_dbc", spur)

    params = model.parameters(model.measure_corner(corner, with_noise=False, lock=lock), corner)
    predicted = response.step_change(params, STEP_PS * 1e-12, result["change"].size)
    print("change of N T_nat after the reference step (ps), model: " + " ".join(f"{value * 1e12:.3f}" for value in predicted))
    report("model_err_pct", response.model_error_pct(predicted, result["change"]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, model.BenchError, response.ResponseError, ValueError, FileNotFoundError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
