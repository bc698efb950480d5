import importlib.util
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bulrush import measure, spice

ROOT = Path(__file__).resolve().parent.parent
BITS = 7
CODES = 1 << BITS
# each target runs at its own n16, as the loop does
TARGETS = {"3g0": (3.0e9, 0), "4g0": (4.0e9, 1)}
FINE = (0.3, 0.7)
# the lock point lies within a band step below vdd/2, and vctrl's gain bends within 0.1 vdd,
# so the points straddle it closely
LOCK_POINTS = (0.42, 0.46, 0.5)
PHASES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3", "nat")

# band 0 frequency for each n16 and period increase per code at tt, for the first run's length
GUESS_BAND0_HZ = {0: 4.6e9, 1: 5.9e9}
GUESS_UNIT = 0.0127

HOLD = 60e-12
EDGE = 15e-12
SEL_AFTER_LAUNCH = 45e-12
SETTLE_PERIODS = 1
MEASURED_PERIODS = 2
# at 3.5 ps band 0 read 0.3 to 0.6 % slow against 1.75 ps at tt and ff and the cycle after an
# injection moved by 0.14 ps, and at ff half-step retries put band 1 above band 0
MAX_STEP = {"tt": 1.75e-12, "ss": 1.75e-12, "ff": 1.75e-12}

# gate fins that the loop's blocks hang on each phase (select generator, divider's first stage on n0,
# DCC on p2, trim detector on p0 and nat): pmos and nmos of inverters and transmission gates, whose
# far side moves, then gate-only pmos at vdd, nmos at vss and nmos at vdd for stacked devices and the
# trim detector's precharged input pair, whose channels stay at one level
LOOP_LOADS = {"p0": (7, 7, 5, 3, 8), "p1": (9, 9, 1, 1, 0), "p2": (4, 4, 10, 11, 0),
              "p3": (10, 10, 0, 0, 0), "n0": (8, 8, 3, 3, 0), "n1": (3, 3, 9, 5, 0),
              "n2": (8, 8, 2, 2, 0), "n3": (10, 10, 0, 0, 0), "nat": (8, 8, 4, 2, 8)}
BLOCK_NETS = ("tc", "sel_gen", "fbg", "div_out", "out", "spine_in", "inj_early")

# free cycles before the injection and after it in the injection runs
FREE_CYCLES = 5
AFTER_CYCLES = 3
WINDOW_OPEN = 3 / 8
# sel falls through two series devices on n1 and p2 in the select generator
SEL_CLOSE_DELAY = 8e-12


def project_junctions():
    spec = importlib.util.spec_from_file_location("project_netlist", ROOT / "tools" / "netlist.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.junctions


junctions = project_junctions()


class BenchError(RuntimeError):
    pass


class TooShort(BenchError):
    pass


@dataclass
class Environment:
    folder: Path
    vdd: float
    corner: str = ""
    n16: int = 1
    caches: dict = field(default_factory=lambda: {0: {}, 1: {}})
    runs: int = 0
    retries: int = 0

    @property
    def cache(self):
        return self.caches[self.n16]

    @classmethod
    def from_signoff(cls, folder=None):
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(key)]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)}; run under signoff")
        where = Path(folder) if folder else Path(os.environ["SIGNOFF_DIR"])
        where.mkdir(parents=True, exist_ok=True)
        return cls(where, float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", ""))

    def deck_name(self, label):
        self.runs += 1
        return f"ring{self.runs:03d}_{label}"

    def expected_period(self, code, vctrl):
        """From the nearest measured point, scaled by the code, and whether that point had this vctrl."""
        if not self.cache:
            return None, False
        nearest = min(self.cache, key=lambda key: (abs(key[1] - vctrl), abs(key[0] - code)))
        return guess_period(code) / guess_period(nearest[0]) / self.cache[nearest], abs(nearest[1] - vctrl) < 1e-6

    def max_step(self):
        return float(os.environ.get("RING_MAX_STEP", MAX_STEP.get(os.environ.get("SIGNOFF_PROCESS", ""), 1.75e-12)))


def code_bits(code):
    if int(code) != code or not 0 <= int(code) < CODES:
        raise ValueError(f"band code {code} is outside 0..{CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def guess_period(code, n16=1):
    return (1 + GUESS_UNIT * code) / GUESS_BAND0_HZ[n16]


# ring runs

def load_lines():
    """Each phase drives an open inverter and gate-only devices with the fins that the loop's blocks put on it."""
    lines = []
    for phase, (pfins, nfins, p_high, n_low, n_high) in LOOP_LOADS.items():
        lines.append(f"nlp_{phase} l_{phase} {phase} vl vl pmos_lvt nfin={pfins} l=20n {junctions(pfins)}")
        lines.append(f"nln_{phase} l_{phase} {phase} 0 0 nmos_lvt nfin={nfins} l=20n {junctions(nfins)}")
        for name, model, rail, fins in (("gp", "pmos_lvt", "vl", p_high), ("gn", "nmos_lvt", "0", n_low),
                                        ("gh", "nmos_lvt", "vl", n_high)):
            if fins:
                bulk = "vl" if model == "pmos_lvt" else "0"
                lines.append(f"nl{name}_{phase} {rail} {phase} {rail} {bulk} {model} nfin={fins} l=20n {junctions(fins)}")
    return lines


def block_lines():
    """The loop's own blocks on the phases, with their other ports as in the locked loop."""
    lines = [
        f'.include "{ROOT / "netlist" / "bc_div.sp"}"',
        "xsel vl 0 tc p0 p1 p2 p3 n0 n1 n2 n3 nat refp vl 0 sel_gen fbg bc_selgen",
        "xdiv vl 0 n0 n16 vl tc div_out bc_div",
        "xdcc vl 0 p2 vl out spine_in bc_dcc",
        "xspine vl 0 spine_in out bc_spine",
        "cspine out 0 100f",
        "xbbpd vl 0 p0 nat sel inj_early bc_bbpd",
    ]
    return lines


def pwl(start, edges):
    """A source that starts at start and ramps to each (time, level) over EDGE, centred on the time."""
    points = [(0.0, start)]
    for time, level in sorted(edges):
        points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, level)]
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


@dataclass
class Stimulus:
    """refp edges after the launch, and sel pulses after the release, as (time, level) pairs."""
    stop: float
    refp: list = field(default_factory=list)
    sel: list = field(default_factory=list)


def ring_deck(code, vctrl, vdd, data_file, stimulus, step, n16=1, blocks=False):
    """The ring held with sel high on a low refp, launched by a rising refp, then running free."""
    launch = HOLD
    release = launch + SEL_AFTER_LAUNCH + EDGE / 2
    loads = block_lines() if blocks else load_lines()
    load_nets = BLOCK_NETS if blocks else [f"l_{phase}" for phase in LOOP_LOADS]
    nets = ["vr", "vl", "vctrl", "n16", "n16_s", "sel", "sel_s", "refp", "refp_s", "refn", "refn_s", *PHASES,
            *(f"band{bit}" for bit in range(BITS)), *(f"band{bit}_s" for bit in range(BITS)), *load_nets]
    refp = [(launch, vdd), *stimulus.refp]
    sel = [(release, 0.0), *stimulus.sel]
    lines = [
        f"ring bench: band {code}, vctrl {vctrl:.4f} V, n16 {n16}",
        spice.header().rstrip(),
        f'.include "{ROOT / "netlist" / "bc_ring.sp"}"',
        "vring vr 0 {vdd}",
        "vload vl 0 {vdd}",
        f"vvctrl vctrl 0 {vctrl:.6g}",
        f"vn16 n16_s 0 {n16 * vdd:.6g}",
        "rn16 n16_s n16 1k",
    ]
    for bit, level in enumerate(code_bits(code)):
        lines += [f"vband{bit} band{bit}_s 0 {level * vdd:.6g}", f"rband{bit} band{bit}_s band{bit} 1k"]
    lines += [
        f"vsel sel_s 0 {pwl(vdd, sel)}",
        "rsel sel_s sel 1k",
        f"vrefp refp_s 0 {pwl(0.0, refp)}",
        "rrefp refp_s refp 1k",
        f"vrefn refn_s 0 {pwl(vdd, [(time, vdd - level) for time, level in refp])}",
        "rrefn refn_s refn 1k",
        "xring vr 0 vctrl " + " ".join(f"band{bit}" for bit in range(BITS)) + " n16 sel refp refn "
        + " ".join(PHASES) + " bc_ring",
        *loads,
        *(f"cw_{net} {net} 0 {{cwire}}" for net in nets),
        # stack nodes between two off devices leave the operating point singular at ss and -40 C
        ".options method=trap noopiter rshunt=1e10",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4g} {stimulus.stop:.6g} 0 {step:.4g}",
        f"wrdata {data_file} v(p0) v(n3) v(p2) v(refp) v(sel) i(vring)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", launch


def period_of(time, p0, n3, vdd, launch):
    """Mean period after the settling periods, and the window it was taken over."""
    level = vdd / 2
    rises = measure.crossings(time, p0, level, "rise")
    edges = np.concatenate([rises, measure.crossings(time, p0, level, "fall"),
                            measure.crossings(time, n3, level, "rise"), measure.crossings(time, n3, level, "fall")])
    if np.any(edges < launch - EDGE):
        raise BenchError(f"the ring moved at {edges.min() * 1e12:.1f} ps while sel held it on a low refp")
    if rises.size == 0:
        raise TooShort("no rising p0 edge")
    if rises.size > 1 and rises[0] - launch > 0.5 * (rises[1] - rises[0]):
        raise BenchError(f"the first p0 edge came {(rises[0] - launch) * 1e12:.1f} ps after the rising refp")
    needed = SETTLE_PERIODS + MEASURED_PERIODS + 1
    if rises.size < needed:
        raise TooShort(f"{rises.size} rising p0 edges, {needed} needed")
    counted = rises[SETTLE_PERIODS:needed]
    periods = np.diff(counted)
    if np.ptp(periods) > 0.02 * np.mean(periods):
        raise BenchError(f"periods spread by {np.ptp(periods) / np.mean(periods) * 100:.2f} %: the ring has not settled")
    return float(np.mean(periods)), (counted[0], counted[-1])


def injection_delay(time, refp, p0, vdd):
    """From the launching refp edge to the first rising p0, both at vdd/2."""
    launches = measure.crossings(time, refp, vdd / 2, "rise")
    if launches.size == 0:
        raise BenchError("no rising refp edge")
    later = measure.crossings(time, p0, vdd / 2, "rise")
    later = later[later > launches[0]]
    if later.size == 0:
        raise BenchError("no rising p0 after the launching refp edge")
    return float(later[0] - launches[0])


def run_once(code, vctrl, env, stimulus, step, blocks=False):
    # x12 runs go to a folder of their own, so that the x16 ones keep the names the tuning plot reads
    folder = env.folder if env.n16 else env.folder / "x12"
    name = env.deck_name(f"b{code:03d}_v{round(vctrl * 1000):03d}" + ("_blocks" if blocks else ""))
    data_file = f"{name}.txt"
    deck, launch = ring_deck(code, vctrl, env.vdd, data_file, stimulus, step, env.n16, blocks)
    spice.run(deck, folder, name)
    data = spice.read_wrdata(folder / data_file)
    for column in ("time", "v(p0)", "v(n3)", "v(p2)", "v(refp)", "v(sel)", "i(vring)"):
        if column not in data:
            raise BenchError(f"{data_file}: no column {column}")
    return data, launch


def free_stop(period):
    return HOLD + (SETTLE_PERIODS + MEASURED_PERIODS + 0.3) * period


def simulate(code, vctrl, env, power=False, blocks=False):
    """Frequency in Hz of one code at one vctrl, the injection delay, and the ring's supply power in W when asked."""
    expected, same_vctrl = env.expected_period(code, vctrl)
    period = expected * (1.05 if same_vctrl else 1.2) if expected else guess_period(code, env.n16) * 1.6
    step = env.max_step()
    for attempt in range(3):
        try:
            data, launch = run_once(code, vctrl, env, Stimulus(free_stop(period)), step, blocks)
            measured, (start, stop) = period_of(data["time"], data["v(p0)"], data["v(n3)"], env.vdd, launch)
            break
        except TooShort:
            if attempt == 2:
                raise
            period *= 1.6
        except spice.SimulationError as error:
            # BSIM-CMG can fail to converge on a large step at a fast edge: one retry at half the step
            if attempt == 2 or not spice.stopped_on_step(error):
                raise
            step /= 2
            env.retries += 1
    delay = injection_delay(data["time"], data["v(refp)"], data["v(p0)"], env.vdd)
    if not blocks:
        env.cache.setdefault((int(code), round(float(vctrl), 6)), 1 / measured)
    if not power:
        return 1 / measured, delay, None
    time = data["time"]
    window = (time >= start) & (time <= stop)
    current = -np.trapezoid(data["i(vring)"][window], time[window]) / (time[window][-1] - time[window][0])
    return 1 / measured, delay, current * env.vdd


def frequency(codes, vctrl_values, env):
    """Ring frequency in Hz for every code (rows) and vctrl (columns), one short run each."""
    table = np.zeros((len(codes), len(vctrl_values)))
    for row, code in enumerate(codes):
        for column, vctrl in enumerate(vctrl_values):
            key = (int(code), round(float(vctrl), 6))
            if key not in env.cache:
                simulate(int(code), float(vctrl), env)
            table[row, column] = env.cache[key]
    return table


def search_band(target_hz, env, vctrl=None):
    """The on-chip BAND search at vmid: from the MSB, keep a bit while the ring is still at or above the target."""
    level = env.vdd / 2 if vctrl is None else vctrl
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if frequency([trial], [level], env)[0, 0] >= target_hz:
            code = trial
    return code


# band arithmetic

def fit_codes():
    return [0, *(1 << bit for bit in range(BITS)), CODES - 1]


def fit_bands(codes, frequencies):
    """Period as a + L + q L^2 with L = sum b_i c_i, exact through code 0, each single bit and all ones.

    The bits alone (q = 0) would put all of the ring's curvature, the delay per unit load falling as
    the load grows, into the steps at the major carries.
    """
    values = np.asarray(frequencies, dtype=float)
    if list(codes) != fit_codes():
        raise ValueError(f"the fit needs codes {fit_codes()}, not {list(codes)}")
    if values.shape != (len(codes),) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"frequencies must be {len(codes)} positive finite values: {values}")
    periods = 1 / values
    a = periods[0]
    single = periods[1:-1] - a
    whole = periods[-1] - a
    if np.any(single <= 0) or whole <= 0:
        raise ValueError("a band bit does not lower the frequency")

    def bits_at(curvature):
        if curvature == 0:
            return single
        return (np.sqrt(1 + 4 * curvature * single) - 1) / (2 * curvature)

    def excess(curvature):
        total = bits_at(curvature).sum()
        return total + curvature * total ** 2 - whole

    low, high = -0.2499 / single.max(), 10 / whole
    if excess(low) * excess(high) > 0:
        raise ValueError("all ones lies outside any curvature the fit can take")
    for _ in range(200):
        middle = (low + high) / 2
        if excess(low) * excess(middle) <= 0:
            high = middle
        else:
            low = middle
    curvature = (low + high) / 2
    return float(a), bits_at(curvature), float(curvature)


def fitted(a, b, curvature, codes=None):
    codes = range(CODES) if codes is None else codes
    weights = np.asarray(b, dtype=float)
    if weights.shape != (BITS,):
        raise ValueError(f"{weights.size} bit weights, {BITS} needed")
    load = np.array([np.dot(weights, code_bits(code)) for code in codes])
    return 1 / (a + load + curvature * load ** 2)


def step_max_pct(frequencies):
    """Largest step between adjacent codes in % of the lower frequency, and the code below it."""
    values = np.asarray(frequencies, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("at least two positive frequencies needed")
    steps = np.abs(values[1:] - values[:-1]) / np.minimum(values[1:], values[:-1]) * 100
    worst = int(np.argmax(steps))
    return float(steps[worst]), worst


def margin_pct(target, low, high):
    """How far the target sits inside [low, high], in % of the target; negative outside."""
    if not (target > 0 and np.isfinite(low) and np.isfinite(high)):
        raise ValueError(f"target {target}, band edges {low} and {high}")
    if low > high:
        raise ValueError(f"band edge at 0.3 vdd ({low:.6g}) above the one at 0.7 vdd ({high:.6g})")
    return min(target - low, high - target) / target * 100


def cover_pct(target, edges):
    """Best pair of adjacent codes by the smaller of their two margins; edges maps code to (f at 0.3 vdd, f at 0.7 vdd)."""
    pairs = [(code, code + 1) for code in sorted(edges) if code + 1 in edges]
    if not pairs:
        raise ValueError("no two adjacent codes among the band edges")
    best = None
    for pair in pairs:
        value = min(margin_pct(target, *edges[code]) for code in pair)
        if best is None or value > best[0]:
            best = (value, pair)
    return best


def lock_point(vctrl_values, frequencies, target, vdd):
    """vctrl where a quadratic through the points reaches the target, and (1/f) df/dvctrl there."""
    volts = np.asarray(vctrl_values, dtype=float)
    values = np.asarray(frequencies, dtype=float)
    if volts.ndim != 1 or volts.shape != values.shape or volts.size < 3:
        raise ValueError("at least three vctrl points with one frequency each")
    order = np.argsort(volts)
    if not np.all(np.isfinite(values)) or np.any(np.diff(values[order]) <= 0):
        raise ValueError(f"frequency does not rise with vctrl: {values}")
    centre = vdd / 2
    curve = np.polyfit(volts - centre, values, 2)
    roots = np.roots(curve - np.array([0, 0, target]))
    real = roots[np.abs(roots.imag) < 1e-9 * np.abs(roots).max()].real + centre
    inside = real[(real >= volts.min()) & (real <= volts.max())]
    if inside.size != 1:
        raise ValueError(f"the band does not reach {target:.4g} Hz once between {volts.min():.3f} and {volts.max():.3f} V")
    lock = float(inside[0])
    slope = np.polyval(np.polyder(curve), lock - centre)
    return lock, float(slope / target)


# injection and reference edges

def period_step(free_rises, other_rises, after):
    """Largest change of a p0 period that ends after the given time, against the free run: (ps, signed s)."""
    free = measure.as_times(free_rises, "free rises", minimum=2)
    other = measure.as_times(other_rises, "other rises", minimum=2)
    count = min(free.size, other.size)
    ends = free[1:count]
    later = np.flatnonzero(ends > after)
    if later.size == 0:
        raise BenchError(f"no period ends after {after * 1e12:.1f} ps in both runs")
    change = np.diff(other[:count])[later] - np.diff(free[:count])[later]
    worst = int(np.argmax(np.abs(change)))
    return float(change[worst])


def post_injection(rises, injected, free_period):
    """The ring cycle that starts at the injected edge, less the free period (s)."""
    edges = measure.as_times(rises, "rises", minimum=2)
    if not free_period > 0:
        raise ValueError(f"free period {free_period} is not positive")
    nearest = int(np.argmin(np.abs(edges - injected)))
    if abs(edges[nearest] - injected) > 0.25 * free_period:
        raise BenchError(f"no p0 edge within a quarter period of the injection at {injected * 1e12:.1f} ps")
    if nearest + 1 >= edges.size:
        raise TooShort("no p0 edge after the injected one")
    return float(edges[nearest + 1] - edges[nearest] - free_period)


def rises_of(data, vdd, name="v(p0)"):
    return measure.crossings(data["time"], data[name], vdd / 2, "rise")


def injection_figures(code, vctrl, env, period, delay):
    """Period step at a falling refp while sel is low, and the cycle after an injection, at one lock point."""
    cycles = FREE_CYCLES + AFTER_CYCLES
    stop = HOLD + delay + (cycles + 0.6) * period
    step = env.max_step()
    free, _ = run_once(code, vctrl, env, Stimulus(stop), step)
    free_rises = rises_of(free, env.vdd)
    if free_rises.size < cycles + 1:
        raise TooShort(f"{free_rises.size} rising p0 edges in the free run, {cycles + 1} needed")
    free_period = float(np.mean(np.diff(free_rises[SETTLE_PERIODS:])))

    # refp falls just ahead of a p0 edge, while xb moves
    fall = free_rises[3] - 10e-12
    falling, _ = run_once(code, vctrl, env, Stimulus(stop, refp=[(fall, 0.0)]), step)
    fall_step = period_step(free_rises, rises_of(falling, env.vdd), fall)

    # a select pulse as the select generator makes it: open 3/8 T ahead of the natural edge, closed on the rising p2
    edge = free_rises[FREE_CYCLES]
    p2_rises = rises_of(free, env.vdd, "v(p2)")
    close = p2_rises[p2_rises > edge][0] + SEL_CLOSE_DELAY

    # the running ring passes the reference faster than the held one at launch, and later the closer the
    # reference comes to the ring's own edge, so the lead is found by the secant through two trial runs,
    # which lands the injected edge on the natural one as the trimmed loop does
    trials = []
    for attempt in range(3):
        if attempt == 2:
            (first, early), (second, late) = trials
            delay = second - late * (second - first) / (late - early) if late != early else second
        stimulus = Stimulus(stop, refp=[(free_rises[2] + period / 4, 0.0), (edge - delay, env.vdd)],
                            sel=[(edge - WINDOW_OPEN * period, env.vdd), (close, 0.0)])
        injected, _ = run_once(code, vctrl, env, stimulus, step)
        rises = rises_of(injected, env.vdd)
        offset = float(rises[np.argmin(np.abs(rises - edge))] - edge)
        trials.append((delay, offset))
        delay = delay + offset
    after = post_injection(rises, edge, free_period)
    return fall_step, after, offset, float(trials[-1][0] + offset)


# bench

def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def main():
    env = Environment.from_signoff()
    vdd = env.vdd
    fine = [level * vdd for level in FINE]
    middle = vdd / 2
    codes = fit_codes()
    print(f"maximum time step {env.max_step() * 1e12:.3g} ps", flush=True)
    print("the largest band step comes from the fit at vdd/2 through code 0, each single bit and all ones", flush=True)

    worst_fit = 0.0
    steps, fall_steps, afters = [], [], []
    for tag, (target, n16) in TARGETS.items():
        env.n16 = n16
        measured = frequency(codes, [middle, fine[0], fine[1]], env)
        fits = {}
        for column, name in enumerate(("middle", "low", "high")):
            fits[name] = fitted(*fit_bands(codes, measured[:, column]))
        step, below = step_max_pct(fits["middle"])
        steps.append(step)
        report(f"band_step_{tag}_pct", step)
        report(f"band_step_{tag}_code", below)
        report(f"fmax_{tag}_ghz", measured[0, 0] / 1e9)
        report(f"fmin_{tag}_ghz", measured[-1, 0] / 1e9)

        pair = cover_pct(target, {code: (fits["low"][code], fits["high"][code]) for code in range(CODES)})[1]
        around = [code for code in range(pair[0] - 2, pair[1] + 3) if 0 <= code < CODES]
        table = frequency(around, fine, env)
        edges = {code: tuple(table[row]) for row, code in enumerate(around)}
        predicted = np.array([[fits["low"][code], fits["high"][code]] for code in around])
        worst_fit = max(worst_fit, float(np.max(np.abs(predicted / table - 1)) * 100))
        cover, held_by = cover_pct(target, edges)
        report(f"cover_{tag}_pct", cover)
        report(f"cover_{tag}_pair", held_by[0])
        report(f"spare_{tag}_codes", min(held_by[0], CODES - 1 - held_by[1]))

        band = search_band(target, env)
        report(f"band_{tag}", band)
        points = [level * vdd for level in LOCK_POINTS]
        curve = frequency([band], points, env)[0]
        try:
            vlock, kvco = lock_point(points, curve, target, vdd)
        except ValueError as error:
            raise BenchError(f"band {band} has no lock point for {target / 1e9:.1f} GHz: {error}") from None
        neighbour = band + 1 if band < CODES - 1 else band - 1
        band_step = abs(fits["middle"][band] - fits["middle"][neighbour])
        report(f"vlock_{tag}_v", vlock)
        report(f"kvco_{tag}_per_v", kvco)
        fine_range = frequency([band], fine, env)[0]
        report(f"fine_steps_{tag}", (fine_range[1] - fine_range[0]) / band_step)

        locked, delay, power = simulate(band, vlock, env, power=True)
        report(f"f_lock_{tag}_ghz", locked / 1e9)
        report(f"inj_delay_{tag}_ps", delay * 1e12)
        if tag == "4g0":
            report("power_4g0_mw", power * 1e3)
            if os.environ.get("RING_LOAD_CHECK"):
                with_blocks = simulate(band, vlock, env, blocks=True)[0]
                report("load_match_pct", (locked / with_blocks - 1) * 100)
        fall_step, after, offset, running_delay = injection_figures(band, vlock, env, 1 / locked, delay)
        report(f"ref_fall_step_{tag}_ps", fall_step * 1e12)
        report(f"running_inj_delay_{tag}_ps", running_delay * 1e12)
        report(f"inj_offset_{tag}_ps", offset * 1e12)
        report(f"post_injection_{tag}_ps", after * 1e12)
        fall_steps.append(abs(fall_step))
        afters.append(abs(after))

    report("band_step_max_pct", max(steps))
    report("ref_fall_step_ps", max(fall_steps) * 1e12)
    report("post_injection_ps", max(afters) * 1e12)
    report("fit_error_pct", worst_fit)
    report("step_retries", env.retries)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
