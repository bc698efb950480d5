"""Loop bench: the closed MDLL at one corner.

Run a settles from preset codes and voltages with vctrl off its lock value, on the transistor core with
the behavioural ring and divider fitted at the corner. Run b is the whole loop on transistors, started in
lock, with a reference phase step at cycle STEP_CYCLE.
"""
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bulrush import measure, ring, spice

ROOT = Path(__file__).resolve().parent.parent
F_REF = 250e6
T_REF = 1 / F_REF
RATIO = 16
F_OUT = RATIO * F_REF
FIRST_EDGE = 2e-9
STEP_CYCLE = 6
STEP_PS = 20.0
CYCLES_A = 16
CYCLES_B = 12
FIRST_STEADY = 2
SETTLE_OFFSET_V = 0.010
TRIM_MID = 32
SUPPLY_RAMP = 0.5e-9
STEP_A = 2.5e-12
STEP_B = 2.5e-12
ICP_NOMINAL = 20e-6
C1_NOMINAL = 0.5e-12


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP") if not os.environ.get(key)]
        if missing:
            raise spice.SimulationError(f"not set: {', '.join(missing)}; run under signoff")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                   Path(os.environ["SIGNOFF_DIR"]))


@dataclass
class Setting:
    band: int
    trim: int
    vlock: float
    fit: tuple
    kvco: float
    tref: float = 5e-12
    load_factor: float = 1.0
    fit_error: float = 0.0
    fit_skew: float = 0.0


def bits(name, value, width):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


def includes(*names):
    return spice.header() + "".join(f'.include "{ROOT / "netlist" / name}"\n' for name in names)


def reference_pwl(vdd, cycles, step_cycle=None, step=0.0, edge=40e-12):
    """ref_in: rising edges at FIRST_EDGE + k T_REF, later by step from step_cycle on."""
    points = [(0.0, 0.0)]
    for k in range(int(np.ceil(cycles)) + 2):
        shift = step if step_cycle is not None and k >= step_cycle else 0.0
        rise = FIRST_EDGE + k * T_REF + shift
        fall = rise + T_REF / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


def controls(vdd, band, trim, clock_out, n16=1):
    """The logic's outputs as the sequencer drives them for a restart into LOCKING."""
    launch = FIRST_EDGE + T_REF
    static = {**bits("band", band, 7), **bits("trim", trim, 6), "n16": n16, "inj_en": 1, "lf_preset": 0}
    if clock_out:
        static["clk_en"] = 1
    lines = ["* logic outputs through 1 kOhm"]
    for net, level in static.items():
        lines.append(f"v{net} {net}_s 0 {level * vdd:.4g}")
        lines.append(f"r{net} {net}_s {net} 1k")
    moving = {
        "hold": [(0, vdd), (FIRST_EDGE + 0.3e-9, vdd), (FIRST_EDGE + 0.32e-9, 0)],
        "div_rst_n": [(0, 0), (FIRST_EDGE + 3e-9, 0), (FIRST_EDGE + 3.02e-9, vdd)],
        "pfd_rst": [(0, vdd), (launch + 1e-9, vdd), (launch + 1.02e-9, 0)],
        "cp_en": [(0, 0), (launch + 1e-9, 0), (launch + 1.02e-9, vdd)],
    }
    for net, points in moving.items():
        text = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
        lines.append(f"v{net} {net}_s 0 pwl({text})")
        lines.append(f"r{net} {net}_s {net} 1k")
    lines += [f"cw_{net} {net} 0 {{cwire}}" for net in [*static, *moving]]
    return "\n".join(lines) + "\n"


def port_list():
    return ("ref_in " + " ".join(f"band{b}" for b in range(7)) + " " + " ".join(f"trim{b}" for b in range(6)))


def transient(cycles, tmax):
    """From power-up: the operating point of the whole loop does not converge, so the supply ramps from 0."""
    stop = FIRST_EDGE + (cycles + 1) * T_REF
    return f"tran {tmax:.3g} {stop:.6g} 0 {tmax:.3g} uic"


def settling_deck(corner, setting, cycles):
    """Run a: transistor core, behavioural ring and divider."""
    fnom, vfit, kv1, kv2 = setting.fit
    vstart = setting.vlock + SETTLE_OFFSET_V
    return f"""settling run: transistor core, behavioural ring and divider
{includes("bc_core.sp", "bc_ring_beh.sp", "bc_div_beh.sp")}
vip vip 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})
vsrc vsrc 0 {{vdd}}
vref ref_s 0 pwl({reference_pwl(corner.vdd, cycles)})
rref ref_s ref_in 1k
{controls(corner.vdd, setting.band, setting.trim, False)}
xcore vip 0 {port_list()} inj_en cp_en lf_preset hold pfd_rst
+ p0 p1 p2 p3 n0 n1 n2 n3 nat tc sel refp refn vctrl
+ err_up err_dn inj_early ref_clk bc_core
xring vip 0 vctrl {" ".join(f"band{b}" for b in range(7))} sel refp refn p0 p1 p2 p3 n0 n1 n2 n3 nat bc_ring_beh
+ fnom={fnom:.6g} vfit={vfit:.6g} kv1={kv1:.6g} kv2={kv2:.6g} tref={setting.tref:.4g}
xdiv vip 0 n0 n16 div_rst_n tc div_out bc_div_beh
{wires("ref_in p0 p1 p2 p3 n0 n1 n2 n3 nat tc sel refp refn vctrl err_up err_dn inj_early ref_clk div_out")}
.ic v(vctrl)={vstart:.5f} v(xcore.cp_out)={vstart:.5f}
.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
{transient(cycles, STEP_A)}
wrdata run_a.txt v(refp) v(p0) v(nat) v(vctrl) v(inj_early)
.endc
.end
"""


def transistor_deck(corner, setting, cycles, probes="run_b.txt v(xmdll.refp) v(xmdll.p0) v(xmdll.nat) v(xmdll.vctrl) v(out) v(inj_early) i(vip)"):
    """Run b: the whole loop on transistors, started in lock, reference step at STEP_CYCLE."""
    return f"""transistor run: the whole loop on transistors
{includes("bc_core.sp", "bc_ring.sp", "bc_div.sp", "bc_mdll.sp")}
vip vip 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})
vsrc vsrc 0 {{vdd}}
vref ref_s 0 pwl({reference_pwl(corner.vdd, cycles, STEP_CYCLE + 1, STEP_PS * 1e-12)})
rref ref_s ref_in 1k
{controls(corner.vdd, setting.band, setting.trim, True)}
xmdll vip 0 {port_list()} n16 inj_en cp_en lf_preset hold pfd_rst div_rst_n clk_en
+ err_up err_dn inj_early ref_clk div_out out bc_mdll
cload out 0 100f
{wires("ref_in err_up err_dn inj_early ref_clk div_out")}
.ic v(xmdll.vctrl)={setting.vlock:.5f} v(xmdll.xcore.cp_out)={setting.vlock:.5f}
.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
{transient(cycles, STEP_B)}
wrdata {probes}
.endc
.end
"""


def wires(names):
    return "\n".join(f"cw_{name} {name} 0 {{cwire}}" for name in names.split())


@dataclass
class Cycles:
    """Per reference cycle: the reference edge, the injected p0 edge and its natural partner."""
    reference: np.ndarray
    injected: np.ndarray
    natural: np.ndarray
    counts: np.ndarray


def cycles_of(time, refp, p0, nat, vdd):
    level = vdd / 2
    reference = measure.crossings(time, refp, level, "rise")
    ring_edges = measure.crossings(time, p0, level, "rise")
    natural_edges = measure.crossings(time, nat, level, "rise")
    injected = []
    for edge in reference[1:]:
        after = ring_edges[(ring_edges > edge) & (ring_edges < edge + 0.1e-9)]
        if len(after) != 1:
            raise spice.SimulationError(f"no single injected p0 edge after the reference edge at {edge * 1e9:.3f} ns")
        injected.append(after[0])
    injected = np.array(injected)
    nearest = np.array([natural_edges[np.argmin(np.abs(natural_edges - edge))] for edge in injected])
    natural = measure.edge_offset(nearest, injected, 0.5 / F_OUT) + injected
    counts = np.array(measure.cycles_between(ring_edges, injected))
    return Cycles(reference[1:], injected, natural, counts)


def lock_error_ps(cycles, last=8):
    offsets = (cycles.natural - cycles.injected)[-last:]
    if len(offsets) < last:
        raise spice.SimulationError(f"only {len(offsets)} reference cycles to judge lock")
    return float(np.max(np.abs(offsets)) * 1e12)


def analyse_a(corner, data):
    cycles = cycles_of(data["time"], data["v(refp)"], data["v(p0)"], data["v(nat)"], corner.vdd)
    return {"lock_err_ps": lock_error_ps(cycles), "offsets_ps": (cycles.natural - cycles.injected) * 1e12,
            "vctrl_end": float(data["v(vctrl)"][-1]), "cycles": cycles}


def natural_durations(cycles):
    """N T_nat of each cycle: from the injected edge to the next natural edge."""
    return cycles.natural[1:] - cycles.injected[:-1]


def analyse_b(corner, data, setting):
    time = data["time"]
    cycles = cycles_of(time, data["v(xmdll.refp)"], data["v(xmdll.p0)"], data["v(xmdll.nat)"], corner.vdd)
    step_index = int(np.argmin(np.abs(cycles.reference - (FIRST_EDGE + (STEP_CYCLE + 1) * T_REF))))
    steady = slice(FIRST_STEADY, step_index)
    out = measure.crossings(time, data["v(out)"], corner.vdd / 2, "rise")
    start, stop = cycles.injected[steady.start], cycles.injected[step_index - 1]
    edges = out[(out >= start) & (out < stop)]
    whole = int(len(edges) // RATIO) * RATIO
    edges = edges[:whole]
    tie = measure.tie(edges)
    window = (time >= start) & (time < stop)
    supply = -np.trapezoid(data["i(vip)"][window], time[window]) / (time[window][-1] - time[window][0])
    durations = natural_durations(cycles)
    before = durations[FIRST_STEADY:step_index - 1]
    after = durations[step_index:step_index + 4]
    change = (np.mean(after) - np.mean(before)) * 1e12
    predicted = RATIO / F_OUT * setting.kvco * ICP_NOMINAL * STEP_PS * 1e-12 / C1_NOMINAL * 1e12
    early = inj_early_balance(time, data["v(inj_early)"], cycles.reference[steady], corner.vdd)
    return {
        "count_err": measure.count_error(cycles.counts, RATIO),
        "correction_ok": int(change > 0.5 * predicted),
        "natural_change_ps": change,
        "natural_change_expected_ps": predicted,
        "dj_pp_ps": measure.dj_pp(tie) * 1e12,
        "spur_dbc": measure.spur_dbc(edges, F_OUT, F_REF),
        "power_mw": supply * corner.vdd * 1e3,
        "inj_early_balance": early,
        "lock_err_b_ps": float(np.max(np.abs((cycles.natural - cycles.injected)[steady])) * 1e12),
    }


def inj_early_balance(time, value, reference_edges, vdd):
    """Share of steady cycles whose inj_early reads 1 just before the next reference edge."""
    samples = np.interp(reference_edges + T_REF - 0.5e-9, time, value)
    return float(np.mean(samples > vdd / 2))


def behaviour_deck(code, vctrl, vdd, data_file, fit, tref):
    """The ring bench's deck with the behavioural ring in place of the transistor one."""
    fnom, vfit, kv1, kv2 = fit
    deck, launch = ring.ring_deck(code, vctrl, vdd, data_file, *ring_timing())
    deck = deck.replace(f'"{ROOT / "netlist" / "bc_ring.sp"}"', f'"{ROOT / "netlist" / "bc_ring_beh.sp"}"')
    deck = deck.replace(" nat bc_ring\n", f" nat bc_ring_beh fnom={fnom:.6g} vfit={vfit:.6g} kv1={kv1:.6g} kv2={kv2:.6g} tref={tref:.4g}\n")
    return deck, launch


def ring_timing():
    """Run length and step of a ring run near the 4.0 GHz lock point."""
    return 1.3 / F_OUT, 1 / (F_OUT * 100)


def ring_run(deck_and_launch, env, label, data_file):
    deck, launch = deck_and_launch
    spice.run(deck, env.folder, label)
    data = spice.read_wrdata(env.folder / data_file)
    period, _ = ring.period_of(data["time"], data["v(p0)"], data["v(n3)"], env.vdd, launch)
    first = measure.crossings(data["time"], data["v(p0)"], env.vdd / 2, "rise")[0]
    return 1 / period, first - launch


def quadratic(points, frequencies, centre):
    kv2, kv1, f0 = np.polyfit(np.asarray(points) - centre, frequencies, 2)
    return (float(f0), centre, float(kv1 / f0), float(kv2 / f0))


def fit_behaviour(setting, points, targets, env):
    """Fit the behavioural ring to the transistor one: frequency at three vctrl points and the injection delay."""
    tref = 5e-12
    fit = quadratic(points, targets, env.vdd / 2)
    _, injection = ring_run(ring.ring_deck(setting.band, setting.vlock, env.vdd, "launch_tr.txt", *ring_timing()), env, "launch_tr", "launch_tr.txt")
    for attempt in range(3):
        measured, delays = [], []
        for index, vctrl in enumerate(points):
            data_file = f"beh{attempt}_{index}.txt"
            frequency, delay = ring_run(behaviour_deck(setting.band, vctrl, env.vdd, data_file, fit, tref), env,
                                        f"beh{attempt}_{index}", data_file)
            measured.append(frequency)
            delays.append(delay)
        error = np.max(np.abs(np.array(measured) / targets - 1))
        skew = injection - delays[len(points) // 2]
        if error < 1e-3 and abs(skew) < 0.3e-12:
            break
        fit = quadratic(points, np.array([f * t / m for f, t, m in zip(behaviour_frequencies(fit, points), targets, measured)]), env.vdd / 2)
        tref = max(1e-12, tref + skew / np.log(2))
    setting.fit_error, setting.fit_skew = float(error), float(skew)
    return fit, tref


def behaviour_frequencies(fit, points):
    fnom, vfit, kv1, kv2 = fit
    return [fnom * (1 + kv1 * (v - vfit) + kv2 * (v - vfit) ** 2) for v in points]


def loaded_frequency(corner, setting):
    """Free-running frequency of the ring in the whole loop, with every block's load on its phases."""
    spice.run(transistor_deck(corner, setting, 0.55, "loaded.txt v(xmdll.p0)"), corner.folder, "loaded")
    data = spice.read_wrdata(corner.folder / "loaded.txt")
    rises = measure.crossings(data["time"], data["v(xmdll.p0)"], corner.vdd / 2, "rise")
    launch = FIRST_EDGE + T_REF
    free = rises[(rises > launch + 2 / F_OUT)]
    if len(free) < 6:
        raise spice.SimulationError(f"the loaded ring gave {len(free)} free-running edges after the launch")
    return 1 / float(np.mean(np.diff(free)))


def choose_setting(corner):
    """Band as the on-chip search reaches it on the loaded ring, its lock point, and the behavioural fit.

    The ring bench loads each phase with one small inverter. In the loop the phases carry the select
    generator, divider, DCC and trim detector, which slow the ring, so the search target for the ring
    bench's ring is scaled by the loaded ring's frequency, measured once in the whole loop.
    """
    environment = ring.Environment.from_signoff(corner.folder / "ring")
    points = np.array(ring.LOCK_POINTS) * corner.vdd
    band = ring.search_band(F_OUT, environment)
    curve = ring.frequency([band], points, environment)[0]
    vlock, kvco = ring.lock_point(points, curve, F_OUT, corner.vdd)
    load_factor = loaded_frequency(corner, Setting(band, TRIM_MID, vlock, None, kvco)) / F_OUT
    target = F_OUT / load_factor
    band = ring.search_band(target, environment)
    curve = ring.frequency([band], points, environment)[0]
    vlock, kvco = ring.lock_point(points, curve, target, corner.vdd)
    setting = Setting(band, TRIM_MID, vlock, None, kvco)
    setting.load_factor = load_factor
    fit_points = points[[0, len(points) // 2, -1]]
    setting.fit, setting.tref = fit_behaviour(setting, fit_points, curve[[0, len(points) // 2, -1]] * load_factor, environment)
    return setting


def trim_deck(corner, code, data_file):
    """Reference buffer and trim delay line into the PFD, ref_in to ref_pdd at one code."""
    stop = 1.2e-9
    codes = "".join(f"v{net} {net} 0 {level * corner.vdd:.4g}\n" for net, level in bits("trim", code, 6).items())
    return f"""trim delay at code {code}
{spice.header()}
vip vip 0 {{vdd}}
vsrc vsrc 0 {{vdd}}
vref ref_s 0 pwl(0 0 0.5n 0 0.54n {{vdd}})
rref ref_s ref_in 1k
{codes}vrst pfd_rst 0 {{vdd}}
vfbg fbg 0 0
xref vip 0 ref_in refp refn ref_pd ref_clk bc_refbuf
xtrim vip 0 ref_pd {" ".join(f"trim{b}" for b in range(6))} ref_pdd bc_trim_dly
xpfd vip 0 ref_pdd fbg pfd_rst up upb dn dnb err_up err_dn bc_pfd
{wires("ref_in refp refn ref_pd ref_clk ref_pdd up upb dn dnb err_up err_dn")}
.options method=trap klu
.control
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


def lock_offset_probe(corner, setting):
    """Natural-to-injected offset that the loop would settle to at the current trim code.

    The PFD balances ref_pdd against fbg, so the natural edge settles at ref_pdd less the gate delay
    from nat to fbg. Both delays come from the launch and the first injection of a short run.
    """
    spice.run(transistor_deck(corner, setting, 2, "probe.txt v(xmdll.refp) v(xmdll.p0) v(xmdll.nat) v(xmdll.xcore.ref_pdd) v(xmdll.xcore.fbg)"),
              corner.folder, "probe")
    data = spice.read_wrdata(corner.folder / "probe.txt")
    time, level = data["time"], corner.vdd / 2
    launch = FIRST_EDGE + T_REF
    p0 = measure.crossings(time, data["v(xmdll.p0)"], level, "rise")
    pdd = measure.crossings(time, data["v(xmdll.xcore.ref_pdd)"], level, "rise")
    nat = measure.crossings(time, data["v(xmdll.nat)"], level, "rise")
    fbg = measure.crossings(time, data["v(xmdll.xcore.fbg)"], level, "rise")
    injected = p0[(p0 > launch) & (p0 < launch + 0.2e-9)]
    delayed = pdd[(pdd > launch) & (pdd < launch + 0.5e-9)]
    gated = fbg[(fbg > launch + T_REF - 0.5e-9) & (fbg < launch + T_REF + 0.5e-9)]
    if len(injected) != 1 or len(delayed) != 1 or len(gated) != 1:
        raise spice.SimulationError(f"probe run: {len(injected)} launch edges, {len(delayed)} ref_pdd edges, {len(gated)} fbg edges")
    natural = nat[np.argmin(np.abs(nat - gated[0]))]
    return float(delayed[0] - injected[0] - (gated[0] - natural))


def search_trim(corner, setting):
    """The on-chip TRIM search with a detector of no offset: from the MSB, keep a bit while the
    natural edge is not late."""
    cache = {}
    offset_mid = lock_offset_probe(corner, setting)
    reference = trim_delay(corner, setting.trim, cache)
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        if offset_mid + trim_delay(corner, trial, cache) - reference <= 0:
            code = trial
    predicted = offset_mid + trim_delay(corner, code, cache) - reference
    lsb = (trim_delay(corner, 63, cache) - trim_delay(corner, 0, cache)) / 63
    return code, offset_mid, predicted, lsb


def main():
    corner = Corner.from_environment()
    setting = choose_setting(corner)
    print(f"band = {setting.band}")
    print(f"vlock_v = {setting.vlock:.4f}")
    print(f"kvco_per_v = {setting.kvco:.4f}")
    print(f"ring_load_factor = {setting.load_factor:.4f}")
    print(f"behaviour_fit_err_pct = {setting.fit_error * 100:.3f}")
    print(f"behaviour_injection_skew_ps = {setting.fit_skew * 1e12:.3f}")

    setting.trim, offset_mid, predicted, lsb = search_trim(corner, setting)
    print(f"trim = {setting.trim}")
    print(f"trim_offset_mid_ps = {offset_mid * 1e12:.3f}")
    print(f"trim_offset_predicted_ps = {predicted * 1e12:.3f}")
    print(f"trim_lsb_ps = {lsb * 1e12:.3f}")

    spice.run(settling_deck(corner, setting, CYCLES_A), corner.folder, "run_a")
    run_a = analyse_a(corner, spice.read_wrdata(corner.folder / "run_a.txt"))
    print(f"lock_err_ps = {run_a['lock_err_ps']:.3f}")

    spice.run(transistor_deck(corner, setting, CYCLES_B), corner.folder, "run_b")
    run_b = analyse_b(corner, spice.read_wrdata(corner.folder / "run_b.txt"), setting)
    for name in ("count_err", "correction_ok", "dj_pp_ps", "spur_dbc", "power_mw", "inj_early_balance",
                 "natural_change_ps", "natural_change_expected_ps", "lock_err_b_ps"):
        value = run_b[name]
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
