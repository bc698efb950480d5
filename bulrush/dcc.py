import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bulrush import measure, spice

CELLS = ("bc_dcc", "bc_spine")
SEEDS = tuple(range(1, 11))
SEED_RUNS = 3
STEP = 1.25e-12
EDGE = 15e-12
SUPPLY_RAMP = 0.5e-9
FIRST_EDGE = 0.6e-9
ENABLE_AT = 0.75e-9
# the integrator starts near its common-mode level; the differential starts at zero
PRESET_FRACTION = 0.47
WINDOW = 8
REENABLE_CYCLES = 16
RUNT_FRACTION = 0.35
STEP_HIGH_PCT = 5.0
STEP_LOW_PCT = 0.1
NOISE_PCT = 0.5


@dataclass
class Segment:
    name: str
    frequency: float
    duty: float
    cycles: int

    @property
    def period(self):
        return 1 / self.frequency


# the gate segment runs at 3.0 GHz with 40 % input: clk_en falls in its second cycle and rises in its
# sixth, at phases that differ from seed to seed
PLAN = (Segment("4g0_in40", 4e9, 0.40, 48), Segment("3g0_in40", 3e9, 0.40, 36), Segment("gate", 3e9, 0.40, 24),
        Segment("3g0_in60", 3e9, 0.60, 45), Segment("4g0_in60", 4e9, 0.60, 28))
DUTY_CASES = ("4g0_in40", "3g0_in40", "3g0_in60", "4g0_in60")
GATE_OFF_CYCLE = 1
GATE_ON_CYCLE = 5
STEP_CASE = "3g0_in60"
POWER_CASE = "4g0_in60"


class BenchError(RuntimeError):
    pass


# stimulus

def schedule(plan=PLAN, first=FIRST_EDGE):
    """Start and end of every segment, and the rising and falling input edges at the 50 % points."""
    bounds, rises, falls = {}, [], []
    start = first
    for segment in plan:
        for cycle in range(segment.cycles):
            rise = start + cycle * segment.period
            rises.append(rise)
            falls.append(rise + segment.duty * segment.period)
        end = start + segment.cycles * segment.period
        bounds[segment.name] = (start, end)
        start = end
    return bounds, np.array(rises), np.array(falls)


def ramp_points(rises, falls, vdd, edge=EDGE):
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return points


def enable_times(bounds, seed, plan=PLAN):
    """clk_en edges of the gate case, moved through the cycle by the seed."""
    start, _ = bounds["gate"]
    period = next(segment.period for segment in plan if segment.name == "gate")
    phase_off = ((seed * 0.37) % 1.0) * period
    phase_on = ((seed * 0.61 + 0.29) % 1.0) * period
    return start + GATE_OFF_CYCLE * period + phase_off, start + GATE_ON_CYCLE * period + phase_on


def pwl(points):
    return " ".join(f"{time:.6e} {value:.5g}" for time, value in points)


# mismatch

def with_mismatch(netlist, sigma, seed, cells=CELLS):
    """Every device of the named cells gets its own threshold shift, drawn in netlist order."""
    if not sigma > 0:
        raise BenchError(f"threshold sigma {sigma} is not positive")
    rng = np.random.default_rng(seed)
    lines, inside, count = [], None, 0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] if len(words) > 1 and words[1] in cells else None
        elif words and words[0].lower() == ".ends":
            inside = None
        elif inside and words and words[0][0] in "Nn":
            if "delvtrand" in line:
                raise BenchError(f"{words[0]} in {inside} already carries a threshold shift")
            line = f"{line} delvtrand={rng.normal(0.0, sigma):.6g}"
            count += 1
        lines.append(line)
    if count == 0:
        raise BenchError(f"no devices of {', '.join(cells)} in the netlist")
    return "\n".join(lines) + "\n", count


# deck

def deck(header, cells_file, vdd, bounds, rises, falls, enable, data_file):
    """From power-up: with the loop closed through the spine and the flop's dynamic nodes floating, ngspice
    finds no operating point, so the supplies ramp from 0 and the integrator starts at its preset."""
    stop = max(end for _, end in bounds.values())
    off, on = enable
    enable_points = [(0.0, 0.0), (ENABLE_AT, 0.0), (ENABLE_AT + 20e-12, vdd), (off, vdd), (off + 20e-12, 0.0),
                     (on, 0.0), (on + 20e-12, vdd)]
    preset = PRESET_FRACTION * vdd
    nets = ("in", "clk_en", "spine_in", "out")
    return "\n".join([
        "dcc bench: duty corrector and spine into 100 fF",
        f'.include "{header}"',
        f'.include "{cells_file}"',
        f"vdcc vdcc 0 pwl(0 0 {SUPPLY_RAMP:.3g} {vdd:.6g})",
        f"vspine vspine 0 pwl(0 0 {SUPPLY_RAMP:.3g} {vdd:.6g})",
        f"vin in_s 0 pwl({pwl(ramp_points(rises, falls, vdd))})",
        "rin in_s in 1k",
        f"ven en_s 0 pwl({pwl(enable_points)})",
        "ren en_s clk_en 1k",
        "xdcc vdcc 0 in clk_en out spine_in bc_dcc",
        "xspine vspine 0 spine_in out bc_spine",
        "cload out 0 100f",
        *(f"cw_{net} {net} 0 {{cwire}}" for net in nets),
        f".ic v(xdcc.integrator_rise)={preset:.4f} v(xdcc.integrator_fall)={preset:.4f} v(xdcc.integrator_mid)={preset:.4f}",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g} uic",
        f"wrdata {data_file} v(out) v(clk_en) i(vdcc) i(vspine)",
        ".endc",
        ".end",
        "",
    ])


# measurement

def cycle_duties(time, value, vdd):
    """Every rising edge at vdd/2, and the duty of each whole cycle that starts at one."""
    rises = measure.crossings(time, value, vdd / 2, "rise")
    falls = measure.crossings(time, value, vdd / 2, "fall")
    if rises.size < 2:
        raise BenchError(f"{rises.size} rising output edges")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    duties, _ = measure.duty(rises, falls)
    return rises, duties


def window(rises, duties, start, stop, count=WINDOW):
    """Mean duty of the last count cycles that lie inside [start, stop], and of the count before them."""
    inside = np.flatnonzero((rises[:-1] >= start) & (rises[1:] <= stop))
    if inside.size < 2 * count:
        raise BenchError(f"{inside.size} whole output cycles between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                         f"{2 * count} needed")
    return float(duties[inside[-count:]].mean()), float(duties[inside[-2 * count:-count]].mean())


def pulses_between(rises, start, stop):
    return int(np.count_nonzero((rises > start) & (rises < stop)))


def runts(time, value, vdd, period, start, stop, fraction=RUNT_FRACTION):
    """Pulses or gaps shorter than fraction * period, and swings that leave one rail band and return to it."""
    keep = (np.asarray(time) >= start) & (np.asarray(time) <= stop)
    time, value = np.asarray(time)[keep], np.asarray(value)[keep]
    if time.size < 2:
        raise BenchError(f"no samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    edges = np.sort(np.concatenate([measure.crossings(time, value, vdd / 2, "rise"),
                                    measure.crossings(time, value, vdd / 2, "fall")]))
    short = int(np.count_nonzero(np.diff(edges) < fraction * period))
    low, high = 0.2 * vdd, 0.8 * vdd
    state, away, partial = None, False, 0
    for level in value:
        if state is None:
            state = "low" if level < low else "high" if level > high else None
        elif state == "low":
            if level > high:
                state, away = "high", False
            elif level > low:
                away = True
            elif away:
                partial, away = partial + 1, False
        else:
            if level < low:
                state, away = "low", False
            elif level < high:
                away = True
            elif away:
                partial, away = partial + 1, False
    return short + partial


def decay_time(times, errors, high=STEP_HIGH_PCT, low=STEP_LOW_PCT):
    """Time constant of an error decaying from high to low (percent), fitted on the log of its magnitude.

    Only the first monotonic run inside the band is used, so a ringing tail cannot pass for a fast loop.
    Where the run is a single cycle, the step from the cycle before it gives an upper bound instead, as long
    as the error stays below that cycle's and ends within the noise of a settled loop.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size == 0 or not np.all(np.isfinite(errors)):
        raise BenchError("times and errors must be equal, finite and not empty")
    magnitude = np.abs(errors)
    inside = np.flatnonzero(magnitude <= high)
    if inside.size == 0:
        raise BenchError(f"the error never falls below {high} %")
    first = inside[0]
    sign = np.sign(errors[first])
    run = [first] if magnitude[first] >= low else []
    for index in range(first + 1, errors.size if run else first):
        if np.sign(errors[index]) != sign or magnitude[index] < low or magnitude[index] > magnitude[run[-1]]:
            break
        run.append(index)
    if len(run) >= 2:
        slope = np.polyfit(times[run], np.log(magnitude[run]), 1)[0]
        if not slope < 0:
            raise BenchError("the error does not decay")
        return float(-1 / slope)
    after = first + 1
    if run and after < errors.size and magnitude[after] < magnitude[first] and np.sign(errors[after]) == sign:
        return float((times[after] - times[first]) / np.log(magnitude[first] / max(magnitude[after], low)))
    tail = magnitude[-max(1, errors.size // 4):]
    if first > 0 and np.all(tail <= NOISE_PCT) and np.all(magnitude[first + 1:] < magnitude[first - 1]):
        return float((times[first] - times[first - 1]) / np.log(magnitude[first - 1] / max(magnitude[first], low)))
    raise BenchError("the error does not decay after it entered the band")


def overshoot(errors):
    """Largest error of the other sign after a step, in percent of the first error."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)) or errors[0] == 0:
        raise BenchError("no step error to compare with")
    other = errors[np.sign(errors) == -np.sign(errors[0])]
    return float(np.max(np.abs(other), initial=0.0) / abs(errors[0]) * 100)


def mean_power(time, current, vdd, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise BenchError("no samples in the power window")
    return float(-np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0]) * vdd)


@dataclass
class SeedResult:
    errors: dict
    settle: float
    tau: float
    overshoot: float
    runts: int
    off_pulses: int
    reenable: float
    power: float
    spine_power: float


def analyse(data, vdd, bounds, enable, plan=PLAN):
    for column in ("time", "v(out)", "i(vdcc)", "i(vspine)"):
        if column not in data:
            raise BenchError(f"no column {column} in the waveform file")
    time, out = data["time"], data["v(out)"]
    rises, duties = cycle_duties(time, out, vdd)
    errors, settle = {}, 0.0
    for name in DUTY_CASES:
        last, previous = window(rises, duties, *bounds[name])
        errors[name] = 100 * (last - 0.5)
        settle = max(settle, 100 * abs(last - previous))

    start, stop = bounds[STEP_CASE]
    final, _ = window(rises, duties, start, stop)
    step = (rises[:-1] >= start) & (rises[1:] <= stop)
    tau = decay_time(rises[:-1][step], 100 * (duties[step] - final))
    swing = overshoot(100 * (duties[step] - final))

    periods = {segment.name: segment.period for segment in plan}
    off, on = enable
    gate_period = periods["gate"]
    gate_start, gate_stop = bounds["gate"]
    glitches = runts(time, out, vdd, gate_period, gate_start, gate_stop)
    off_pulses = pulses_between(rises, off + 3 * gate_period, on)
    after = np.flatnonzero(rises[:-1] > on)
    if after.size < REENABLE_CYCLES or rises[after[0]] > on + 4 * gate_period:
        raise BenchError(f"the output did not restart within four cycles after clk_en rose at {on * 1e9:.3f} ns")
    reenable = 100 * (float(duties[after[:REENABLE_CYCLES]].mean()) - 0.5)

    start, stop = bounds[POWER_CASE]
    inside = rises[(rises >= start) & (rises < stop)]
    power = mean_power(time, data["i(vdcc)"], vdd, inside[-WINDOW - 1], inside[-1])
    spine_power = mean_power(time, data["i(vspine)"], vdd, inside[-WINDOW - 1], inside[-1])
    return SeedResult(errors, settle, tau, swing, glitches, off_pulses, reenable, power, spine_power)


# bench

def environment():
    needed = ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VT_SIGMA", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [key for key in needed if not os.environ.get(key)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}; run under signoff")
    paths = {key: Path(os.environ[key]) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    for key, path in paths.items():
        if not path.is_file():
            raise BenchError(f"${key} names {path}, which is not a file")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return (folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VT_SIGMA"]),
            paths["SIGNOFF_HEADER"].resolve(), paths["SIGNOFF_NETLIST"].read_text())


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def main():
    folder, vdd, sigma, header, netlist = environment()
    bounds, rises, falls = schedule()
    print(f"mismatch: delvtrand on every device of {' and '.join(CELLS)}, sigma {sigma * 1e3:g} mV, "
          f"seeds {SEEDS[0]} to {SEEDS[-1]}", flush=True)
    report("vt_sigma_mv", sigma * 1e3)
    report("seeds", len(SEEDS))

    def run_seed(seed):
        text, count = with_mismatch(netlist, sigma, seed)
        cells_file = folder / f"cells_seed{seed:02d}.spice"
        cells_file.write_text(text)
        enable = enable_times(bounds, seed)
        name = f"dcc_seed{seed:02d}"
        data_file = f"{name}.txt"
        spice.run(deck(header, cells_file, vdd, bounds, rises, falls, enable, data_file), folder, name)
        data = spice.read_wrdata(folder / data_file)
        return count, float(data["time"][-1]), analyse(data, vdd, bounds, enable)

    # the seeds are independent, so they share the cores; they are printed in seed order
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(max_workers=SEED_RUNS) as pool:
        runs = [pool.submit(run_seed, seed) for seed in SEEDS]
    results, simulated = [], 0.0
    for seed, run in zip(SEEDS, runs):
        count, end, result = run.result()
        simulated += end
        results.append(result)
        shown = " ".join(f"{case} {result.errors[case]:+.3f}" for case in DUTY_CASES)
        print(f"seed {seed}: {count} devices, duty error % {shown}, after re-enable {result.reenable:+.3f}, "
              f"time constant {result.tau * 1e9:.3f} ns", flush=True)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - used
    for case in DUTY_CASES:
        report(f"duty_err_{case}_pct", max(abs(result.errors[case]) for result in results))
    report("duty_err_pct", max(abs(value) for result in results for value in result.errors.values()))
    report("duty_settle_pct", max(result.settle for result in results))
    report("dcc_bw_mhz", min(1e-6 / (2 * np.pi * result.tau) for result in results))
    report("dcc_overshoot_pct", max(result.overshoot for result in results))
    report("gate_runts", sum(result.runts for result in results))
    report("gate_off_pulses", sum(result.off_pulses for result in results))
    report("reenable_err_pct", max(abs(result.reenable) for result in results))
    report("dcc_power_uw", float(np.mean([result.power for result in results])) * 1e6)
    report("spine_power_uw", float(np.mean([result.spine_power for result in results])) * 1e6)
    report("dcc_cpu_s_per_ns", cpu / (simulated * 1e9))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"dcc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
