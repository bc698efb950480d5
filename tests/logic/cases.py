import json
import os
import random
from dataclasses import replace

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from harness import (BAND, BAND_FORCE, CAL_FAIL, CLK_FORCE, CTRL, ENABLE, LOCKED, LOCKING, LOLCNT, N16, RELOCK,
                     RESET, SEARCH, STATE_NAMES, T_REF_PS, TRIM, TRIM_FORCE, TRIMMING, Bench)
from model.plant import Parameters

NOMINAL = Parameters()
TRIMMED = replace(NOMINAL, pdd_delay=NOMINAL.fbg_delay + 6e-12)
RESULTS = os.environ.get("BULRUSH_LOGIC_RESULTS", "logic_results.jsonl")


def control_word(ratio, flags=0):
    return ENABLE | (N16 if ratio == 16 else 0) | flags


def report(name, passed, detail, **figures):
    with open(RESULTS, "a") as results:
        results.write(json.dumps({"case": name, "passed": passed, "detail": detail, **figures}) + "\n")


async def run_case(name, scenario, dut):
    benches = []
    detail = ""
    failures = []
    try:
        detail = await scenario(dut, benches)
    except Exception as error:
        failures.append(f"crashed: {error!r}")
    for bench in benches:
        bench.finish()
        failures += bench.failures
    report(name, not failures, "; ".join(failures[:4]) if failures else detail)
    assert not failures, "; ".join(failures[:4])


def visits(bench, start=0):
    names = []
    for record in bench.records[start:]:
        if not names or names[-1] != record.state:
            names.append(record.state)
    return names


async def new_bench(dut, benches, params, hooks=()):
    bench = Bench(dut, params)
    bench.before_step.extend(hooks)
    benches.append(bench)
    await bench.start()
    return bench


async def calibrate(bench, ratio, preset_band=None, flags=0, limit=1500):
    if preset_band is not None:
        bench.write(BAND, preset_band)
        flags |= BAND_FORCE
    bench.write(CTRL, control_word(ratio, flags))
    return await bench.run(limit, until=lambda b: b.state == LOCKED)


async def locked_bench(dut, benches, params, ratio=16):
    bench = await new_bench(dut, benches, params)
    cycles = await calibrate(bench, ratio, params.ideal_band(ratio))
    bench.check(cycles is not None, "LOCKED not reached from the preset band within 1500 cycles")
    await bench.run(100)
    return bench


# lock at both ratios

async def lock(dut, benches, ratio, preset):
    params = TRIMMED
    band = params.ideal_band(ratio)
    trim = params.ideal_trim()
    bench = await new_bench(dut, benches, params)
    cycles = await calibrate(bench, ratio, band if preset else None)
    if not bench.check(cycles is not None, "LOCKED not reached within 1500 cycles"):
        return ""
    await bench.run(200)

    outputs = bench.last.outputs
    locked_at = bench.first(lambda record: record.lock).cycle
    bench.check(all(record.state == LOCKED for record in bench.records[-200:]), "left LOCKED")
    bench.check(bench.last.lock == 1 and bench.last.lol == 0, "STATUS lock or lol wrong in LOCKED")
    bench.check(outputs["band"] == band, f"band {outputs['band']}, expected {band}")
    bench.check(abs(outputs["trim"] - trim) <= 1, f"trim {outputs['trim']}, expected {trim}")
    bench.check(bench.last.trim_fail == 0 and bench.last.cal_fail == 0, "a fail bit is set")
    bench.check(outputs["clk_en"] == 1 and outputs["n16"] == int(ratio == 16), "clk_en or n16 wrong in LOCKED")
    bench.check(bench.plant.locked, "plant not in lock at the end")
    if preset:
        bench.check(SEARCH not in visits(bench), "band search ran with band_force set")
    else:
        bench.check(visits(bench)[:5] == [RESET, SEARCH, LOCKING, TRIMMING, LOCKED],
                    f"states {[STATE_NAMES[state] for state in visits(bench)]}")
    return (f"band {outputs['band']} (ideal {band}), trim {outputs['trim']} (ideal {trim}), lock at cycle "
            f"{locked_at}, LOCKED at cycle {cycles}, offset {bench.plant.offset * 1e12:.2f} ps")


@cocotb.test()
async def lock_x16(dut):
    await run_case("lock_x16", lambda dut, benches: lock(dut, benches, 16, False), dut)


@cocotb.test()
async def lock_x12(dut):
    await run_case("lock_x12", lambda dut, benches: lock(dut, benches, 12, False), dut)


@cocotb.test()
async def lock_preset_x16(dut):
    await run_case("lock_preset_x16", lambda dut, benches: lock(dut, benches, 16, True), dut)


@cocotb.test()
async def lock_preset_x12(dut):
    await run_case("lock_preset_x12", lambda dut, benches: lock(dut, benches, 12, True), dut)


async def trim_out_of_range(dut, benches):
    details = []
    for skew, code in ((30e-12, 0), (-30e-12, 63)):
        params = replace(NOMINAL, pdd_delay=NOMINAL.fbg_delay + skew)
        bench = await new_bench(dut, benches, params)
        cycles = await calibrate(bench, 16, params.ideal_band(16))
        if not bench.check(cycles is not None, f"LOCKED not reached with a skew of {skew * 1e12:.0f} ps"):
            continue
        await bench.run(4)
        trim = bench.last.outputs["trim"]
        bench.check(trim == code, f"trim {trim} with a skew of {skew * 1e12:.0f} ps, expected {code}")
        bench.check(bench.last.trim_fail == 1 and bench.last.lock == 1, "STATUS trim_fail or lock not set")
        details.append(f"{skew * 1e12:+.0f} ps ended at trim {trim} with trim_fail set")
    return ", ".join(details) + ", lock held"


@cocotb.test()
async def trim_beyond_range(dut):
    await run_case("trim_beyond_range", trim_out_of_range, dut)


# calibration that cannot succeed

async def cal_fail(dut, benches, f_fast, ratio, band):
    bench = await new_bench(dut, benches, replace(NOMINAL, f_fast=f_fast))
    bench.write(CTRL, control_word(ratio))
    cycles = await bench.run(600, until=lambda b: b.state == CAL_FAIL)
    if not bench.check(cycles is not None, "CAL_FAIL not reached within 600 cycles"):
        return ""
    await bench.run(100)
    bench.check(all(record.state == CAL_FAIL for record in bench.records[-100:]), "left CAL_FAIL")
    bench.check(bench.last.cal_fail == 1, "STATUS cal_fail not set")
    bench.check(not any(record.lock for record in bench.records), "lock asserted")
    bench.check(not any(record.outputs["inj_en"] for record in bench.records), "injection turned on")
    bench.check(not any(record.outputs["clk_en"] for record in bench.records), "clk_en asserted")
    bench.check(bench.last.outputs["band"] == band, f"band {bench.last.outputs['band']}, expected {band}")
    return f"CAL_FAIL at cycle {cycles} with band {bench.last.outputs['band']}, lock never asserted"


@cocotb.test()
async def cal_fail_slow(dut):
    await run_case("cal_fail_slow", lambda dut, benches: cal_fail(dut, benches, 3.0e9, 16, 0), dut)


@cocotb.test()
async def cal_fail_fast(dut):
    await run_case("cal_fail_fast", lambda dut, benches: cal_fail(dut, benches, 9.0e9, 12, 127), dut)


# relock after a frequency step

async def relock(dut, benches, factor, limit):
    params = TRIMMED
    bench = await new_bench(dut, benches, params)
    cycles = await calibrate(bench, 16)
    if not bench.check(cycles is not None, "LOCKED not reached within 1500 cycles"):
        return bench, None, None
    await bench.run(100)

    before = bench.last
    step = len(bench.records)
    bench.plant.params = replace(params, f_fast=params.f_fast * factor)

    def relocked(b):
        return RELOCK in visits(b, step) and b.last.state == LOCKED and b.last.lock

    cycles = await bench.run(limit, until=relocked)
    bench.check(cycles is not None, f"not locked again within {limit} cycles of the step")
    await bench.run(64)
    return bench, before, step


async def relock_held(dut, benches):
    bench, before, step = await relock(dut, benches, 0.97, 800)
    if before is None:
        return ""
    after = bench.records[step:]
    relocking = [record for record in after if record.state == RELOCK]
    bench.check([STATE_NAMES[state] for state in visits(bench, step)] == ["LOCKED", "RELOCK", "LOCKED"],
                f"states after the step {[STATE_NAMES[state] for state in visits(bench, step)]}")
    bench.check(all(record.outputs["lf_preset"] == 0 for record in relocking), "lf_preset asserted in RELOCK")
    bench.check(all(record.outputs["band"] == before.outputs["band"] for record in after), "band moved")
    bench.check(all(record.outputs["trim"] == before.outputs["trim"] for record in after), "trim moved")

    entry = relocking[0].cycle if relocking else step
    idle = []
    for record in bench.records[entry:]:
        if record.outputs["cp_en"]:
            break
        idle.append(record.vctrl)
    drift = max(idle) - min(idle) if idle else 0.0
    bench.check(drift < 5e-3, f"vctrl moved {drift * 1e3:.1f} mV with the pump off in RELOCK")

    count = await bench.read(LOLCNT)
    bench.check(count == 1, f"LOLCNT {count}, expected 1")
    bench.check(bench.last.lol == 1 or any(record.lol for record in bench.records[-5:]), "STATUS lol not set")
    relocked = bench.first(lambda record: record.state == LOCKED and record.lock, entry)
    time = relocked.cycle - step if relocked else None
    bench.check(time is not None and time * T_REF_PS * 1e-6 <= 2.0, f"relock took {time} cycles")
    return (f"step of -3 % at cycle {step}, RELOCK at cycle {entry}, lock again {time} cycles "
            f"({time * T_REF_PS * 1e-6:.2f} us) after the step, vctrl moved {drift * 1e3:.2f} mV with the pump off")


@cocotb.test()
async def relock_after_step(dut):
    await run_case("relock_after_step", relock_held, dut)


async def relock_band_steps(dut, benches):
    bench, before, step = await relock(dut, benches, 0.80, 2500)
    if before is None:
        return ""
    band = before.outputs["band"]
    relocking = [record.outputs["band"] for record in bench.records[step:] if record.state == RELOCK]
    # vctrl reaches its upper flag before the error bits drop lock, so RELOCK starts one code faster
    bench.check(sorted(set(relocking)) == [band - 2, band - 1], f"bands in RELOCK {sorted(set(relocking))}")
    path = [STATE_NAMES[state] for state in visits(bench, step)]
    bench.check(path[:4] == ["LOCKED", "RELOCK", "BAND", "LOCKING"], f"states after the step {path}")
    ideal = bench.plant.params.ideal_band(16)
    bench.check(bench.last.outputs["band"] == ideal, f"band {bench.last.outputs['band']}, expected {ideal}")
    return (f"band {band} stepped to {band - 1} on the range flag and to {band - 2} in RELOCK, then a search "
            f"to band {bench.last.outputs['band']} and lock")


@cocotb.test()
async def relock_beyond_two_codes(dut):
    await run_case("relock_beyond_two_codes", relock_band_steps, dut)


# band search

async def search(bench, ratio, limit=400):
    bench.write(CTRL, control_word(ratio))
    cycles = await bench.run(limit, until=lambda b: b.state not in (RESET, SEARCH))
    bench.check(cycles is not None, f"band search still running after {limit} cycles")
    return bench.last.outputs["band"]


def scramble_on_hold(rng):
    def hook(bench, outputs):
        if outputs["hold"] == 1 and bench.records and bench.records[-1].outputs["hold"] == 0:
            bench.plant.scramble(rng)
    return hook


async def band_random_phase(dut, benches):
    rng = np.random.default_rng(20)
    results = []
    for run in range(8):
        ratio = (16, 12)[run % 2]
        target = int(rng.integers(4, 124))
        fraction = rng.uniform(0.3, 0.7)
        f_fast = (1 + NOMINAL.band_step * (target + fraction)) * ratio * NOMINAL.f_ref
        params = replace(NOMINAL, f_fast=f_fast)
        bench = await new_bench(dut, benches, params, [scramble_on_hold(rng)])
        band = await search(bench, ratio)
        bench.check(band == params.ideal_band(ratio), f"run {run}: band {band}, expected {params.ideal_band(ratio)}")
        results.append(f"{band}")
    return f"8 searches from random states at every step ended at bands {', '.join(results)}, each the ideal"


@cocotb.test()
async def band_random_start(dut):
    await run_case("band_random_start", band_random_phase, dut)


async def fifteen_sixteen(dut, benches):
    details = []
    for name, ratio_of_periods, second in (("slow", 16 / 15, 32), ("fast", 15 / 16, 96)):
        f_fast = 16 * NOMINAL.band_period(64) * NOMINAL.f_fast / (ratio_of_periods * NOMINAL.t_ref)
        params = replace(NOMINAL, f_fast=f_fast)
        bench = await new_bench(dut, benches, params)
        band = await search(bench, 16)
        ideal = params.ideal_band(16)
        bench.check(band == ideal, f"{name}: band {band}, expected {ideal}")

        launch = round(bench.plant.launches[0].time / params.t_ref)
        readings = bench.records[launch + 1:launch + 17]
        ups = "".join(str(record.err_up) for record in readings)
        dns = "".join(str(record.err_dn) for record in readings)
        if name == "slow":
            bench.check(ups == "1" * 15 + "0", f"slow: first step read err_up {ups}")
        else:
            bench.check(dns.count("1") >= 12 and "1" not in ups, f"fast: first step read err_dn {dns}, err_up {ups}")
        trials = [record.outputs["band"] for record in bench.records if record.outputs["hold"]]
        codes = list(dict.fromkeys(trials))
        bench.check(len(codes) > 1 and codes[1] == second, f"{name}: second trial band {codes[1:2]}, expected {second}")
        details.append(f"{name} ring read err_up {ups} err_dn {dns} at band 64 and ended at band {band}")
    return "; ".join(details)


@cocotb.test()
async def band_fifteen_sixteen(dut):
    await run_case("band_fifteen_sixteen", fifteen_sixteen, dut)


async def band_edges(dut, benches):
    details = []
    for band, steps in ((0, 8), (126, 7)):
        f_fast = (1 + NOMINAL.band_step * (band + 0.5)) * 16 * NOMINAL.f_ref
        params = replace(NOMINAL, f_fast=f_fast)
        bench = await new_bench(dut, benches, params)
        found = await search(bench, 16)
        bench.check(found == band == params.ideal_band(16), f"band {found}, expected {band}")
        bench.check(bench.last.state == LOCKING, f"state {STATE_NAMES[bench.last.state]} after the search")
        bench.check(len(bench.plant.launches) == steps, f"{len(bench.plant.launches)} band steps, expected {steps}")
        details.append(f"band {found} after {len(bench.plant.launches)} steps")
    return ", ".join(details) + ", both without CAL_FAIL"


@cocotb.test()
async def band_at_the_ends(dut):
    await run_case("band_at_the_ends", band_edges, dut)


# launch order

async def launch_order(dut, benches):
    params = replace(TRIMMED, f_fast=7.0e9)
    bench = await new_bench(dut, benches, params)
    cycles = await calibrate(bench, 12)
    bench.check(cycles is not None, "LOCKED not reached within 1500 cycles")
    launches = [round(launch.time / params.t_ref) for launch in bench.plant.launches]
    bench.check(len(launches) >= 8, f"{len(launches)} launches")
    for cycle in launches:
        record = bench.records[cycle]
        bench.check(record.outputs["pfd_rst"] == 1 and bench.records[cycle - 1].pfd_rst_late == 1,
                    f"pfd_rst low at the launch of cycle {cycle}")
        bench.check(record.pfd_rst_late == 0, f"pfd_rst not released in the launch cycle {cycle}")
    first = bench.records[launches[0] + 1:launches[0] + 17]
    bench.check(all(record.err_dn and not record.err_up for record in first),
                "the first step, 29 % fast, did not read fast in all 16 cycles")
    return (f"{len(launches)} launches, each with pfd_rst high through the launching edge and released "
            f"half a cycle later, ahead of the first fbg edge")


@cocotb.test()
async def launch_pfd_reset(dut):
    await run_case("launch_pfd_reset", launch_order, dut)


# locking time-out

async def locking_timeout(dut, benches):
    def lose_edges(bench):
        outputs = bench.last.outputs
        if outputs["inj_en"] and outputs["div_rst_n"] and bench.cycle % 32 == 0:
            bench.plant.lose_fbg()

    bench = await new_bench(dut, benches, TRIMMED)
    bench.watchers.append(lose_edges)
    bench.write(CTRL, control_word(16))
    cycles = await bench.run(3000, until=lambda b: b.state == CAL_FAIL)
    bench.check(cycles is not None, "CAL_FAIL not reached within 3000 cycles")
    path = [STATE_NAMES[state] for state in visits(bench)]
    bench.check(path == ["RESET", "BAND", "LOCKING", "BAND", "LOCKING", "BAND", "LOCKING", "CAL_FAIL"],
                f"states {path}")
    lengths = []
    run_length = 0
    for record in bench.records:
        if record.state == LOCKING:
            run_length += 1
        elif run_length:
            lengths.append(run_length)
            run_length = 0
    bench.check(lengths == [256, 256, 256], f"LOCKING lasted {lengths} cycles")
    bench.check(not any(record.lock for record in bench.records), "lock asserted")
    bench.check(bench.last.cal_fail == 1, "STATUS cal_fail not set")
    return f"LOCKING timed out after {', '.join(map(str, lengths))} cycles, back to BAND twice, then CAL_FAIL"


@cocotb.test()
async def locking_time_out(dut):
    await run_case("locking_time_out", locking_timeout, dut)


def pfd_clears(bench, start):
    return [record.cycle for record in bench.records[start:]
            if record.pfd_rst_late and record.outputs["div_rst_n"] and record.outputs["inj_en"]]


def check_clear(bench, start, where):
    clears = pfd_clears(bench, start)
    if not bench.check(clears, f"no PFD clear in {where}"):
        return None
    latched = [record for record in bench.records[start:clears[0]]
               if record.err_up and record.phase_error is not None and record.phase_error < -50e-12]
    bench.check(latched, f"the lost edges did not latch the PFD in {where}")
    after = bench.records[clears[0] + 1:clears[0] + 4]
    bench.check(all(record.err_dn and not record.err_up for record in after),
                f"the PFD did not read the fast ring as fast after the clear in {where}")
    return clears[0]


async def lost_edges(dut, benches):
    locking = await new_bench(dut, benches, TRIMMED)
    locking.write(BAND, TRIMMED.ideal_band(16))
    locking.write(CTRL, control_word(16, BAND_FORCE | TRIM_FORCE))
    launched = await locking.run(100, until=lambda b: b.state == LOCKING and len(b.plant.launches) == 1)
    await locking.run(40)
    start = len(locking.records)
    locking.plant.lose_fbg(2)
    cycles = await locking.run(1000, until=lambda b: b.state == LOCKED)
    locking.check(cycles is not None and launched is not None, "LOCKED not reached after edges lost in LOCKING")
    path = [STATE_NAMES[state] for state in visits(locking)]
    locking.check(path == ["RESET", "LOCKING", "LOCKED"] and len(locking.plant.launches) == 1,
                  f"states {path} with {len(locking.plant.launches)} launches, expected no time-out")
    first_clear = check_clear(locking, start, "LOCKING")
    locking_start = start

    bench = await locked_bench(dut, benches, TRIMMED)
    start = len(bench.records)
    bench.plant.lose_fbg(2)

    def relocked(b):
        return len(b.records) > start + 20 and b.last.state == LOCKED and b.last.lock

    relock_cycles = await bench.run(1500, until=relocked)
    bench.check(relock_cycles is not None, "not locked again within 1500 cycles of edges lost in LOCKED")
    second_clear = check_clear(bench, start, "LOCKED")
    await bench.run(100)
    bench.check(bench.plant.locked, "plant not in lock at the end")
    first = None if first_clear is None else first_clear - locking_start
    second = None if second_clear is None else second_clear - start
    return (f"two fbg edges lost in LOCKING latched the PFD on UP with the ring fast, cleared {first} cycles "
            f"later, LOCKED without a time-out; lost in LOCKED, cleared after {second} cycles, lock again "
            f"after {relock_cycles} cycles")


@cocotb.test()
async def lost_fbg_edges(dut):
    await run_case("lost_fbg_edges", lost_edges, dut)


# spine clock, loss of lock on the fast side and n16

async def clock_force(dut, benches):
    forced = await new_bench(dut, benches, TRIMMED)
    cycles = await calibrate(forced, 16, TRIMMED.ideal_band(16), CLK_FORCE)
    forced.check(cycles is not None, "LOCKED not reached with clk_force")
    outside = [record for record in forced.records[4:] if record.state != LOCKED]
    forced.check(outside and all(record.outputs["clk_en"] for record in outside), "clk_en low outside LOCKED with clk_force")
    forced.write(CTRL, control_word(16, BAND_FORCE))
    await forced.run(20)
    forced.check(forced.last.outputs["clk_en"] == 1, "clk_en low in LOCKED after clk_force was cleared")
    forced.write(CTRL, control_word(16, BAND_FORCE | CLK_FORCE) & ~ENABLE)
    await forced.run(10)
    forced.check(forced.last.state == RESET and forced.last.outputs["clk_en"] == 1, "clk_en low in RESET with clk_force")

    plain = await new_bench(dut, benches, TRIMMED)
    cycles = await calibrate(plain, 16, TRIMMED.ideal_band(16))
    plain.check(cycles is not None, "LOCKED not reached")
    plain.check(all(record.outputs["clk_en"] == int(record.state == LOCKED) for record in plain.records[1:]),
                "clk_en differs from LOCKED without clk_force")
    return f"clk_en high in {len(outside)} cycles outside LOCKED with clk_force, and only in LOCKED without it"


@cocotb.test()
async def clk_force(dut):
    await run_case("clk_force", clock_force, dut)


async def lol_fast(dut, benches):
    bench = await locked_bench(dut, benches, TRIMMED)
    start = len(bench.records)
    bench.plant.params = replace(bench.plant.params, f_fast=bench.plant.params.f_fast * 1.04)
    cycles = await bench.run(300, until=lambda b: b.state == RELOCK)
    if not bench.check(cycles is not None, "no loss of lock within 300 cycles of a +4 % step"):
        return ""
    lost = len(bench.records) - 1
    window = bench.records[lost - 14:lost]
    bench.check(sum(record.err_dn for record in window) >= 8 and not any(record.err_up for record in window),
                "loss of lock not raised by err_dn readings")
    relocked = await bench.run(800, until=lambda b: b.state == LOCKED and b.last.lock)
    bench.check(relocked is not None, "not locked again within 800 cycles")
    count = await bench.read(LOLCNT)
    bench.check(count == 1, f"LOLCNT {count}, expected 1")
    await bench.run(2)
    bench.check(bench.last.lol == 1, "STATUS lol not set")
    return f"+4 % step, loss of lock from err_dn after {cycles} cycles, lock again {relocked} cycles later"


@cocotb.test()
async def lol_fast_side(dut):
    await run_case("lol_fast_side", lol_fast, dut)


async def n16_reset_only(dut, benches):
    bench = await locked_bench(dut, benches, TRIMMED)
    bench.write(CTRL, control_word(12, BAND_FORCE))
    await bench.run(100)
    bench.check(bench.last.outputs["n16"] == 1, "n16 followed CTRL outside RESET")
    bench.check(bench.last.state == LOCKED, "left LOCKED on a write of n16")
    bench.write(CTRL, control_word(12, BAND_FORCE) & ~ENABLE)
    bench.write(BAND, TRIMMED.ideal_band(12))
    await bench.run(10)
    bench.check(bench.last.state == RESET and bench.last.outputs["n16"] == 0, "n16 not taken in RESET")
    bench.write(CTRL, control_word(12, BAND_FORCE))
    cycles = await bench.run(1500, until=lambda b: b.state == LOCKED)
    bench.check(cycles is not None, "LOCKED not reached at ratio 12 after the change")
    return f"n16 held through 100 cycles of LOCKED, taken in RESET, LOCKED at ratio 12 after {cycles} cycles"


@cocotb.test()
async def n16_in_reset(dut):
    await run_case("n16_in_reset", n16_reset_only, dut)


# temperature ramp through the end of the fine range

RAMP_CYCLES = 50000
RAMP_SPAN = 0.16


async def ramp_through_range(dut, benches):
    details = []
    for name, direction in (("cold to hot", 1), ("hot to cold", -1)):
        def frequency(elapsed):
            period = 1 + RAMP_SPAN * elapsed if direction > 0 else (1 + RAMP_SPAN * (1 - elapsed))
            return TRIMMED.f_fast / period

        params = replace(TRIMMED, f_fast=frequency(0))
        bench = await new_bench(dut, benches, params)
        cycles = await calibrate(bench, 16, params.ideal_band(16))
        if not bench.check(cycles is not None, f"{name}: LOCKED not reached from the preset band"):
            continue

        # the band is free once locked, so that the range flag may step it
        bench.write(CTRL, control_word(16))
        await bench.run(100)
        start = len(bench.records)
        band = bench.last.outputs["band"]
        origin = bench.cycle

        def drift(bench, outputs):
            elapsed = min(bench.cycle - origin, RAMP_CYCLES) / RAMP_CYCLES
            bench.plant.params = replace(params, f_fast=frequency(elapsed))

        bench.before_step.append(drift)
        await bench.run(RAMP_CYCLES + 500)

        after = bench.records[start:]
        locked = [record for record in after if record.lock and record.offset is not None]
        worst = max((abs(record.offset) for record in locked), default=None)
        bench.check(worst is not None and worst <= 5e-12,
                    f"{name}: natural offset {None if worst is None else round(worst * 1e12, 2)} ps with lock asserted")
        path = visits(bench, start)
        entries = sum(state == RELOCK for state in path)
        bench.check(entries >= 4, f"{name}: {entries} relocks over a ramp of {RAMP_SPAN * 100:.0f} %")
        bench.check(SEARCH not in path, f"{name}: the band search ran during the ramp")
        flags = [record for record in after if (record.vctrl_high if direction > 0 else record.vctrl_low)]
        bench.check(flags, f"{name}: the range flag never rose")

        longest = run_length = 0
        for record in after:
            run_length = run_length + 1 if record.state == RELOCK else 0
            longest = max(longest, run_length)
        final = bench.last
        bench.check(final.state == LOCKED and final.lock == 1, f"{name}: not locked at the end of the ramp")
        bench.check(final.offset is not None and abs(final.offset) <= 5e-12, f"{name}: plant not in lock at the end")
        moved = final.outputs["band"] - band
        bench.check(moved * direction < 0, f"{name}: band moved from {band} by {moved}")
        details.append(f"{name}: {entries} relocks, band {band} to {final.outputs['band']}, longest RELOCK "
                       f"{longest} cycles, worst offset with lock asserted {worst * 1e12:.2f} ps")
    return (f"ring period moved {RAMP_SPAN * 100:.0f} % over {RAMP_CYCLES * T_REF_PS * 1e-6:.0f} us; "
            + "; ".join(details))


@cocotb.test()
async def temperature_ramp(dut):
    await run_case("temperature_ramp", ramp_through_range, dut)


async def flag_during_trim(dut, benches):
    bench = await new_bench(dut, benches, TRIMMED)
    bench.write(BAND, TRIMMED.ideal_band(16))
    bench.write(CTRL, control_word(16, BAND_FORCE))
    cycles = await bench.run(1500, until=lambda b: b.state == TRIMMING)
    if not bench.check(cycles is not None, "TRIM not reached"):
        return ""

    # the upper flag is forced at the logic's input from TRIM until the sequencer has left it, so that
    # lock is lost in TRIM and cannot return before LOCKED
    start = len(bench.records)

    def force_flag(b):
        if b.state == TRIMMING or all(record.state == TRIMMING for record in b.records[-3:]):
            b.dut.vctrl_high.value = 1

    bench.watchers.append(force_flag)
    await bench.run(12)
    bench.check(bench.last.state == TRIMMING and not bench.last.lock, "lock not dropped by the flag in TRIM")

    relocked = await bench.run(2000, until=lambda b: RELOCK in visits(b, start) and b.state == LOCKED and b.last.lock)
    bench.check(relocked is not None, "not locked again within 2000 cycles of the flag")
    path = [STATE_NAMES[state] for state in visits(bench, start)]
    bench.check(path == ["TRIM", "LOCKED", "RELOCK", "LOCKED"], f"states after the flag {path}")
    unlocked = [record for record in bench.records[start:] if record.state == LOCKED and not record.lock]
    bench.check(len(unlocked) <= 4, f"{len(unlocked)} cycles in LOCKED without lock")
    count = await bench.read(LOLCNT)
    bench.check(count == 1, f"LOLCNT {count}, expected 1")
    return (f"flag through TRIM dropped lock, {len(unlocked)} cycles in LOCKED without lock, then RELOCK and "
            f"lock again {relocked} cycles after the flag rose")


@cocotb.test()
async def flag_in_trim(dut):
    await run_case("flag_in_trim", flag_during_trim, dut)


# reset at random points

@cocotb.test()
async def reset_test(dut):
    rng = random.Random(11)
    bench = Bench(dut, TRIMMED)
    await bench.start()
    bench.unknown = 0
    resets = 0
    wrong = []

    async def drive_resets():
        nonlocal resets
        parked = {"hold": 1, "div_rst_n": 0, "inj_en": 0, "cp_en": 0, "lf_preset": 1, "clk_en": 0}
        while True:
            await Timer(rng.randint(20, 600) * T_REF_PS + rng.randint(1, T_REF_PS - 1), unit="ps")
            dut.rst_n.value = 0
            resets += 1
            await Timer(1, unit="ps")
            if any(value_now(getattr(dut, name)) != level for name, level in parked.items()):
                wrong.append(bench.cycle)
            await Timer(rng.randint(1, 3 * T_REF_PS), unit="ps")
            dut.rst_n.value = 1

    cocotb.start_soon(drive_resets())
    words = [control_word(16), control_word(12), control_word(16, CLK_FORCE), control_word(16, BAND_FORCE),
             control_word(16, BAND_FORCE | TRIM_FORCE), 0]
    for _ in range(60):
        bench.write(rng.choice([CTRL, CTRL, BAND, TRIM]), rng.randint(0, 255))
        bench.write(CTRL, rng.choice(words))
        for _ in range(rng.randint(10, 120)):
            if rng.random() < 0.1:
                bench.bus.append((rng.randint(0, 7), None))
            await bench.step()

    unknown = bench.unknown
    failures = []
    if resets < 5:
        failures.append(f"only {resets} resets")
    if wrong:
        failures.append(f"outputs not parked in reset at cycles {wrong[:5]}")
    report("reset", not failures, "; ".join(failures) if failures else
           f"{resets} resets at random points over {bench.cycle} cycles", unknown_outputs=unknown)
    assert not failures and unknown == 0


def value_now(handle):
    text = str(handle.value)
    return int(text) if text in ("0", "1") else None


# relock time for the model bench

@cocotb.test()
async def relock_time(dut):
    job = json.loads(open(os.environ["BULRUSH_LOGIC_JOB"]).read())
    fields = job["params"]
    fields["band_weights"] = tuple(fields["band_weights"])
    params = Parameters(**fields)
    ratio = job["ratio"]
    band = job["band"] if job["band"] is not None else params.ideal_band(ratio)
    trim = job["trim"] if job["trim"] is not None else params.ideal_trim()
    within, hold = job["within"], job["hold"]
    bench = Bench(dut, params)
    await bench.start()
    bench.write(BAND, band)
    bench.write(TRIM, trim)
    bench.write(CTRL, control_word(ratio, BAND_FORCE | TRIM_FORCE))
    await bench.run(3)

    # relocked: lock asserted and the natural offset within the lock row's bound, held for hold cycles
    def settled_from(b, first):
        run = 0
        for index in range(first, len(b.records)):
            record = b.records[index]
            good = record.lock == 1 and record.offset is not None and abs(record.offset) <= within
            run = run + 1 if good else 0
            if run == hold:
                return index - hold + 1
        return None

    first = len(bench.records)
    start = bench.cycle
    cycles = await bench.run(job["max_cycles"], until=lambda b: settled_from(b, first) is not None)
    if cycles is not None:
        cycles = bench.records[settled_from(bench, first)].cycle - start
    if cycles is not None and job["after"] is not None:
        fields = job["after"]
        fields["band_weights"] = tuple(fields["band_weights"])
        # the band is free once locked, as after the searches, so that RELOCK may step it
        bench.write(CTRL, control_word(ratio, TRIM_FORCE))
        await bench.run(4)
        step = len(bench.records)
        bench.plant.params = Parameters(**fields)
        start = bench.cycle

        def relocked(b):
            entry = next((index for index in range(step, len(b.records)) if b.records[index].state == RELOCK), None)
            return entry is not None and settled_from(b, entry) is not None

        cycles = await bench.run(job["max_cycles"], until=relocked)
        if cycles is not None:
            entry = next(index for index in range(step, len(bench.records)) if bench.records[index].state == RELOCK)
            cycles = bench.records[settled_from(bench, entry)].cycle - start
    bench.finish()
    result = {"cycles": cycles, "band": band, "trim": trim, "failures": bench.failures}
    with open(job["result"], "w") as out:
        out.write(json.dumps(result))

