from collections import deque
from dataclasses import dataclass, replace

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.plant import Controls, Plant

T_REF_PS = 4000
OUTPUTS = ("band", "trim", "n16", "inj_en", "cp_en", "lf_preset", "hold", "pfd_rst", "div_rst_n", "clk_en")

CTRL, BAND, TRIM, STATUS, LOLCNT = range(5)
ENABLE, N16, BAND_FORCE, TRIM_FORCE, CLK_FORCE = (1 << bit for bit in range(5))
RESET, SEARCH, LOCKING, TRIMMING, LOCKED, RELOCK, CAL_FAIL = range(7)
STATE_NAMES = ("RESET", "BAND", "LOCKING", "TRIM", "LOCKED", "RELOCK", "CAL_FAIL")


@dataclass
class Record:
    cycle: int
    outputs: dict
    pfd_rst_late: int
    err_up: int
    err_dn: int
    inj_early: int
    state: int
    lock: int
    lol: int
    cal_fail: int
    trim_fail: int
    vctrl: float
    phase_error: float
    offset: float
    fresh: bool
    vctrl_high: int = 0
    vctrl_low: int = 0


def value_of(handle):
    text = str(handle.value)
    if text and set(text) <= {"0", "1"}:
        return int(text, 2)
    return None


class Bench:
    """bc_ctrl in Icarus with its loops closed around the plant, one ref_clk cycle a step."""

    def __init__(self, dut, params=None, plant=None):
        self.dut = dut
        self.plant = plant or Plant(params)
        self.cycle = 0
        self.records = []
        self.failures = []
        self.unknown = 0
        self.bus = deque()
        self.watchers = []
        self.status = 0
        self.fresh = False
        self.sequencer_state = RESET
        self.read_value = None
        self.before_step = []
        self.controls = Controls()
        self.last_outputs = None

    # checks

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)
        return condition

    @property
    def last(self):
        return self.records[-1]

    @property
    def state(self):
        return self.sequencer_state

    # clock, reset and bus

    async def start(self, reset_cycles=3):
        dut = self.dut
        dut.rst_n.value = 0
        dut.err_up.value = 0
        dut.err_dn.value = 0
        dut.inj_early.value = 0
        dut.vctrl_high.value = 0
        dut.vctrl_low.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        cocotb.start_soon(Clock(dut.ref_clk, T_REF_PS, unit="ps").start())
        for _ in range(reset_cycles):
            await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        for _ in range(3):
            await RisingEdge(dut.ref_clk)

    def write(self, address, data):
        self.bus.append((address, data))

    async def read(self, address):
        self.bus.append((address, None))
        while self.bus:
            await self.step()
        await self.step()
        return self.read_value

    # one cycle

    def outputs(self):
        values = {}
        for name in OUTPUTS:
            values[name] = value_of(getattr(self.dut, name))
            if values[name] is None:
                self.unknown += 1
        return values

    def to_controls(self, values):
        known = {name: value for name, value in values.items() if value is not None}
        self.controls = replace(self.controls, **known)
        return self.controls

    async def step(self):
        dut = self.dut
        await ReadOnly()
        early = self.outputs()
        address = value_of(dut.reg_addr)
        data = value_of(dut.reg_rdata)
        self.fresh = False
        if data is None:
            self.unknown += 1
        elif value_of(dut.reg_we) == 0:
            if address == STATUS:
                self.status = data
                self.fresh = True
            self.read_value = data
        # the register block is read through the bus, but the bus is busy on some cycles
        state = value_of(dut.seq.state)
        self.sequencer_state = RESET if state is None else state
        for hook in self.before_step:
            hook(self, early)
        first_half = self.to_controls(early)

        await FallingEdge(dut.ref_clk)
        await ReadOnly()
        late = self.outputs()
        second_half = self.to_controls(late)
        readings = self.plant.step(first_half, second_half)

        await Timer(500, unit="ps")
        dut.err_up.value = readings.err_up
        dut.err_dn.value = readings.err_dn
        dut.inj_early.value = readings.inj_early
        dut.vctrl_high.value = readings.vctrl_high
        dut.vctrl_low.value = readings.vctrl_low
        if self.bus:
            address, data = self.bus.popleft()
            dut.reg_addr.value = address
            dut.reg_we.value = int(data is not None)
            dut.reg_wdata.value = data or 0
        else:
            dut.reg_we.value = 0
            dut.reg_addr.value = STATUS
            dut.reg_wdata.value = 0

        plant = self.plant
        self.records.append(Record(
            self.cycle, early, late["pfd_rst"], readings.err_up, readings.err_dn, readings.inj_early,
            self.sequencer_state, self.status >> 3 & 1, self.status >> 4 & 1, self.status >> 5 & 1,
            self.status >> 6 & 1, plant.vctrl, plant.phase_error, plant.offset, self.fresh, readings.vctrl_high,
            readings.vctrl_low))
        if self.fresh and self.status & 7 != self.sequencer_state:
            self.check(False, f"STATUS reads state {self.status & 7} in state {self.sequencer_state} at cycle {self.cycle}")
        for watcher in self.watchers:
            watcher(self)

        await RisingEdge(dut.ref_clk)
        self.cycle += 1

    async def run(self, cycles, until=None):
        """Steps until the condition holds; returns the cycles taken, or None."""
        for count in range(cycles):
            await self.step()
            if until is not None and until(self):
                return count + 1
        return None if until is not None else cycles

    # invariants of every case

    def finish(self):
        self.check(self.unknown == 0, f"{self.unknown} unknown output samples")
        self.check(not self.plant.violations, "; ".join(self.plant.violations))
        t_ref = self.plant.params.t_ref
        for launch in self.plant.launches:
            if launch.first_fbg is None:
                continue
            cycle = round(launch.time / t_ref)
            self.check(launch.pfd_rst_at_ref == 1, f"pfd_rst low at the launching edge of cycle {cycle}")
            self.check(launch.pfd_rst_at_fbg == 0, f"pfd_rst high at the first fbg edge after the launch of cycle {cycle}")

        previous = None
        for record in self.records:
            outputs = record.outputs
            if previous is not None:
                if outputs["pfd_rst"] != previous.pfd_rst_late:
                    self.check(False, f"pfd_rst changed on the rising edge of cycle {record.cycle}")
                if outputs["n16"] != previous.outputs["n16"] and previous.state != RESET:
                    self.check(False, f"n16 changed in state {STATE_NAMES[previous.state]} at cycle {record.cycle}")
                if outputs["cp_en"] and not previous.outputs["cp_en"] and previous.state in (LOCKING, RELOCK):
                    launches = [launch.time for launch in self.plant.launches if launch.time < record.cycle * t_ref]
                    since = record.cycle - round(launches[-1] / t_ref) if launches else None
                    self.check(since == 8, f"cp_en rose at cycle {record.cycle}, {since} cycles after the launch")
                if record.lock and not previous.lock:
                    error = record.phase_error
                    self.check(error is not None and abs(error) < 20e-12,
                               f"lock asserted at cycle {record.cycle} with a phase error of "
                               f"{'none' if error is None else f'{error * 1e12:.1f} ps'}")
            if outputs["cp_en"] and not outputs["inj_en"]:
                self.check(False, f"cp_en high without injection at cycle {record.cycle}")
            previous = record
        return not self.failures

    # record queries

    def first(self, condition, start=0):
        for record in self.records[start:]:
            if condition(record):
                return record
        return None

    def states(self):
        """The states in order of visit, each once per visit."""
        visits = []
        for record in self.records:
            if not visits or visits[-1] != record.state:
                visits.append(record.state)
        return visits
