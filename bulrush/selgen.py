import sys
from dataclasses import dataclass

import numpy as np

from bulrush import loop, measure, model, ring, spice

RATIO = loop.RATIO
BAND_CYCLES = 16
INJECTED_CYCLES = 3
FAST = 1.014
OUTSIDE = 20e-12
FAR = 0.71
PROBES = ("v(refp) v(p0) v(p2) v(nat) v(sel) v(fbg) v(ref_pdd) v(err_up) v(err_dn) v(up) v(dn)")


@dataclass
class Case:
    name: str
    period: float
    cycles: int
    inject: bool
    signed: bool = True


def deck(corner, band, vctrl, case, output):
    """Ring, divider, select generator, reference path and PFD at a fixed vctrl, launched after hold as
    the sequencer restarts the ring, with a reference of the case's period."""
    period = case.period
    first = loop.FIRST_EDGE
    launch = first + period
    stop = launch + (case.cycles + 0.6) * period
    edge = 40e-12
    points = [(0.0, 0.0)]
    for k in range(case.cycles + 3):
        rise = first + k * period
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, corner.vdd), (rise + period / 2 - edge / 2, corner.vdd),
                   (rise + period / 2 + edge / 2, 0.0)]
    static = {**loop.bits("band", band, 7), **loop.bits("trim", loop.TRIM_MID, 6), "n16": 1, "inj_en": int(case.inject)}
    lines = [f"select generator bench: {case.name}, band {band}, vctrl {vctrl:.4f} V, reference period {period * 1e12:.2f} ps",
             loop.includes("bc_ring.sp", "bc_div.sp").rstrip(),
             "vip vip 0 pwl(0 0 0.5n {vdd})",
             f"vvctrl vctrl_s 0 {vctrl:.5f}", "rvctrl vctrl_s vctrl 1k", "cvctrl vctrl 0 {100f*cscale}",
             f"vref ref_s 0 pwl({loop.pwl(points)})", "rref ref_s ref_in 1k",
             loop.drive(corner.vdd, static, loop.restart(corner.vdd, launch, period, pump_delay=None)).rstrip()]
    trim = " ".join(f"trim{b}" for b in range(6))
    bands = " ".join(f"band{b}" for b in range(7))
    lines += [
        "xref vip 0 ref_in refp refn ref_pd ref_clk bc_refbuf",
        f"xtrim vip 0 ref_pd 0 {trim} ref_pdd bc_trim_dly",
        "xsel vip 0 tc p0 p1 p2 p3 n0 n1 n2 n3 nat refp inj_en hold sel fbg bc_selgen",
        "xpfd vip 0 ref_pdd fbg pfd_rst up upb dn dnb err_up err_dn bc_pfd",
        f"xring vip 0 vctrl {bands} sel refp refn p0 p1 p2 p3 n0 n1 n2 n3 nat bc_ring",
        "xdiv vip 0 n0 n16 div_rst_n tc div_out bc_div",
        loop.wires("ref_in refp refn ref_pd ref_clk ref_pdd tc p0 p1 p2 p3 n0 n1 n2 n3 nat sel fbg up upb dn dnb "
                   "err_up err_dn div_out vctrl"),
        ".options method=trap klu abstol=1e-11 rshunt=1e9 trtol=1",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran {loop.MAX_STEP:.3g} {stop:.6g} 0 {loop.MAX_STEP:.3g} uic",
        f"wrdata {output} {PROBES}", ".endc", ".end"]
    return "\n".join(lines) + "\n", launch


def run(corner, band, vctrl, case):
    text, launch = deck(corner, band, vctrl, case, f"selgen_{case.name}.txt")
    spice.run(text, corner.folder, f"selgen_{case.name}")
    data = spice.read_wrdata(corner.folder / f"selgen_{case.name}.txt")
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
    """An error bit as the logic reads it, 0.5 ns before the next reference edge."""
    samples = np.interp(np.asarray(reference_rises) + period - 0.5e-9, time, value)
    return samples > vdd / 2


# bench

def natural_period(corner, band, vctrl):
    case = Case("free", loop.T_REF, 1, False)
    data, edges, launch = run(corner, band, vctrl, case)
    rises = edges["p0"]["rise"]
    rises = rises[rises > launch + 2 * loop.T_REF / RATIO]
    if rises.size < 8:
        raise spice.SimulationError(f"{rises.size} free-running p0 edges after the launch")
    return float(np.mean(np.diff(rises)))


def judge(corner, data, edges, launch, case, period_ring):
    reference = edges["refp"]["rise"]
    reference = reference[reference > launch + case.period / 2]
    pdd = edges["ref_pdd"]["rise"]
    pdd = pdd[pdd > launch + case.period / 2]
    feedback = edges["fbg"]["rise"]
    counts = cycles_per_feedback(edges["nat"]["rise"], feedback, 0.5 * period_ring)
    cycles = min(pdd.size, case.cycles)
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


def main():
    corner = model.Corner.from_environment()
    environment = ring.Environment(corner.folder, corner.vdd, corner.name)
    band = ring.search_band(loop.F_OUT, environment)
    points = np.array(ring.LOCK_POINTS) * corner.vdd
    vctrl, _ = ring.lock_point(points, ring.frequency([band], points, environment)[0], loop.F_OUT, corner.vdd)
    period_ring = natural_period(corner, band, vctrl)
    loop.report("band", band)
    loop.report("ring_period_ps", period_ring * 1e12)

    natural = RATIO * period_ring
    cases = [
        Case("band_fast", natural * FAST, BAND_CYCLES, False),
        Case("early_outside", natural + 0.375 * period_ring + OUTSIDE, INJECTED_CYCLES, True),
        Case("late_outside", natural - 0.375 * period_ring - OUTSIDE, INJECTED_CYCLES, True),
        Case("early_far", natural + FAR * period_ring, INJECTED_CYCLES, True),
        Case("falling_reference", natural / 1.5, 2 * INJECTED_CYCLES, True, signed=False),
    ]
    worst = {"count_err": 0, "wrong": 0, "runts": 0}
    for case in cases:
        data, edges, launch = run(corner, band, vctrl, case)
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
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"select generator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
