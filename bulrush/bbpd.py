import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bulrush import measure, ring, spice

PERIOD = 250e-12
BITS = 7
BAND = 32
SEEDS = tuple(range(1, 11))
MISMATCH_CELLS = ("bc_ring_inj", "bc_bbpd")
CELLS = ("bc_ring_inj", "bc_ring_stage", "bc_refbuf", "bc_bbpd")

# stimulus, in ring periods where not in seconds
EVERY = 1
LEAD_IN = 4
WARM = 1
OPEN = 0.375
CLOSE = 0.34
REF_FALL = {1: 0.5, 2: 0.75}
MUX_DELAY = 30e-12
SOURCE_EDGE = 15e-12
REF_EDGE = 15e-12
SEL_DELAY = 10e-12
STEP = 2e-12

# sweep of the natural-minus-injected offset
COARSE = np.arange(-2, 3) * 1.5e-12
FINE_POINTS = 5
MOVES = 2
LEAD_GUESS = 60e-12


class FlipOutside(ValueError):
    def __init__(self, side, message):
        super().__init__(message)
        self.side = side


@dataclass
class Setting:
    vdd: float
    folder: Path
    vt_sigma: float
    band: int = BAND
    vctrl: float = None
    every: int = EVERY
    step: float = STEP
    phase: float = None
    lead: float = LEAD_GUESS
    runs: int = 0
    cpu: float = 0.0

    @classmethod
    def from_environment(cls, band=BAND, vctrl=None, folder=None):
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VT_SIGMA") if not os.environ.get(key)]
        if missing:
            raise spice.SimulationError(f"not set: {', '.join(missing)}; run under signoff")
        where = Path(folder) if folder else Path(os.environ["SIGNOFF_DIR"]) / "bbpd"
        where.mkdir(parents=True, exist_ok=True)
        vdd = float(os.environ["SIGNOFF_VDD"])
        return cls(vdd, where, float(os.environ["SIGNOFF_VT_SIGMA"]), band, vdd / 2 if vctrl is None else vctrl)


# netlist with mismatch

def subcircuits(text, names):
    found = {}
    for name in names:
        match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
        if not match:
            raise spice.SimulationError(f"the netlist holds no subcircuit {name}")
        found[name] = match.group(0)
    return found


DEVICE = re.compile(r"(?i)^(N\S*)\s+\S+\s+\S+\s+\S+\s+\S+\s+[np]mos_lvt\b")


def with_mismatch(body, shifts):
    """The subcircuit with delvtrand on every transistor, taken in order from shifts."""
    lines, used = [], 0
    for line in body.split("\n"):
        if DEVICE.match(line.strip()):
            if used >= len(shifts):
                raise ValueError("more transistors than threshold shifts")
            if re.search(r"(?i)\bdelvtrand\s*=", line):
                raise ValueError(f"device already has a threshold shift: {line.strip()}")
            line = f"{line.rstrip()} delvtrand={shifts[used]:.6g}"
            used += 1
        lines.append(line)
    if used != len(shifts):
        raise ValueError(f"{len(shifts)} threshold shifts for {used} transistors")
    return "\n".join(lines)


def device_count(body):
    return sum(bool(DEVICE.match(line.strip())) for line in body.split("\n"))


def seed_netlist(source, seed, sigma):
    """The cells, and for a seed a fixed draw of delvtrand on the detector and the mux."""
    bodies = subcircuits(source, CELLS)
    if seed is None:
        return "\n".join(bodies.values()) + "\n"
    generator = np.random.default_rng(seed)
    for name in MISMATCH_CELLS:
        bodies[name] = with_mismatch(bodies[name], generator.normal(0.0, sigma, device_count(bodies[name])))
    return "\n".join(bodies.values()) + "\n"


# deck

def corner_header():
    """The corner's models and parameters alone: the cells come from the seed's own netlist."""
    value = os.environ.get("SIGNOFF_HEADER")
    if not value or not Path(value).is_file():
        raise spice.SimulationError(f"$SIGNOFF_HEADER names {value!r}, which is not a file; run under signoff")
    return Path(value).resolve()


def inverter(name, source, drain, fins):
    areas = ring.junctions(fins)
    return (f"np{name} {drain} {source} vdd vdd pmos_lvt nfin={fins} l=20n {areas}\n"
            f"nn{name} {drain} {source} 0 0 nmos_lvt nfin={fins} l=20n {areas}")


def ports(body):
    header = re.sub(r"\n\+", " ", body).split("\n")[0].split()
    return [word for word in header[2:] if "=" not in word]


def instance(name, cell, body, nets):
    """An instance line that connects the cell's ports by name, so that a port added to a cell fails loudly."""
    names = ports(body)
    missing = [port for port in names if port not in nets]
    if missing:
        raise spice.SimulationError(f"{cell} has ports {', '.join(missing)} that the bench does not drive")
    return f"{name} {' '.join(nets[port] for port in names)} {cell}"


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def natural_time(setting, cycle):
    return setting.phase + cycle * PERIOD


def injection_cycles(setting, count):
    return [LEAD_IN + setting.every * index for index in range(count)]


def deck(setting, netlist, targets, data_file, select=True, step=None):
    """The mux driven by a real ring stage, with sel and refp as the loop gives them, and the detector on p0 and nat.

    targets are natural-minus-injected offsets, one an injection, in the order they are run.
    """
    vdd = setting.vdd
    bodies = subcircuits(Path(netlist).read_text(), CELLS)
    common = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "n16": "n16", **{f"band{bit}": f"band{bit}" for bit in range(BITS)}}
    stage4 = {**common, "inp": "p2", "inn": "n2", "outp": "p3", "outn": "n3"}
    stage2 = {**common, "inp": "p0", "inn": "n0", "outp": "p1", "outn": "n1"}
    mux = {**common, "sel": "sel", "refp": "refp", "refn": "refn", "fbp": "n3", "fbn": "p3", "outp": "p0", "outn": "n0", "nat": "nat"}
    buffer = {"vdd": "vdd", "vss": "0", "ref_in": "ref_in", "refp": "refp", "refn": "refn", "ref_pd": "ref_pd", "ref_clk": "ref_clk"}
    detector = {"vdd": "vdd", "vss": "0", "p0": "p0", "nat": "nat", "sel": "sel", "inj_early": "inj_early"}
    cycles = injection_cycles(setting, len(targets))
    last = cycles[-1] if cycles else LEAD_IN
    stop = natural_time(setting, last) + (setting.every + CLOSE) * PERIOD
    reference, window = [(0, 0)], [(0, 0)]
    for cycle, target in zip(cycles, targets):
        natural = natural_time(setting, cycle)
        rise = natural - target - setting.lead
        # refp must fall after the window has closed and before the next one opens, so ref_in falls
        # by the reference buffer's own delay (the lead less the mux's) ahead of that point
        fall = natural + REF_FALL[setting.every] * PERIOD - (setting.lead - MUX_DELAY)
        reference += [(rise - REF_EDGE / 2, 0), (rise + REF_EDGE / 2, vdd), (fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0)]
        if select:
            opening, closing = natural - OPEN * PERIOD - SEL_DELAY, natural + CLOSE * PERIOD - SEL_DELAY
            window += [(opening - SOURCE_EDGE / 2, 0), (opening + SOURCE_EDGE / 2, vdd),
                       (closing - SOURCE_EDGE / 2, vdd), (closing + SOURCE_EDGE / 2, 0)]
    levels = [(setting.band >> bit) & 1 for bit in range(BITS)]
    nets = ["vctrl_s", "vctrl", "p2_s", "n2_s", "p2_g", "n2_g", "p2", "n2", "p3", "n3", "ref_s", "ref_in",
            "refp", "refn", "ref_pd", "ref_clk", "load_pd", "load_clk", "load_p1", "load_n1", "sel_s", "sel_g", "sel_b", "sel", "p0", "n0", "nat",
            "p1", "n1", "inj_early", "load_p0", "load_nat", "load_n0", "load_refp", "load_early",
            "n16_s", "n16", *(f"band{bit}" for bit in range(BITS)), *(f"band{bit}_s" for bit in range(BITS))]
    # vctrl sits on 2 pF, not the filter's 100 fF: with an injection every cycle, each kick on a 100 fF
    # vctrl reached the next cycle's natural edge and moved the flip by 0.14 ps with the order of the offsets
    lines = [
        "trim detector: offset sweep through the mux",
        f'.include "{corner_header()}"',
        f'.include "{netlist}"',
        "vdd vdd 0 {vdd}",
        f"vvctrl vctrl_s 0 {setting.vctrl:.6g}",
        "rvctrl vctrl_s vctrl 1k",
        "cvctrl vctrl 0 {2p*cscale}",
        *(f"vband{bit} band{bit}_s 0 {level * vdd:.6g}\nrband{bit} band{bit}_s band{bit} 1k" for bit, level in enumerate(levels)),
        "vn16 n16_s 0 {vdd}",
        "rn16 n16_s n16 1k",
        f"vp2 p2_s 0 pulse(0 {vdd:.6g} 0 {SOURCE_EDGE:.4g} {SOURCE_EDGE:.4g} {PERIOD / 2 - SOURCE_EDGE:.6g} {PERIOD:.6g})",
        f"vn2 n2_s 0 pulse({vdd:.6g} 0 0 {SOURCE_EDGE:.4g} {SOURCE_EDGE:.4g} {PERIOD / 2 - SOURCE_EDGE:.6g} {PERIOD:.6g})",
        "rp2 p2_s p2_g 1k",
        "rn2 n2_s n2_g 1k",
        inverter("p2", "p2_g", "p2", 10),
        inverter("n2", "n2_g", "n2", 10),
        instance("xstage4", "bc_ring_stage", bodies["bc_ring_stage"], stage4),
        f"vref ref_s 0 pwl({pwl(reference)})",
        "rref ref_s ref_in 1k",
        instance("xref", "bc_refbuf", bodies["bc_refbuf"], buffer),
        inverter("load_pd", "ref_pd", "load_pd", 2),
        inverter("load_clk", "ref_clk", "load_clk", 4),
        f"vsel sel_s 0 pwl({pwl(window)})",
        "rsel sel_s sel_g 1k",
        inverter("sel1", "sel_g", "sel_b", 4),
        inverter("sel2", "sel_b", "sel", 8),
        instance("xmux", "bc_ring_inj", bodies["bc_ring_inj"], mux),
        instance("xdut", "bc_bbpd", bodies["bc_bbpd"], detector),
        instance("xstage2", "bc_ring_stage", bodies["bc_ring_stage"], stage2),
        inverter("load_p1", "p1", "load_p1", 20),
        inverter("load_n1", "n1", "load_n1", 20),
        inverter("load_p0", "p0", "load_p0", 10),
        inverter("load_nat", "nat", "load_nat", 10),
        inverter("load_n0", "n0", "load_n0", 10),
        inverter("load_refp", "refp", "load_refp", 4),
        inverter("load_early", "inj_early", "load_early", 2),
        *(f"cw_{net} {net} 0 {{cwire}}" for net in nets),
        f".nodeset v(xdut.held_p0)=0 v(xdut.held_nat)={vdd:.6g} v(xdut.slave)={vdd:.6g}",
        ".options method=trap rshunt=1e10",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step or setting.step:.3g} {stop:.6g} 0 {step or setting.step:.3g}",
        f"wrdata {data_file} v(p0) v(nat) v(inj_early)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# measurement

def reading(value, vdd, what):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise ValueError(f"{what}: inj_early reads {value:.3f} V, neither low nor high")


def edge_near(rises, when, what):
    near = rises[np.abs(rises - when) < 0.3 * PERIOD]
    if near.size != 1:
        raise ValueError(f"{what}: {near.size} rising edges within 0.3 periods of {when * 1e12:.1f} ps")
    return float(near[0])


def free_phase(rises, cycles, phase):
    """Phase of the natural p0 edges, from the last two free cycles, which must be a period apart."""
    first, second = (edge_near(rises, phase + cycle * PERIOD, f"free cycle {cycle}") for cycle in cycles[-2:])
    if abs(second - first - PERIOD) > 0.1e-12:
        raise ValueError(f"free cycles {(second - first) * 1e12:.2f} ps apart, not one period: the ring stage has not settled")
    return second - cycles[-1] * PERIOD


def flip(offsets, readings):
    """The offsets either side of the point where inj_early turns from low (natural edge early) to high."""
    offsets = np.asarray(offsets, dtype=float)
    readings = np.asarray(readings)
    if offsets.ndim != 1 or offsets.shape != readings.shape or offsets.size < 2:
        raise ValueError(f"offsets and readings: shapes {offsets.shape} and {readings.shape}, two or more each needed")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("offsets hold NaN or infinity")
    if not np.all((readings == 0) | (readings == 1)):
        raise ValueError(f"readings must be 0 or 1: {readings}")
    low, high = offsets[readings == 0], offsets[readings == 1]
    if high.size == 0:
        raise FlipOutside(1, f"inj_early never reads high up to {offsets.max() * 1e12:.2f} ps")
    if low.size == 0:
        raise FlipOutside(-1, f"inj_early never reads low down to {offsets.min() * 1e12:.2f} ps")
    below, above = low.max(), high.min()
    if below >= above:
        raise ValueError(f"inj_early is not monotonic: low at {below * 1e12:.3f} ps, high at {above * 1e12:.3f} ps")
    return float(below), float(above)


@dataclass
class Sweep:
    offsets: np.ndarray
    readings: np.ndarray
    nat_free: float
    nat_injected: np.ndarray


def analyse(data, setting, count):
    """Offsets against the natural edges of the free cycles, and inj_early after each injection."""
    for column in ("time", "v(p0)", "v(nat)", "v(inj_early)"):
        if column not in data:
            raise ValueError(f"no column {column}")
    time, level = data["time"], setting.vdd / 2
    p0 = measure.crossings(time, data["v(p0)"], level, "rise")
    nat = measure.crossings(time, data["v(nat)"], level, "rise")
    free = list(range(1, LEAD_IN))
    phase = free_phase(p0, free, setting.phase)
    nat_free = float(np.mean([edge_near(nat, phase + k * PERIOD, f"nat, free cycle {k}") - phase - k * PERIOD for k in free[-2:]]))
    offsets, readings, nat_injected = [], [], []
    for index, cycle in enumerate(injection_cycles(setting, count)):
        natural = phase + cycle * PERIOD
        injected = edge_near(p0, natural, f"injection {index}")
        # the slave holds inj_early from one falling sel to the next, so it is read just before the next
        # one, which leaves it the longest time to settle
        sample = natural + (setting.every + CLOSE) * PERIOD - SEL_DELAY - 0.05 * PERIOD
        if sample > time[-1]:
            raise ValueError(f"injection {index}: the run ends before inj_early is read")
        offsets.append(natural - injected)
        readings.append(reading(float(np.interp(sample, time, data["v(inj_early)"])), setting.vdd, f"injection {index}"))
        nat_injected.append(edge_near(nat, natural, f"nat, injection {index}") - natural)
    return Sweep(np.array(offsets), np.array(readings), nat_free, np.array(nat_injected))


# runs

def simulate(setting, netlist, label, targets, select=True):
    setting.runs += 1
    name = f"{label}_{setting.runs:03d}"
    data_file = f"{name}.txt"
    before = os.times()
    try:
        try:
            log = spice.run(deck(setting, netlist, targets, data_file, select), setting.folder, name)
        except spice.SimulationError as error:
            # BSIM-CMG can stop on a large step at a fast edge: one retry at half the step
            if not spice.stopped_on_step(error):
                raise
            log = spice.run(deck(setting, netlist, targets, data_file, select, setting.step / 2), setting.folder, name)
        if "redefinition of .subckt" in log.read_text(errors="replace"):
            raise spice.SimulationError(f"{log}: a cell is defined twice, so the seed's netlist may not be the one simulated")
    finally:
        after = os.times()
        setting.cpu += after.children_user - before.children_user + after.children_system - before.children_system
    return spice.read_wrdata(setting.folder / data_file)


def sweep(setting, netlist, label, targets):
    """One transient: warm-up injections, then one injection a target; the warm-up ones are dropped."""
    targets = [targets[0]] * WARM + list(targets)
    result = analyse(simulate(setting, netlist, label, targets), setting, len(targets))
    return Sweep(result.offsets[WARM:], result.readings[WARM:], result.nat_free, result.nat_injected[WARM:])


def calibrate(setting, netlist):
    """Phase of the natural edge and the delay from ref_in to the injected p0 edge, on nominal devices."""
    setting.phase = 0.0
    data = simulate(setting, netlist, "phase", [], select=False)
    rises = measure.crossings(data["time"], data["v(p0)"], setting.vdd / 2, "rise")
    late = rises[rises > (LEAD_IN - 2) * PERIOD]
    if late.size == 0:
        raise ValueError("no natural p0 edge in the free run")
    setting.phase = float(late[0] % PERIOD)
    for _ in range(3):
        result = sweep(setting, netlist, "lead", [0.0, 0.0])
        error = float(np.mean(result.offsets))
        setting.lead -= error
        if abs(error) < 1.5e-12:
            return
    raise ValueError(f"the injected edge stays {error * 1e12:.2f} ps off the natural one after three tries")


def remainder(setting, netlist, label, centre=0.0):
    """Natural-minus-injected offset at which inj_early flips, and the width of the bracket around it."""
    offsets, readings = [], []
    for move in range(MOVES + 1):
        coarse = sweep(setting, netlist, f"{label}_coarse", centre + COARSE)
        offsets += list(coarse.offsets)
        readings += list(coarse.readings)
        try:
            below, above = flip(offsets, readings)
            break
        except FlipOutside as outside:
            if move == MOVES:
                raise
            centre += outside.side * (COARSE[-1] - COARSE[0] + COARSE[1] - COARSE[0])
    error = float(np.mean(coarse.offsets - (centre + COARSE)))
    targets = below + (above - below) * np.arange(1, FINE_POINTS + 1) / (FINE_POINTS + 1) - error
    fine = sweep(setting, netlist, f"{label}_fine", targets)
    below, above = flip(offsets + list(fine.offsets), readings + list(fine.readings))
    return (below + above) / 2, above - below, fine


@dataclass
class Remainders:
    nominal: float
    values: np.ndarray
    seeds: tuple
    vt_sigma: float
    nat_free: float
    nat_injected: float
    resolution: float
    cpu: float

    @property
    def sigma(self):
        return float(np.std(self.values, ddof=1))

    @property
    def worst(self):
        return float(self.values[np.argmax(np.abs(self.values))])

    @property
    def deltas(self):
        return self.values - self.nominal


def remainders(band=BAND, vctrl=None, seeds=SEEDS, folder=None):
    """Remainder of the detector and the mux paths it compares, at the signoff corner: nominal and one a seed."""
    setting = Setting.from_environment(band, vctrl, folder)
    netlist_path = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not netlist_path.is_file():
        raise spice.SimulationError(f"$SIGNOFF_NETLIST names {netlist_path}, which is not a file")
    source = netlist_path.read_text()
    nominal_file = setting.folder / "cells_nominal.spice"
    nominal_file.write_text(seed_netlist(source, None, 0.0))
    calibrate(setting, nominal_file)
    nominal, width, near = remainder(setting, nominal_file, "nominal")
    values, widths = [], [width]
    for seed in seeds:
        path = setting.folder / f"cells_seed{seed:02d}.spice"
        path.write_text(seed_netlist(source, seed, setting.vt_sigma))
        value, width, _ = remainder(setting, path, f"seed{seed:02d}", nominal)
        values.append(value)
        widths.append(width)
    return Remainders(nominal, np.array(values), tuple(seeds), setting.vt_sigma, near.nat_free,
                      float(np.mean(near.nat_injected)), max(widths), setting.cpu)


def main():
    result = remainders()
    for seed, value in zip(result.seeds, result.values):
        print(f"bbpd_seed{seed:02d}_remainder_ps = {value * 1e12:.3f}")
    print(f"bbpd_nominal_remainder_ps = {result.nominal * 1e12:.3f}")
    print(f"bbpd_remainder_sigma_ps = {result.sigma * 1e12:.3f}")
    print(f"bbpd_remainder_worst_ps = {result.worst * 1e12:.3f}")
    print(f"bbpd_vt_sigma_mv = {result.vt_sigma * 1e3:.3g}")
    print(f"bbpd_resolution_ps = {result.resolution * 1e12:.3f}")
    print(f"nat_free_ps = {result.nat_free * 1e12:.3f}")
    print(f"nat_injected_ps = {result.nat_injected * 1e12:.3f}")
    print(f"bbpd_seed_cpu_s = {result.cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"trim detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
