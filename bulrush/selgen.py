import os
import resource
import sys
from dataclasses import dataclass

import numpy as np

from bulrush import loop, measure, model, ring, spice

RATIO = loop.RATIO
BAND_CYCLES = 16
INJECTED_CYCLES = 2
FALLING_CYCLES = 3
FAST = 1.014
OUTSIDE = 20e-12
FAR = 0.71
PROBES = ("v(refp) v(p0) v(p2) v(nat) v(sel) v(fbg) v(ref_pdd) v(err_up) v(err_dn) v(up) v(dn)")

# maximum time step by corner; at ff and -40 C a 2.5 ps step lets one Newton iterate run away in
# BSIM-CMG, which has no voltage limiting, and the run stops on a too small time step
MAX_STEP = {"tt": 2.5e-12, "ss": 2.5e-12, "ff": 1.25e-12}

# reference before the launch: one short held cycle, which only has to set hold in the select generator
# and let the divider leave reset between two settled ring edges
FIRST_EDGE = 1e-9
HELD_HALF = 1e-9
LAUNCH = FIRST_EDGE + 2 * HELD_HALF
# the free period is the mean over one reference cycle of ring periods, since each reference edge
# moves the ring's edge near it by up to 2 ps through the mux
FREE_SETTLE = 2
FREE_PERIODS = FREE_SETTLE + RATIO + 3
# the error bits settle within 1 ns of a reference edge, and the run ends after that on the last one
BIT_SETTLE = 1e-9
BIT_READ = 0.5e-9
TAIL = 1.5e-9


@dataclass
class Case:
    name: str
    period: float
    cycles: int
    inject: bool
    signed: bool = True


def max_step(corner_name, environment=os.environ):
    """The corner's maximum step, or the one that `--at max_step=...` sets for a step study."""
    override = environment.get("SIGNOFF_MAX_STEP")
    if override is not None:
        try:
            step = float(override)
        except ValueError:
            raise ValueError(f"max_step {override!r} is not a number") from None
        if not 0.1e-12 <= step <= 10e-12:
            raise ValueError(f"max_step {step:.3g} s lies outside 0.1 to 10 ps")
        return step
    if corner_name not in MAX_STEP:
        raise ValueError(f"no maximum step for corner {corner_name!r}")
    return MAX_STEP[corner_name]


def stop_time(case):
    if case.cycles == 0:
        return LAUNCH + FREE_PERIODS * loop.T_REF / RATIO
    return LAUNCH + case.cycles * case.period + TAIL


def reference_points(case, vdd, stop, edge=40e-12):
    """ref_in: the held cycle, the launching edge at LAUNCH, then edges of the case's period."""
    rises = [FIRST_EDGE, *(LAUNCH + k * case.period for k in range(int(np.ceil((stop - LAUNCH) / case.period)) + 1))]
    falls = [FIRST_EDGE + HELD_HALF, *(rise + case.period / 2 for rise in rises[1:])]
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return points


def restart(vdd, period):
    """The sequencer's restart around the short held cycle: hold and div_rst_n follow its edges, and
    pfd_rst is released on the falling edge after the launch as in LOCKING."""
    waves = loop.restart(vdd, LAUNCH, 2 * HELD_HALF, pump_delay=None)
    waves["pfd_rst"] = loop.restart(vdd, LAUNCH, period, pump_delay=None)["pfd_rst"]
    return waves


def deck(corner, band, vctrl, case, output, step):
    """Ring, divider, select generator, reference path and PFD at a fixed vctrl, launched after hold as
    the sequencer restarts the ring, with a reference of the case's period."""
    period = case.period
    stop = stop_time(case)
    static = {**loop.bits("band", band, 7), **loop.bits("trim", loop.TRIM_MID, 6), "n16": 1, "inj_en": int(case.inject)}
    lines = [f"select generator bench: {case.name}, band {band}, vctrl {vctrl:.4f} V, reference period {period * 1e12:.2f} ps",
             loop.includes("bc_ring.sp", "bc_div.sp").rstrip(),
             "vip vip 0 pwl(0 0 0.5n {vdd})",
             f"vvctrl vctrl_s 0 {vctrl:.5f}", "rvctrl vctrl_s vctrl 1k", "cvctrl vctrl 0 {100f*cscale}",
             f"vref ref_s 0 pwl({loop.pwl(reference_points(case, corner.vdd, stop))})", "rref ref_s ref_in 1k",
             loop.drive(corner.vdd, static, restart(corner.vdd, period)).rstrip()]
    trim = " ".join(f"trim{b}" for b in range(6))
    bands = " ".join(f"band{b}" for b in range(7))
    lines += [
        "xref vip 0 ref_in refp refn ref_pd ref_clk bc_refbuf",
        "xbias vip 0 ref_clk icp ibias vmid bc_bias",
        "xcp vip 0 up upb dn dnb icp cp_off cp_out bc_cp",
        "vcp_off cp_off 0 0",
        f"xtrim vip 0 ref_pd ibias {trim} ref_pdd bc_trim_dly",
        "xsel vip 0 tc p0 p1 p2 p3 n0 n1 n2 n3 nat refp inj_en hold sel fbg bc_selgen",
        "xpfd vip 0 ref_pdd fbg pfd_rst up upb dn dnb err_up err_dn bc_pfd",
        f"xring vip 0 vctrl {bands} n16 sel refp refn p0 p1 p2 p3 n0 n1 n2 n3 nat bc_ring",
        "xdiv vip 0 n0 n16 div_rst_n tc div_out bc_div",
        loop.wires("ref_in refp refn ref_pd ref_clk ref_pdd tc p0 p1 p2 p3 n0 n1 n2 n3 nat sel fbg up upb dn dnb "
                   "err_up err_dn div_out vctrl icp ibias vmid cp_out"),
        *model.bias_hold(corner, "xbias", FIRST_EDGE, 0.5e-9),
        ".ic " + " ".join(model.bias_presets(corner, "xbias")),
        ".options method=trap klu abstol=1e-11 rshunt=1e9 trtol=1",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran {step:.3g} {stop:.6g} 0 {step:.3g} uic",
        f"wrdata {output} {PROBES}", ".endc", ".end"]
    return "\n".join(lines) + "\n", LAUNCH


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# runs that stopped on a too small time step and were run again at half the step
retries = []


def simulate(corner, band, vctrl, case, step):
    """One run of the case; a run that stops on a too small time step is run once more at half the step,
    because one Newton iterate of the compiled BSIM-CMG model can run away at a corner of the reference's
    PWL (the early_far case at tt stopped so at 2.5 ps in the sign-off run of commit 0f10f4c)."""
    text, launch = deck(corner, band, vctrl, case, f"selgen_{case.name}.txt", step)
    try:
        spice.run(text, corner.folder, f"selgen_{case.name}")
        return step, launch
    except spice.SimulationError as error:
        if not spice.stopped_on_step(error):
            raise
    retries.append(case.name)
    print(f"{case.name}: stopped on a too small time step at {step * 1e12:.3g} ps, run again at "
          f"{step * 0.5e12:.3g} ps", flush=True)
    text, launch = deck(corner, band, vctrl, case, f"selgen_{case.name}.txt", step / 2)
    spice.run(text, corner.folder, f"selgen_{case.name}")
    return step / 2, launch


def run(corner, band, vctrl, case, step):
    before = child_cpu()
    used, launch = simulate(corner, band, vctrl, case, step)
    print(f"{case.name}: {stop_time(case) * 1e9:.1f} ns simulated in {child_cpu() - before:.0f} s of CPU "
          f"at {used * 1e12:.3g} ps", flush=True)
    data = model.increasing(spice.read_wrdata(corner.folder / f"selgen_{case.name}.txt"))
    level = corner.vdd / 2
    edges = {name: {kind: measure.crossings(data["time"], data[f"v({name})"], level, kind) for kind in ("rise", "fall")}
             for name in ("refp", "p0", "p2", "nat", "sel", "fbg", "ref_pdd")}
    return data, edges, launch


# measurements

def cycles_per_feedback(natural_rises, feedback_rises, tolerance):
    """Ring cycles between successive fbg edges, each fbg edge taken with the natural edge that launched it."""
    natural = measure.as_times(natural_rises, "natural_rises")
    feedback = measure.as_times(feedback_rises, "feedback_rises", minimum=2)
    index = np.searchsorted(natural, feedback) - 1
    if np.any(index < 0):
        raise ValueError("an fbg edge comes before any natural edge")
    delay = feedback - natural[index]
    if np.any(delay > tolerance):
        worst = int(np.argmax(delay))
        raise ValueError(f"fbg edge at {feedback[worst]:.6g} s comes {delay[worst] * 1e12:.1f} ps after its natural edge")
    return np.diff(index)


def wrong_bits(reference_rises, feedback_rises, up_bits, down_bits):
    """Error bits set on the wrong side. Each reference cycle pairs its reference edge with the nearest
    fbg edge: fbg first means a fast ring, which may set err_dn only, and fbg last a slow one."""
    reference = measure.as_times(reference_rises, "reference_rises")
    feedback = measure.as_times(feedback_rises, "feedback_rises")
    up = np.asarray(up_bits, dtype=bool)
    down = np.asarray(down_bits, dtype=bool)
    if up.shape != reference.shape or down.shape != reference.shape:
        raise ValueError(f"{reference.size} reference edges, {up.size} and {down.size} bits")
    nearest = feedback[np.argmin(np.abs(feedback[None, :] - reference[:, None]), axis=1)]
    lead = nearest - reference
    wrong = np.where(lead < 0, up, down)
    return int(np.count_nonzero(wrong)), lead


def runt_pulses(rises, falls, minimum):
    """High or low pulses shorter than minimum between the first and the last edge."""
    edges = np.sort(np.concatenate([measure.as_times(rises, "rises"), measure.as_times(falls, "falls")]))
    if not minimum > 0:
        raise ValueError(f"minimum pulse {minimum} is not positive")
    return int(np.count_nonzero(np.diff(edges) < minimum))


def bits_before(time, value, reference_rises, period, vdd):
    """An error bit as the logic reads it, 0.5 ns before the next reference edge; after the last edge,
    at the end of the run, which must come after the bit has settled."""
    times = measure.as_times(time, "time", minimum=2)
    edges = measure.as_times(reference_rises, "reference_rises")
    read = np.minimum(edges + period - BIT_READ, times[-1])
    if np.any(read < edges + BIT_SETTLE):
        raise ValueError(f"the run ends {(times[-1] - edges[-1]) * 1e12:.0f} ps after the last reference edge, "
                         f"before its error bits settle")
    return np.interp(read, times, value) > vdd / 2


# bench

def natural_period(corner, band, vctrl, step):
    data, edges, launch = run(corner, band, vctrl, Case("free", loop.T_REF, 0, False), step)
    rises = edges["p0"]["rise"]
    rises = rises[rises > launch + FREE_SETTLE * loop.T_REF / RATIO]
    if rises.size < RATIO + 1:
        raise spice.SimulationError(f"{rises.size} free-running p0 edges after the launch, {RATIO + 1} needed")
    return float(np.mean(np.diff(rises[:RATIO + 1])))


def judge(corner, data, edges, launch, case, period_ring):
    reference = edges["refp"]["rise"]
    reference = reference[reference > launch + case.period / 2]
    pdd = edges["ref_pdd"]["rise"]
    pdd = pdd[pdd > launch + case.period / 2]
    feedback = edges["fbg"]["rise"]
    counts = cycles_per_feedback(edges["nat"]["rise"], feedback, 0.5 * period_ring)
    cycles = case.cycles
    if pdd.size < cycles:
        raise spice.SimulationError(f"{case.name}: {pdd.size} ref_pdd edges after the launch, {cycles} needed")
    up = bits_before(data["time"], data["v(err_up)"], pdd[:cycles], case.period, corner.vdd)
    down = bits_before(data["time"], data["v(err_dn)"], pdd[:cycles], case.period, corner.vdd)
    wrong, lead = wrong_bits(pdd[:cycles], feedback, up, down)
    runts = runt_pulses(edges["p0"]["rise"][edges["p0"]["rise"] > launch],
                        edges["p0"]["fall"][edges["p0"]["fall"] > launch], 0.3 * period_ring)
    return {"count_err": measure.count_error(counts, RATIO), "wrong": wrong, "runts": runts,
            "set": int(np.count_nonzero(up | down)), "cycles": cycles, "lead": lead, "reference": reference}


def window(edges, reference, period_ring):
    """Opening of sel before the natural edge and its closing after the rising p2, in the first injected cycle."""
    injected = reference[0]
    natural = edges["nat"]["rise"][np.argmin(np.abs(edges["nat"]["rise"] - injected))]
    opening = edges["sel"]["rise"][edges["sel"]["rise"] < injected]
    closing = edges["sel"]["fall"][edges["sel"]["fall"] > injected]
    p2 = edges["p2"]["rise"][edges["p2"]["rise"] > injected]
    if opening.size == 0 or closing.size == 0 or p2.size == 0:
        raise spice.SimulationError("no select window around the first injected edge")
    return (natural - opening[-1]) / period_ring, closing[0] - p2[0]


def cases(period_ring):
    natural = RATIO * period_ring
    return [
        Case("band_fast", natural * FAST, BAND_CYCLES, False),
        Case("early_outside", natural + 0.375 * period_ring + OUTSIDE, INJECTED_CYCLES, True),
        Case("late_outside", natural - 0.375 * period_ring - OUTSIDE, INJECTED_CYCLES, True),
        Case("early_far", natural + FAR * period_ring, INJECTED_CYCLES, True),
        Case("falling_reference", natural / 1.5, FALLING_CYCLES, True, signed=False),
    ]


def main():
    corner = model.Corner.from_environment()
    step = max_step(corner.name)
    environment = ring.Environment(corner.folder, corner.vdd, corner.name)
    band = ring.search_band(loop.F_OUT, environment)
    points = np.array(ring.LOCK_POINTS) * corner.vdd
    vctrl, _ = ring.lock_point(points, ring.frequency([band], points, environment)[0], loop.F_OUT, corner.vdd)
    period_ring = natural_period(corner, band, vctrl, step)
    loop.report("max_step_ps", step * 1e12)
    loop.report("band", band)
    loop.report("ring_period_ps", period_ring * 1e12)

    worst = {"count_err": 0, "wrong": 0, "runts": 0}
    for case in cases(period_ring):
        data, edges, launch = run(corner, band, vctrl, case, step)
        result = judge(corner, data, edges, launch, case, period_ring)
        if not case.signed:
            # the reference falls on the natural edge, so no fbg edge pairs with it by sign
            result["wrong"] = 0
        print(f"{case.name}: reference period {case.period * 1e12:.1f} ps, fbg lead per cycle (ps) "
              + " ".join(f"{value * 1e12:.0f}" for value in result["lead"])
              + f", bits set in {result['set']} of {result['cycles']} cycles")
        for key in worst:
            loop.report(f"{case.name}_{key}", result[key])
            worst[key] = max(worst[key], result[key])
        if case.name == "early_outside":
            opening, closing = window(edges, result["reference"], period_ring)
            loop.report("window_open_t", opening)
            loop.report("window_close_after_p2_ps", closing * 1e12)
    loop.report("fbg_count_err", worst["count_err"])
    loop.report("error_bits_wrong", worst["wrong"])
    loop.report("ring_runt_pulses", worst["runts"])
    loop.report("step_retries", len(retries))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"select generator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
