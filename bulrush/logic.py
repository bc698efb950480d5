import dataclasses
import json
import math
import os
import shutil
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "logic"
TOP = "bc_ctrl"
CASE_NAMES = ("lock_x16", "lock_x12", "lock_preset_x16", "lock_preset_x12", "trim_beyond_range", "cal_fail_slow",
              "cal_fail_fast", "relock_after_step", "relock_beyond_two_codes", "band_random_start",
              "band_fifteen_sixteen", "band_at_the_ends", "launch_pfd_reset", "locking_time_out", "lost_fbg_edges",
              "clk_force", "lol_fast_side", "n16_in_reset", "temperature_ramp",
              "flag_in_trim")
T_REF = 4e-9
# relock ends when lock is asserted and the natural offset stays within the lock row's 5 ps
LOCK_BOUND = 5e-12
SETTLED_CYCLES = 32
FREQUENCY_STEP = 0.03


class LogicBenchError(RuntimeError):
    pass


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise LogicBenchError(f"no SystemVerilog sources in {RTL}")
    return files


def runner():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"missing tool: {tool}")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicBenchError(f"cocotb is not installed: {error}") from error
    return get_runner("icarus")


def simulate(folder, testcases, environment):
    """Builds bc_ctrl and runs the named cocotb tests in folder; returns {test: passed}."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    simulator = runner()
    build = folder / "sim_build"
    for path in (str(ROOT), str(CASES)):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        simulator.build(sources=sources(), hdl_toplevel=TOP, build_dir=build, build_args=["-g2012"],
                        timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        raise LogicBenchError(f"Icarus build failed ({error!r}); see {folder / 'build.log'}") from error

    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    try:
        simulator.test(test_module="cases", hdl_toplevel=TOP, build_dir=build, test_dir=folder, testcase=list(testcases),
                       extra_env=environment, results_xml=str(results), log_file=folder / "sim.log", seed=1)
    except (SystemExit, Exception) as error:
        raise LogicBenchError(f"simulation failed ({error!r}); see {folder / 'sim.log'}") from error
    return read_results(results, testcases)


def read_results(path, testcases):
    if not Path(path).is_file():
        raise LogicBenchError(f"cocotb wrote no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LogicBenchError(f"unreadable results file {path}: {error}") from error
    outcome = {}
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        outcome[case.get("name")] = not failed and not skipped
    missing = [name for name in testcases if name not in outcome]
    if missing:
        raise LogicBenchError(f"no result for {', '.join(missing)} in {path}")
    return outcome


def read_lines(path):
    lines = {}
    if Path(path).is_file():
        for text in Path(path).read_text().splitlines():
            try:
                entry = json.loads(text)
            except json.JSONDecodeError as error:
                raise LogicBenchError(f"garbled result line {text!r}: {error}") from error
            lines[entry["case"]] = entry
    return lines


def bench(folder):
    """Every case and the reset test; returns (failures, unknown_outputs, lines to print)."""
    folder = Path(folder).resolve()
    details = folder / "cases.jsonl"
    details.unlink(missing_ok=True)
    outcome = simulate(folder, (*CASE_NAMES, "reset_test"), {"BULRUSH_LOGIC_RESULTS": str(details)})
    lines = read_lines(details)

    printed = []
    failures = 0
    for name in (*CASE_NAMES, "reset"):
        entry = lines.get(name)
        passed = entry is not None and entry["passed"] and outcome["reset_test" if name == "reset" else name]
        failures += not passed
        detail = entry["detail"] if entry else "no result written"
        printed.append(f"case {name}: {'pass' if passed else 'MISS'}, {detail}")
    reset = lines.get("reset")
    if reset is None or "unknown_outputs" not in reset:
        raise LogicBenchError("the reset test wrote no count of unknown outputs")
    return failures, reset["unknown_outputs"], printed


def relock_us(params, ratio=16, band=None, trim=None, after=None, max_cycles=2000, folder=None,
              within=LOCK_BOUND, hold=SETTLED_CYCLES):
    """Relock time in microseconds: bc_ctrl in Icarus around the plant with params, band and trim preset
    (by default where the searches end), vctrl at vmid, from enable until lock is asserted and the natural
    offset stays within the bound for hold cycles; the time ends at the first of those cycles. With after,
    the plant takes the parameters after once that holds, and the time runs from that step through RELOCK
    to the same condition. Returns math.inf when it is not reached within max_cycles, and raises
    LogicBenchError when Icarus or cocotb fails."""
    if ratio not in (12, 16):
        raise ValueError(f"ratio must be 12 or 16, not {ratio!r}")
    folder = Path(folder or ROOT / "build" / "logic" / "relock").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    job = folder / "job.json"
    result = folder / "result.json"
    result.unlink(missing_ok=True)
    job.write_text(json.dumps({
        "params": dataclasses.asdict(params), "ratio": ratio, "band": band, "trim": trim,
        "after": None if after is None else dataclasses.asdict(after), "max_cycles": max_cycles,
        "within": within, "hold": hold, "result": str(result)}))
    outcome = simulate(folder, ["relock_time"], {"BULRUSH_LOGIC_JOB": str(job)})
    if not result.is_file():
        raise LogicBenchError(f"the relock run wrote no result; see {folder / 'sim.log'}")
    answer = json.loads(result.read_text())
    if not outcome["relock_time"] or answer["failures"]:
        raise LogicBenchError(f"the relock run failed its checks: {answer['failures']}")
    if answer["cycles"] is None:
        return math.inf
    return answer["cycles"] * params.t_ref * 1e6


def relock_starts(params, ratio=16):
    """The worst starts that the preset band leaves: one band step slow and one fast at vmid, and a
    frequency step of FREQUENCY_STEP either way once locked, each as (name, band, after)."""
    band = params.ideal_band(ratio)
    if band is None:
        raise ValueError(f"no band reaches x{ratio} with these parameters")
    starts = [("band_slow", min(band + 1, 127), None), ("band_fast", max(band - 1, 0), None)]
    for name, factor in (("step_slow", 1 - FREQUENCY_STEP), ("step_fast", 1 + FREQUENCY_STEP)):
        starts.append((name, None, dataclasses.replace(params, f_fast=params.f_fast * factor)))
    return starts


def worst_relock_us(params, ratio=16, folder=None, max_cycles=2000):
    """Relock from every start of relock_starts: the worst time, and each start's time by name."""
    folder = Path(folder or ROOT / "build" / "logic" / "relock")
    times = {name: relock_us(params, ratio=ratio, band=band, after=after, max_cycles=max_cycles, folder=folder / name)
             for name, band, after in relock_starts(params, ratio)}
    return max(times.values()), times


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    start = time.monotonic()
    try:
        failures, unknown, printed = bench(folder)
    except LogicBenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for line in printed:
        print(line)
    print(f"logic bench took {time.monotonic() - start:.0f} s")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
