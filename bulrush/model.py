import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from bulrush import measure, ring, spice
from model import fit, netlist, noise, plant, response

try:
    from bulrush import logic
    LOGIC_MISSING = None
    BENCH_FAILURES = (logic.LogicBenchError,)
except ImportError as error:
    logic, LOGIC_MISSING, BENCH_FAILURES = None, error, ()

ROOT = Path(__file__).resolve().parent.parent
F_REF = 250e6
RATIO = 16
F_OUT = RATIO * F_REF
EDGE = 15e-12
HOLD = 60e-12
SEL_AFTER_LAUNCH = 45e-12

# each node is kicked once every 2 * KICK_SPACING ring periods plus 1/KICKS of one, so the kicks
# walk through the cycle
KICKS = 20
KICK_CHARGE = 0.5e-15
KICK_SPACING = 2.5
KICK_SETTLE = 1.2
KICK_SHARPNESS = 25000
ISF_LEAD = 6
ISF_STEP = 0.75e-12
BIAS_POINTS = 16
NOISE_SPAN = (1e3, 1e10)
WHITE_BELOW = 1e9

PUMP_SWITCH = 150e-9
PUMP_STOP = 200e-9
PUMP_WINDOW = 20e-9

# the first event only wakes the pfd from its reset, since at ff and -40 C it reads 8 aC low; zero
# comes again after it and last, so that what the events in between leave behind shows
PFD_START = 1.5e-9
PFD_EVENT = 2e-9
PFD_OFFSETS = tuple(value * 1e-12 for value in (0, 0, 0.5, -0.5, 1, -1, 2, -2, 5, -5, 10, -10, 20, -20, 30, -30, 0))
PFD_STEP = 1e-12
PFD_QUIET = (PFD_START - 0.3e-9, PFD_START - 0.1e-9)
CHARGE_RESIDUAL = 1e-18
CHARGE_REPEAT = 0.5e-12
CHARGE_SLOPE = 0.15


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    folder: Path
    scales: dict
    cells: str

    @classmethod
    def from_environment(cls):
        keys = ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_RSCALE",
                "SIGNOFF_CSCALE")
        missing = [key for key in keys if not os.environ.get(key)]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)}; run under signoff")
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        if not cells.is_file():
            raise BenchError(f"$SIGNOFF_NETLIST names {cells}, which is not a file")
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        scales = {"rscale": float(os.environ["SIGNOFF_RSCALE"]), "cscale": float(os.environ["SIGNOFF_CSCALE"])}
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                   folder, scales, cells.read_text())

    def circuit(self, name):
        return netlist.find(self.cells, name)


def ring_level():
    return netlist.find((ROOT / "netlist" / "bc_ring.sp").read_text(), "bc_ring")


def wires(nets):
    return [f"cw_{net} {net} 0 {{cwire}}" for net in nets]


def driven(net, level):
    """A static logic level through 1 kOhm."""
    return [f"v{net} {net}_s 0 {level:.6g}", f"r{net} {net}_s {net} 1k"]


def control(*commands):
    return [".control", "set wr_singlescale", "set wr_vecnames", *commands, ".endc", ".end"]


def simulate(deck, folder, name, data_file):
    spice.run(deck, folder, name)
    return increasing(spice.read_wrdata(Path(folder) / data_file))


def increasing(data):
    """The rows of a transient whose time moves on. ngspice can print a time point twice at a breakpoint,
    because wrdata rounds the time to ten digits."""
    time_axis = data["time"]
    keep = np.concatenate([[True], np.diff(time_axis) != 0])
    if np.any(np.diff(time_axis[keep]) <= 0):
        raise BenchError("the transient's time runs backwards")
    return {name: values[keep] for name, values in data.items()}


# ring lock point

@dataclass
class LockPoint:
    band: int
    vlock: float
    kvco: float
    neighbours: dict


def lock_point(corner, target=F_OUT):
    """Band and vctrl for 4.0 GHz, as the ring bench finds them, with Kvco/f there and the band's neighbours
    at vmid. A target off 4.0 GHz stands for a ring that the loop loads more than the bench does."""
    environment = ring.Environment(corner.folder / "ring", corner.vdd, corner.name)
    environment.folder.mkdir(parents=True, exist_ok=True)
    band = ring.search_band(target, environment)
    points = np.array(ring.LOCK_POINTS) * corner.vdd
    curve = ring.frequency([band], points, environment)[0]
    try:
        vlock, kvco = ring.lock_point(points, curve, target, corner.vdd)
    except ValueError as error:
        raise BenchError(f"band {band} has no lock point for {target / 1e9:.4g} GHz: {error}") from None
    codes = [code for code in (band - 1, band, band + 1) if 0 <= code < ring.CODES]
    middle = ring.frequency(codes, [corner.vdd / 2], environment)[:, 0]
    return LockPoint(band, vlock, kvco, dict(zip(codes, middle)))


# impulse sensitivity

@dataclass
class Sensitivity:
    period: float
    injection_delay: float
    phases: dict
    isf: dict
    bias_phases: np.ndarray
    bias: dict
    nodes: dict


def kicked_stage(level):
    """The second plain stage of the ring: its instance and its port-to-net map."""
    stages = [words for words in level.elements if words[0][0].lower() == "x" and words[-1].lower() == "bc_ring_stage"]
    if not stages:
        raise BenchError("bc_ring has no bc_ring_stage instance")
    words = stages[1] if len(stages) > 1 else stages[0]
    return words[0], words[1:-1]


def storage_nodes(stage):
    """The stage's internal nets that drive outp and outn."""
    nodes = {}
    for output in ("outp", "outn"):
        gates = [gate for gate in netlist.drivers(stage, output) if gate not in stage.ports]
        if len(gates) != 1:
            raise BenchError(f"bc_ring_stage: {output} is driven from {sorted(gates) or 'no internal net'}, not one")
        nodes[output] = gates[0]
    return nodes


def isf_deck(corner, lock, data_file):
    level = ring_level()
    stage_cell = corner.circuit("bc_ring_stage")
    name, nets = kicked_stage(level)
    ports = dict(zip(stage_cell.ports, nets))
    core = storage_nodes(stage_cell)
    period = 1 / F_OUT
    kick_period = 2 * KICK_SPACING * period + period / KICKS
    first = HOLD + ISF_LEAD * period
    stop = first + KICKS * kick_period + 2 * period
    release = HOLD + SEL_AFTER_LAUNCH
    vdd = corner.vdd
    ring_nets = {"vdd": "vr", "vss": "0", "vctrl": "vctrl", "n16": "vr", "sel": "sel", "refp": "refp", "refn": "refn",
                 **{f"band{bit}": f"band{bit}" for bit in range(ring.BITS)}, **{phase: phase for phase in ring.PHASES}}
    lines = [
        f"isf run: ring at band {lock.band}, vctrl {lock.vlock:.4f} V, charge kicks",
        spice.header().rstrip(),
        f'.include "{ROOT / "netlist" / "bc_ring.sp"}"',
        "vring vr 0 {vdd}",
        "vload vl 0 {vdd}",
        f"vvctrl vctrl 0 {lock.vlock:.6g}",
    ]
    for bit, state in enumerate(ring.code_bits(lock.band)):
        lines += driven(f"band{bit}", state * vdd)
    lines += [
        f"vsel sel_s 0 pwl(0 {vdd:.6g} {release:.6g} {vdd:.6g} {release + EDGE:.6g} 0)",
        "rsel sel_s sel 1k",
        f"vrefp refp_s 0 pwl(0 0 {HOLD - EDGE / 2:.6g} 0 {HOLD + EDGE / 2:.6g} {vdd:.6g})",
        "rrefp refp_s refp 1k",
        f"vrefn refn_s 0 pwl(0 {vdd:.6g} {HOLD - EDGE / 2:.6g} {vdd:.6g} {HOLD + EDGE / 2:.6g} 0)",
        "rrefn refn_s refn 1k",
        netlist.instance("xring", level, ring_nets),
        *ring.load_lines(),
        *wires(["vr", "vl", "vctrl", "sel", "sel_s", "refp", "refp_s", "refn", "refn_s", *ring.PHASES,
                *(f"band{bit}" for bit in range(ring.BITS)), *(f"band{bit}_s" for bit in range(ring.BITS)),
                *(f"l_{phase}" for phase in ring.PHASES)]),
    ]

    # smooth kicks of a raised-cosine power, so the kicks set no breakpoints of their own
    width = kick_period / (math.pi * math.sqrt(KICK_SHARPNESS))
    amplitude = KICK_CHARGE / (math.sqrt(math.pi) * width)
    targets = {"out": ports["outp"], "core": f"xring.{name}.{core['outp']}"}
    for index, (label, node) in enumerate(targets.items()):
        centre = first + index * KICK_SPACING * period
        gate = f"u(time - {centre - period:.6g}) * u({centre + (KICKS - 0.5) * kick_period:.6g} - time)"
        shape = f"pow(0.5 + 0.5 * cos({2 * math.pi / kick_period:.9g} * (time - {centre:.9g})), {KICK_SHARPNESS})"
        lines.append(f"bkick_{label} 0 {node} i = {amplitude:.6g} * {gate} * {shape}")

    probes = [*(f"v({phase})" for phase in ring.PHASES if phase != "nat"), "v(refp)",
              *(f"v(xring.{name}.{net})" for net in core.values())]
    lines += [
        ".options method=trap",
        *control(f"tran {ISF_STEP:.3g} {stop:.6g} 0 {ISF_STEP:.3g}", f"wrdata {data_file} " + " ".join(probes)),
    ]
    kicks = {label: first + index * KICK_SPACING * period + np.arange(KICKS) * kick_period
             for index, label in enumerate(targets)}
    nodes = {"inp": ports["inp"], "inn": ports["inn"], "outp": ports["outp"], "outn": ports["outn"],
             "corep": f"xring.{name}.{core['outp']}", "coren": f"xring.{name}.{core['outn']}"}
    return "\n".join(lines) + "\n", kicks, nodes, core


def sensitivity(corner, lock):
    deck, kicks, nodes, core = isf_deck(corner, lock, "isf.txt")
    data = simulate(deck, corner.folder, "isf", "isf.txt")
    time_axis = data["time"]
    level = corner.vdd / 2
    period = 1 / F_OUT
    settled = HOLD + 2 * period
    sets = []
    for phase in ring.PHASES:
        if phase == "nat":
            continue
        for edge in ("rise", "fall"):
            found = measure.crossings(time_axis, data[f"v({phase})"], level, edge)
            sets.append(found[found > settled])
    p0 = measure.crossings(time_axis, data["v(p0)"], level, "rise")
    refp = measure.crossings(time_axis, data["v(refp)"], level, "rise")
    if refp.size != 1 or p0.size < 10:
        raise BenchError(f"isf run: {refp.size} reference edges and {p0.size} rising p0 edges")
    first_kick = min(values[0] for values in kicks.values())
    clean = p0[(p0 > settled) & (p0 < first_kick - period)]
    if clean.size < 3:
        raise BenchError("isf run: too few undisturbed cycles before the first kick")
    measured = float(np.mean(np.diff(clean)))

    every = np.sort(np.concatenate(list(kicks.values())))
    shifts = fit.kick_shifts(sets, every, measured, KICK_SETTLE)
    phases, isf = {}, {}
    for label, times in kicks.items():
        mine = np.isin(every, times)
        phases[label] = fit.kick_phases(every[mine], p0)
        isf[label] = shifts[mine] / KICK_CHARGE

    start = clean[-2]
    bias_phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    bias_times = start + bias_phases * measured
    bias = {key: np.interp(bias_times, time_axis, data[f"v({net})"]) for key, net in nodes.items()}
    return Sensitivity(measured, float(p0[0] - refp[0]), phases, isf, bias_phases, bias, core)


# device noise at the bias points

def noise_deck(corner, lock, isf, file_pattern):
    stage = corner.circuit("bc_ring_stage")
    vdd = corner.vdd
    bias = isf.bias
    held = {"outp": "outp", "outn": "outn", "corep": f"xs.{isf.nodes['outp']}", "coren": f"xs.{isf.nodes['outn']}"}
    nets = {"vdd": "vdd", "vss": "0", "vctrl": "vctrl", "n16": "vdd", "inp": "inp", "inn": "inn", "outp": "outp",
            "outn": "outn", **{f"band{bit}": f"band{bit}" for bit in range(ring.BITS)}}
    lines = [
        f"stage noise: bc_ring_stage held at {BIAS_POINTS} points of the cycle",
        spice.header().rstrip(),
        "vdd vdd 0 {vdd}",
        f"vvctrl vctrl 0 {lock.vlock:.6g}",
        *(f"vband{bit} band{bit} 0 {state * vdd:.6g}" for bit, state in enumerate(ring.code_bits(lock.band))),
        f"vinp inp 0 {bias['inp'][0]:.6g}",
        f"vinn inn 0 {bias['inn'][0]:.6g}",
        netlist.instance("xs", stage, nets),
        *(f"vhold_{key} {node} 0 {bias[key][0]:.6g}" for key, node in held.items()),
        *(f"hsense_{key} sense_{key} 0 vhold_{key} 1" for key in held),
        "vin in 0 dc 0 ac 1",
        "rin in 0 1",
        ".options rshunt=1e12",
    ]
    start, stop = NOISE_SPAN
    commands = []
    for point in range(BIAS_POINTS):
        commands += [f"alter vinp dc = {bias['inp'][point]:.6g}", f"alter vinn dc = {bias['inn'][point]:.6g}"]
        commands += [f"alter vhold_{key} dc = {bias[key][point]:.6g}" for key in held]
        for key in held:
            commands += [f"noise v(sense_{key}) vin dec 4 {start:g} {stop:g}", "setplot previous",
                         f"wrdata {file_pattern.format(point=point, node=key)} onoise_spectrum"]
    return "\n".join(lines + control(*commands)) + "\n", list(held)


@dataclass
class StageNoise:
    white: dict
    flicker: dict


def stage_noise(corner, lock, isf):
    pattern = "stage_noise_{point:02d}_{node}.txt"
    deck, keys = noise_deck(corner, lock, isf, pattern)
    spice.run(deck, corner.folder, "stage_noise")
    white = {key: np.zeros(BIAS_POINTS) for key in keys}
    flicker = {key: np.zeros(BIAS_POINTS) for key in keys}
    for point in range(BIAS_POINTS):
        for key in keys:
            data = spice.read_wrdata(corner.folder / pattern.format(point=point, node=key))
            if "frequency" not in data or "onoise_spectrum" not in data:
                raise BenchError(f"noise at point {point}, node {key}: no spectrum written")
            white[key][point], flicker[key][point] = fit.white_and_flicker(data["frequency"], data["onoise_spectrum"] ** 2,
                                                                           WHITE_BELOW)
    return StageNoise(white, flicker)


# loop filter noise on vctrl

def filter_noise(corner, lock):
    lf = corner.circuit("bc_lf")
    nets = {"vdd": "vdd", "vss": "0", "cp_out": "cp_out", "vctrl": "vctrl", "vmid": "vmid", "lf_preset": "lf_preset"}
    deck = "\n".join([
        "filter noise: bc_lf with the pump off, vctrl at the lock point",
        spice.header().rstrip(),
        "vdd vdd 0 {vdd}",
        "vvmid vmid 0 {vdd/2}",
        "vpreset lf_preset 0 0",
        netlist.instance("xlf", lf, nets),
        # the pump is off, so only a noiseless gigaohm fixes the filter's DC level
        "rhold cp_out hold 1e9 noisy=0",
        f"vhold hold 0 {lock.vlock:.6g}",
        *wires(["cp_out", "vctrl", "vmid", "lf_preset"]),
        "vin in 0 dc 0 ac 1",
        "rin in 0 1",
        *control("noise v(vctrl) vin dec 10 1e4 1e10", "setplot previous", "wrdata lf_noise.txt onoise_spectrum"),
    ]) + "\n"
    spice.run(deck, corner.folder, "lf_noise")
    data = spice.read_wrdata(corner.folder / "lf_noise.txt")
    return data["frequency"], data["onoise_spectrum"] ** 2


# pump current, filter capacitors and the pfd

# bc_bias at each corner 100 ps before a rising ref_clk edge, while ref_clk is low, so that sc1 shares
# x and sc2 is cleared (bias bench, signoff sim bias on branch bias-start, schematic)
BIAS_SETTLED = {
    "tt": {"pg": 0.3793, "o1": 0.3798, "x": 0.3823, "vref": 0.3500, "nd": 0.3017, "ngo": 0.3018, "rp": 0.6823,
           "stn": 0.0074, "sc1": 0.3780, "sc2": 0.0},
    "ss": {"pg": 0.3570, "o1": 0.3626, "x": 0.3567, "vref": 0.3325, "nd": 0.3011, "ngo": 0.3011, "rp": 0.6497,
           "stn": 0.0070, "sc1": 0.3499, "sc2": 0.0},
    "ff": {"pg": 0.4108, "o1": 0.4089, "x": 0.4033, "vref": 0.3675, "nd": 0.2965, "ngo": 0.2966, "rp": 0.6639,
           "stn": 0.0089, "sc1": 0.4008, "sc2": 0.0},
}
# the compiled BSIM-CMG devices start their own internal nodes at 0 V under uic, and the supply ramp
# couples into pg through its 0.3 pF, so presets alone let the bias collapse for 30 to 40 ns. The decks
# hold these nodes through 100 Ohm until just before their first rising ref_clk edge, the phase in which
# they were sampled, and then let go within 20 ps
BIAS_HOLD_SIEMENS = 0.01
BIAS_RELEASE_LEAD = 100e-12
BIAS_RELEASE_EDGE = 20e-12


def bias_settled(corner):
    if not BIAS_SETTLED.get(corner.name):
        raise BenchError(f"no settled bias nodes for corner {corner.name}")
    return BIAS_SETTLED[corner.name]


def bias_presets(corner, path):
    """.ic terms that start the bias instance at path settled, for the corner."""
    nodes = {**bias_settled(corner), "stb": corner.vdd}
    return [f"v({path}.{node})={value:.4f}" for node, value in nodes.items()]


def bias_hold(corner, path, first_edge, ramp_end):
    """Sources that hold the bias instance at path on its settled nodes from the start until
    BIAS_RELEASE_LEAD before first_edge, the first rising edge of its ref_clk, after the supply ramp."""
    release = first_edge - BIAS_RELEASE_LEAD
    if release < ramp_end + 0.2e-9:
        raise BenchError(f"bias released at {release * 1e9:.3f} ns, too soon after the supply ramp's end at "
                         f"{ramp_end * 1e9:.3f} ns")
    tag = path.replace(".", "_")
    lines = [f"vhold_{tag} hold_{tag} 0 pwl(0 1 {release:.6g} 1 {release + BIAS_RELEASE_EDGE:.6g} 0)"]
    for node, value in bias_settled(corner).items():
        lines.append(f"bhold_{tag}_{node} {path}.{node} 0 "
                     f"i = {BIAS_HOLD_SIEMENS:g} * v(hold_{tag}) * (v({path}.{node}) - {value:.4f})")
    return lines


def bias_lines(corner):
    bias = corner.circuit("bc_bias")
    nets = {"vdd": "vdd", "vss": "0", "ref_clk": "ref_clk", "icp": "icp", "ibias": "ibias", "vmid": "vmid"}
    lines = [netlist.instance("xbias", bias, nets)]
    if "ref_clk" in bias.ports:
        half = 0.5 / F_REF
        lines += [f"vref_clk ref_clk_s 0 pulse(0 {corner.vdd:.6g} {half:.6g} {EDGE:.3g} {EDGE:.3g} {half - EDGE:.6g} {1 / F_REF:.6g})",
                  "rref_clk ref_clk_s ref_clk 1k", *wires(["ref_clk"])]
    return lines + wires(["icp", "ibias", "vmid"])


def pump_lines(corner, lock):
    """Bias and pump, enabled, with cp_out held at the lock point through 10 Ohm."""
    pump = netlist.instance("xcp", corner.circuit("bc_cp"), {
        "vdd": "vdd", "vss": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "icp": "icp",
        "cp_en": "cp_en", "cp_out": "cp_out"})
    return [*bias_lines(corner), pump, *driven("cp_en", corner.vdd), f"vhold hold 0 {lock.vlock:.6g}",
            "rhold cp_out hold 10", *wires(["cp_en", "cp_out", "hold"])]


def pump_deck(corner, lock, data_file):
    vdd = corner.vdd

    def switched(net, before, after):
        return [f"v{net} {net}_s 0 pwl(0 {before:.6g} {PUMP_SWITCH:.6g} {before:.6g} {PUMP_SWITCH + EDGE:.6g} {after:.6g})",
                f"r{net} {net}_s {net} 1k"]

    return "\n".join([
        "pump current: bc_bias and bc_cp, up held on and then down, cp_out at the lock point",
        spice.header().rstrip(),
        "vdd vdd 0 pwl(0 0 5n {vdd})",
        *pump_lines(corner, lock),
        *switched("up", vdd, 0), *switched("upb", 0, vdd), *switched("dn", 0, vdd), *switched("dnb", vdd, 0),
        *wires(["up", "upb", "dn", "dnb"]),
        ".options method=trap",
        # the bias's clock buffer needs a step of 10 ps or less: at 25 ps one Newton iterate ran away on
        # it at 10 ns, and 12.5 ps against 5 ps moves the current by 0.03 %
        *control(f"tran 5p {PUMP_STOP:.6g} 0 10p uic", f"wrdata {data_file} i(vhold)"),
    ]) + "\n"


def pump_current(corner, lock):
    data = simulate(pump_deck(corner, lock, "pump.txt"), corner.folder, "pump", "pump.txt")
    time_axis, current = data["time"], data["i(vhold)"]

    def mean(end):
        window = (time_axis >= end - PUMP_WINDOW) & (time_axis <= end)
        return float(np.trapezoid(current[window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0]))

    if time_axis[-1] < PUMP_STOP * 0.999:
        raise BenchError(f"pump run stopped at {time_axis[-1] * 1e9:.1f} ns")
    # ngspice counts the current that the pump pushes into cp_out as positive in vhold
    up, earlier = mean(PUMP_SWITCH - 1e-9), mean(PUMP_SWITCH - 1e-9 - PUMP_WINDOW)
    down = -mean(PUMP_STOP)
    if abs(up - earlier) > 0.01 * abs(up):
        raise BenchError(f"pump current still moving before the switch: {earlier * 1e6:.3f} then {up * 1e6:.3f} uA")
    if up <= 0 or down <= 0:
        raise BenchError(f"pump current of the wrong sign: up {up * 1e6:.3f} uA, down {down * 1e6:.3f} uA")
    return up, down


def filter_values(corner):
    lf = corner.circuit("bc_lf")
    c1 = netlist.between(lf, "c", "cp_out", "vss", corner.scales)
    r2 = netlist.between(lf, "r", "cp_out", "vctrl", corner.scales)
    c2 = netlist.between(lf, "c", "vctrl", "vss", corner.scales)
    if None in (c1, r2, c2):
        raise BenchError(f"bc_lf: C1 {c1}, R2 {r2}, C2 {c2}; a part is missing between cp_out, vctrl and vss")
    return c1, r2, c2


def pfd_deck(corner, lock, data_file):
    vdd = corner.vdd
    pfd = corner.circuit("bc_pfd")
    reference, feedback = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, offset in enumerate(PFD_OFFSETS):
        start = PFD_START + index * PFD_EVENT
        for points, rise in ((reference, start), (feedback, start + offset)):
            fall = start + PFD_EVENT / 2
            points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    stop = PFD_START + len(PFD_OFFSETS) * PFD_EVENT

    def pwl(points):
        return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)

    nets = {name: name for name in pfd.ports}
    nets["vss"] = "0"
    # the run starts from an operating point with pfd_rst high, because from a supply ramp the pump's
    # dump node takes some 30 ns to reach cp_out and shifts every event's charge meanwhile
    return "\n".join([
        "pfd and pump charge: bc_pfd into bc_cp, fbg against ref_pdd at offsets of both signs and zero",
        spice.header().rstrip(),
        "vdd vdd 0 {vdd}",
        *pump_lines(corner, lock),
        netlist.instance("xpfd", pfd, nets),
        f"vref ref_pdd_s 0 pwl({pwl(reference)})",
        "rref ref_pdd_s ref_pdd 1k",
        f"vfbg fbg_s 0 pwl({pwl(feedback)})",
        "rfbg fbg_s fbg 1k",
        f"vrst pfd_rst_s 0 pwl(0 {vdd:.6g} {PFD_START - 0.5e-9:.6g} {vdd:.6g} {PFD_START - 0.5e-9 + EDGE:.6g} 0)",
        "rrst pfd_rst_s pfd_rst 1k",
        *wires([net for net in pfd.ports if net not in ("vdd", "vss")]),
        *bias_hold(corner, "xbias", 0.5 / F_REF, 0.0),
        ".ic " + " ".join(bias_presets(corner, "xbias")),
        ".options method=trap rshunt=1e10",
        *control(f"tran {PFD_STEP:.3g} {stop:.6g} 0 {PFD_STEP:.3g}",
                 f"wrdata {data_file} v(up) v(dn) v(ref_pdd) v(fbg) i(vhold)"),
    ]) + "\n"


@dataclass
class PfdEvents:
    offsets: np.ndarray
    up_widths: np.ndarray
    down_widths: np.ndarray
    charges: np.ndarray
    leakage: float


def pfd_widths(corner, lock):
    """Pulse widths and the net charge into the held cp_out of every pfd event, with the leakage current
    between events."""
    data = simulate(pfd_deck(corner, lock, "pfd.txt"), corner.folder, "pfd", "pfd.txt")
    time_axis, level = data["time"], corner.vdd / 2
    stop = PFD_START + len(PFD_OFFSETS) * PFD_EVENT
    if time_axis[-1] < stop * 0.999:
        raise BenchError(f"pfd run stopped at {time_axis[-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    edges = {(name, edge): measure.crossings(time_axis, data[f"v({name})"], level, edge)
             for name in ("up", "dn", "ref_pdd", "fbg") for edge in ("rise", "fall")}
    offsets, up_widths, down_widths, windows = [], [], [], []
    for index in range(len(PFD_OFFSETS)):
        start = PFD_START + index * PFD_EVENT - 0.1e-9
        stop = start + 0.45 * PFD_EVENT

        def one(name, edge):
            found = edges[(name, edge)]
            found = found[(found > start) & (found < stop)]
            if found.size != 1:
                raise BenchError(f"pfd event {index}: {found.size} {edge} edges of {name}")
            return found[0]

        offsets.append(one("fbg", "rise") - one("ref_pdd", "rise"))
        up_widths.append(one("up", "fall") - one("up", "rise"))
        down_widths.append(one("dn", "fall") - one("dn", "rise"))
        windows.append((start, start + PFD_EVENT))
    # ngspice counts the current that the pump pushes into cp_out as positive in vhold
    charges, leakage = fit.event_charges(time_axis, data["i(vhold)"], windows, PFD_QUIET, residual=CHARGE_RESIDUAL)
    return PfdEvents(np.array(offsets), np.array(up_widths), np.array(down_widths), charges, leakage)


def charge_table(events, icp_up, icp_down):
    """Net pump charge per reference cycle against the input time difference, from the pfd events: each
    event's charge and the leakage over the rest of the cycle. The offsets are the measured ones at the
    pfd's inputs. The waking event and the repeated zero are left out, and the mask of the events kept
    is returned with the table."""
    offsets, charges = events.offsets, events.charges + events.leakage / F_REF
    if offsets.size != len(PFD_OFFSETS) or charges.size != offsets.size:
        raise BenchError(f"{offsets.size} pfd offsets and {charges.size} charges for {len(PFD_OFFSETS)} events")
    waking, first, *_, last = np.flatnonzero(np.array(PFD_OFFSETS) == 0)
    drift = charges[last] - charges[first]
    if abs(drift) > CHARGE_REPEAT * icp_up:
        raise BenchError(f"the charge at zero offset moved by {drift * 1e18:.2f} aC over the pfd run, more than "
                         f"{CHARGE_REPEAT * 1e12:g} ps of Icp")
    keep = ~np.isin(np.arange(offsets.size), [waking, last])
    order = np.argsort(offsets[keep])
    table = tuple(zip(offsets[keep][order].tolist(), charges[keep][order].tolist()))
    plant.checked_table(table)

    # far from balance the table must run at the pump's own currents
    low, high = table[:2], table[-2:]
    for label, (first, second), current in (("down", low, icp_down), ("up", high, icp_up)):
        slope = (second[1] - first[1]) / (second[0] - first[0])
        if abs(slope / current - 1) > CHARGE_SLOPE:
            raise BenchError(f"the charge table's {label} end rises at {slope * 1e6:.3f} uA, against "
                             f"{current * 1e6:.3f} uA from the pump run")
    return table, drift, keep


# every block at the corner

@dataclass
class Measured:
    lock: LockPoint
    isf: Sensitivity
    noise: StageNoise
    filter_frequencies: np.ndarray
    filter_density: np.ndarray
    icp_up: float
    icp_down: float
    c1: float
    r2: float
    c2: float
    dead_zone: float
    pfd_reset: float
    charge_table: tuple
    charge_drift: float
    leakage: float
    stages: int
    seconds: dict = field(default_factory=dict)


BLOCK_RUNS = 3


def measure_corner(corner, with_noise=True, lock=None):
    """Every block figure that the model takes, from simulations at this corner. Without noise, the
    sensitivity and noise runs are left out, which is all that a loop response needs. A lock point
    already found at this corner is taken as it is."""
    seconds = {}

    def timed(label, action, *arguments):
        start = time.monotonic()
        result = action(*arguments)
        seconds[label] = time.monotonic() - start
        return result

    def ring_noise_runs():
        found = timed("isf", sensitivity, corner, lock)
        return found, timed("noise", stage_noise, corner, lock, found)

    if lock is None:
        lock = timed("lock", lock_point, corner)

    # the block runs are independent of each other, so they share the cores; the noise run needs the isf
    isf = stage = frequencies = density = None
    with ThreadPoolExecutor(max_workers=BLOCK_RUNS) as pool:
        if with_noise:
            ring_runs = pool.submit(ring_noise_runs)
            filter_run = pool.submit(timed, "filter", filter_noise, corner, lock)
        pump_run = pool.submit(timed, "pump", pump_current, corner, lock)
        pfd_run = pool.submit(timed, "pfd", pfd_widths, corner, lock)
        if with_noise:
            isf, stage = ring_runs.result()
            frequencies, density = filter_run.result()
        icp_up, icp_down = pump_run.result()
        events = pfd_run.result()
    c1, r2, c2 = filter_values(corner)
    table, drift, once = charge_table(events, icp_up, icp_down)
    up_widths, down_widths = events.up_widths[once], events.down_widths[once]
    dead_zone, reset = fit.dead_zone(events.offsets[once], up_widths - down_widths, up_widths, down_widths)
    stages = sum(1 for words in ring_level().elements if words[0][0].lower() == "x")
    return Measured(lock, isf, stage, frequencies, density, icp_up, icp_down, c1, r2, c2, dead_zone, reset, table, drift,
                    events.leakage, stages, seconds)


# model

RJ_CYCLES = 1 << 16
RJ_SEGMENT = 1 << 19
SOURCE_CYCLES = 1 << 15
SOURCE_SEGMENT = 1 << 18
PN_OFFSET = 1e6
STEP = 20e-12
STEP_CYCLES = 24
SOURCES = {"ring_white": ("white",), "ring_flicker": ("flicker",), "filter": ("filter",)}


def parameters(measured, corner):
    """The plant's parameters at this corner. Those that no block run here measures keep their nominal values."""
    lock = measured.lock
    nominal = plant.Parameters()
    vmid = corner.vdd / 2
    band_period = math.exp(lock.kvco * (lock.vlock - vmid)) / F_OUT
    codes = sorted(lock.neighbours)
    periods = [1 / lock.neighbours[code] for code in codes]
    relative = (periods[-1] - periods[0]) / (codes[-1] - codes[0]) / (1 / lock.neighbours[lock.band])
    if not 0 < relative * lock.band < 1:
        raise BenchError(f"band step of {relative * 100:.3f} % at band {lock.band} does not fit the plant's band law")
    step = relative / (1 - relative * lock.band)
    return replace(
        nominal, vdd=corner.vdd, f_fast=(1 + step * lock.band) / band_period, band_step=step, kvco_f=lock.kvco,
        icp=measured.icp_up, dn_mismatch=measured.icp_down / measured.icp_up - 1, c1=measured.c1, r2=measured.r2,
        c2=measured.c2, pfd_reset=measured.pfd_reset, charge_table=measured.charge_table,
        # the error bits keep their nominal margin of tau_win over the reset
        tau_win=measured.pfd_reset + nominal.tau_win - nominal.pfd_reset)


@dataclass
class RingNoise:
    variance: float
    flicker_weight: float
    corner: float
    pn_white: float
    nodes: dict


def ring_noise(measured):
    isf, stage = measured.isf, measured.noise
    mirrors = {"outp": ("out", 0.0), "outn": ("out", 0.5), "corep": ("core", 0.0), "coren": ("core", 0.5)}
    variance = weight = 0.0
    nodes = {}
    for node, (label, shift) in mirrors.items():
        part, flicker = noise.node_terms(isf.phases[label] + shift, isf.isf[label], isf.bias_phases, stage.white[node],
                                         stage.flicker[node], isf.period)
        nodes[node] = (part, flicker)
        variance += measured.stages * part
        weight += measured.stages * flicker ** 2
    f0 = 1 / isf.period
    white, _ = noise.phase_noise([PN_OFFSET], f0, variance, weight)
    return RingNoise(variance, weight, noise.flicker_corner(f0, variance, weight), float(white[0]), nodes)


def sources(measured, params):
    ring_part = ring_noise(measured)
    f0 = 1 / measured.isf.period
    sigma = math.sqrt(noise.period_variance(ring_part.pn_white, PN_OFFSET, f0))
    return response.NoiseSources(sigma, ring_part.corner, measured.filter_frequencies, measured.filter_density), ring_part


def log_curve(frequencies, density, f0, points=160):
    keep = frequencies > 0
    grid = np.geomspace(frequencies[keep][0], frequencies[keep][-1], points)
    level = noise.to_phase_noise(np.interp(grid, frequencies[keep], density[keep]), f0)
    return grid.tolist(), (10 * np.log10(np.maximum(level, 1e-30))).tolist()


def model_figures(params, noise_sources, ring_part, folder):
    figures, curves = {}, {}
    f0 = RATIO * params.f_ref

    # the relock runs in Icarus while the jitter is drawn here
    relock = None
    if logic is not None:
        pool = ThreadPoolExecutor(max_workers=1)
        relock = pool.submit(logic.worst_relock_us, params, ratio=RATIO, folder=Path(folder) / "relock")
        pool.shutdown(wait=False)

    tones = response.frequency_response(response.plant_runner(params), params.f_ref)
    figures["bw_mhz"] = tones.bandwidth() / 1e6
    figures["peaking_db"] = tones.peaking()
    figures["bw_first_order_mhz"] = params.icp * params.kvco_f / (2 * math.pi * params.c1) / 1e6
    curves["response"] = {"frequencies": tones.frequencies.tolist(), "gain_db": tones.magnitude_db.tolist()}
    change = response.step_change(params, STEP, STEP_CYCLES)
    print(f"change of N T_nat after a {STEP * 1e12:g} ps reference step (ps), model: "
          + " ".join(f"{value * 1e12:.3f}" for value in change), flush=True)
    curves["step_change"] = change.tolist()

    frequencies, density, rj = response.output_jitter(params, noise_sources, RJ_CYCLES, ("white", "flicker", "filter"),
                                                      RJ_SEGMENT)
    figures["rj_ps"] = rj * 1e12
    curves["total"] = log_curve(frequencies, density, f0)
    for name, parts in SOURCES.items():
        frequencies, density, part = response.output_jitter(params, noise_sources, SOURCE_CYCLES, parts, SOURCE_SEGMENT,
                                                            seed=2)
        figures[f"rj_{name}_ps"] = part * 1e12
        curves[name] = log_curve(frequencies, density, f0)
    offsets = np.geomspace(1e4, 1e9, 101)
    white, flicker = noise.phase_noise(offsets, f0, ring_part.variance, ring_part.flicker_weight)
    curves["free_running"] = [offsets.tolist(), (10 * np.log10(white + flicker)).tolist()]

    if logic is None:
        print(f"relock_us is not printed: the logic bench's relock run cannot be imported ({LOGIC_MISSING})", flush=True)
    else:
        worst, starts = relock.result()
        print("relock_us: the worst start until lock is asserted and the natural offset stays within 5 ps for "
              f"{logic.SETTLED_CYCLES} cycles: " + ", ".join(f"{name} {value:.3f} us" for name, value in starts.items()),
              flush=True)
        figures["relock_us"] = worst
    return figures, curves


# bench

def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def main():
    start = time.monotonic()
    corner = Corner.from_environment()
    measured = measure_corner(corner)
    lock = measured.lock
    report("band_4g0", lock.band)
    report("vlock_v", lock.vlock)
    report("kvco_per_v", lock.kvco)
    report("period_ps", measured.isf.period * 1e12)
    report("inj_delay_ps", measured.isf.injection_delay * 1e12)
    report("icp_up_ua", measured.icp_up * 1e6)
    report("icp_dn_ua", measured.icp_down * 1e6)
    report("c1_pf", measured.c1 * 1e12)
    report("r2_kohm", measured.r2 * 1e-3)
    report("c2_pf", measured.c2 * 1e12)
    report("dead_zone_ps", measured.dead_zone * 1e12)
    report("pfd_reset_ps", measured.pfd_reset * 1e12)
    print(f"net pump charge per reference cycle at cp_out = {lock.vlock:.4f} V, pfd and pump together, "
          "against fbg less ref_pdd:")
    print("  offset (ps)  charge (aC)  Icp e (aC)")
    for offset, charge in measured.charge_table:
        print(f"  {offset * 1e12:+10.2f}  {charge * 1e18:+11.2f}  {measured.icp_up * offset * 1e18:+10.2f}")
    report("pump_leakage_na", measured.leakage * 1e9)
    report("charge_zero_drift_ac", measured.charge_drift * 1e18)

    params = parameters(measured, corner)
    report("charge_balance_ps", params.charge_balance() * 1e12)
    noise_sources, ring_part = sources(measured, params)
    report("pn_white_1mhz_dbc", 10 * math.log10(ring_part.pn_white))
    report("sigma_t_fs", noise_sources.sigma * 1e15)
    report("flicker_corner_khz", noise_sources.corner / 1e3)
    averaged = noise.averaged_variance(noise_sources.filter_frequencies, noise_sources.filter_density, params.t_ref)
    report("vctrl_noise_uv", math.sqrt(averaged) * 1e6)
    print("rj_ps is an estimate from simulated impulse sensitivities and device noise (.noise), run through the "
          "phase-domain model; ngspice transients are noiseless", flush=True)

    model_start = time.monotonic()
    figures, curves = model_figures(params, noise_sources, ring_part, corner.folder)
    measured.seconds["model"] = time.monotonic() - model_start
    for name, value in figures.items():
        report(name, value)
    record = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "scales": corner.scales,
              "parameters": asdict(params), "sigma_t": noise_sources.sigma, "flicker_corner": noise_sources.corner,
              "filter_noise": [noise_sources.filter_frequencies.tolist(), noise_sources.filter_density.tolist()],
              "figures": figures, "curves": curves,
              "isf": {label: [measured.isf.phases[label].tolist(), measured.isf.isf[label].tolist()] for label in measured.isf.isf}}
    (corner.folder / "model.json").write_text(json.dumps(record, indent=1))
    for label, value in measured.seconds.items():
        report(f"seconds_{label}", value, 3)
    report("seconds_total", time.monotonic() - start, 3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimulationError, fit.FitError, netlist.NetlistError, noise.NoiseError,
            response.ResponseError, ValueError, FileNotFoundError, *BENCH_FAILURES) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
