import math
import threading
import time

import numpy as np
import pytest

from bulrush import spice

DIVIDER = """divider with pulse
vin in 0 pulse(0 1 1n 20p 20p 2n 5n)
r1 in out 1k
r2 out 0 1k
c1 out 0 1p
.meas tran vout_max_v max v(out)
.meas tran delay_s trig v(in) val=0.5 rise=1 targ v(out) val=0.25 rise=1
.control
set wr_singlescale
set wr_vecnames
tran 1p 4n
wrdata divider.dat v(in) v(out)
.endc
.end
"""

# the divider's Thevenin source is 0.5 V behind 500 ohm into 1 pF
TAU = 500 * 1e-12
RAMP_MIDDLE = 1e-9 + 10e-12


@pytest.fixture
def userinit(tmp_path, monkeypatch):
    folder = tmp_path / "init"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    return folder


def deck_with(lines):
    return ("faulty deck\nvin in 0 pulse(0 1 1n 20p 20p 2n 5n)\nr1 in out 1k\n"
            + lines + "\n.tran 1p 2n\n.end\n")


# header

def test_header_includes_both_files(tmp_path, monkeypatch):
    models = tmp_path / "header.spi"
    cells = tmp_path / "cells.spi"
    models.write_text("* models\n")
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(models))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    assert spice.header().splitlines() == [f'.include "{models.resolve()}"',
                                          f'.include "{cells.resolve()}"']


@pytest.mark.parametrize("unset", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_header_unset_raises(tmp_path, monkeypatch, unset):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{variable}.spi"
        path.write_text("*\n")
        monkeypatch.setenv(variable, str(path))
    monkeypatch.delenv(unset)
    with pytest.raises(spice.SimulationError, match=unset):
        spice.header()


def test_header_missing_file_raises(tmp_path, monkeypatch):
    models = tmp_path / "header.spi"
    models.write_text("*\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(models))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spi"))
    with pytest.raises(spice.SimulationError, match="not a file"):
        spice.header()


# run

def test_run_divider(tmp_path, userinit):
    log = spice.run(DIVIDER, tmp_path / "run", "divider")
    assert log == tmp_path / "run" / "divider.log"
    assert (tmp_path / "run" / "divider.sp").read_text() == DIVIDER
    figures = spice.measures(log.read_text(), ["vout_max_v", "delay_s"])
    assert figures["delay_s"] == pytest.approx(TAU * math.log(2), abs=0.5e-12)
    expected_max = 0.5 * (1 - math.exp(-(3.02e-9 - RAMP_MIDDLE) / TAU))
    assert figures["vout_max_v"] == pytest.approx(expected_max, abs=1e-3)

    waves = spice.read_wrdata(tmp_path / "run" / "divider.dat")
    assert list(waves) == ["time", "v(in)", "v(out)"]
    time = waves["time"]
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(4e-9)
    settled = np.interp(3e-9, time, waves["v(out)"])
    assert settled == pytest.approx(0.5 * (1 - math.exp(-(3e-9 - RAMP_MIDDLE) / TAU)), abs=1e-3)
    assert np.interp(2e-9, time, waves["v(in)"]) == pytest.approx(1.0)


@pytest.mark.parametrize("lines, form", [
    ("x1 in out nosuch", "unknown subckt"),
    (".include /nonexistent/nokit.sp", "include file"),
    ("x1 in out sub\n.subckt sub a b c\nr1 a b 1k\n.ends", "Too few parameters"),
    ("r2 out 0 {nothere}", "Undefined parameter"),
])
def test_run_faulty_deck_raises(tmp_path, userinit, lines, form):
    with pytest.raises(spice.SimulationError, match=form):
        spice.run(deck_with(lines), tmp_path, "faulty")


def test_run_error_with_exit_code_zero_raises(tmp_path, userinit):
    # a .meas that fails prints an Error line and ngspice still exits 0
    deck = deck_with("r2 out 0 1k\n.meas tran never when v(out)=3")
    with pytest.raises(spice.SimulationError, match="exit code 0"):
        spice.run(deck, tmp_path, "failed_meas")


def test_run_without_ngspice_raises(tmp_path, userinit, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="ngspice"):
        spice.run(DIVIDER, tmp_path, "divider")


# a deck that runs for minutes: 1 fs steps over 1 us
ENDLESS = """endless divider
vin in 0 pulse(0 1 1n 20p 20p 2n 5n)
r1 in out 1k
c1 out 0 1p
.control
tran 1f 1u 0 1f
.endc
.end
"""


def test_stop_all_kills_a_running_deck_and_refuses_new_ones(tmp_path, userinit, monkeypatch):
    monkeypatch.setattr(spice, "_stopped", [])
    errors = []

    def endless():
        try:
            spice.run(ENDLESS, tmp_path, "endless")
        except spice.SimulationError as error:
            errors.append(str(error))

    worker = threading.Thread(target=endless)
    worker.start()
    for _ in range(1000):
        if spice._live:
            break
        time.sleep(0.01)
    assert spice._live, "ngspice never started"
    spice.stop_all("the twin run failed")
    worker.join(60)
    assert not worker.is_alive()
    assert len(errors) == 1 and "stopped, the twin run failed" in errors[0]
    with pytest.raises(spice.SimulationError, match="not started, the twin run failed"):
        spice.run(DIVIDER, tmp_path, "divider")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"x\"",
    "tran simulation(s) aborted",
    "Error: no such vector v(nope)",
    "probe: no such command available in ngspice",
    "Unable to open file nokit.lib",
    "Too many parameters for subcircuit type \"sub\" (instance: xx1)",
    "ERROR: fatal error in ngspice, exit(1)",
    "Warning: singular matrix: check node out\nerror: could not find a valid modelname",
])
def test_failure_lines_forms(line):
    assert spice.failure_lines("Circuit: x\n" + line + "\ndelay_ps = 1.0\n")


def test_failure_lines_clean_log():
    text = "Note: No compatibility mode selected!\nerr_up_ps = 3.0\nerror_ps = 1.0\n"
    assert spice.failure_lines(text) == []


# read_wrdata

def write(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    return path


def test_read_wrdata_columns(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1e-3 2\n 1e-12 -4.5e-1 3\n")
    waves = spice.read_wrdata(path)
    assert list(waves) == ["time", "v(a)", "v(b)"]
    np.testing.assert_array_equal(waves["time"], [0, 1e-12])
    np.testing.assert_array_equal(waves["v(a)"], [1e-3, -0.45])
    np.testing.assert_array_equal(waves["v(b)"], [2, 3])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(a)\n", "no data rows"),
    ("time v(a)\n0 1\n1e-12 2 3\n", "3 columns"),
    ("time v(a)\n0 1\n1e-12\n", "1 columns"),
    ("time v(a)\n0 1\n1e-12 0.5x\n", "not a number"),
    ("time v(a)\n0 1\n1e-12 nan\n", "not a finite number"),
    ("0 1\n1e-12 2\n", "column names"),
    ("time time\n0 1\n", "repeated"),
])
def test_read_wrdata_garbled_raises(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        spice.read_wrdata(write(tmp_path, text))


def test_read_wrdata_missing_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.read_wrdata(tmp_path / "absent.dat")


# measures

LOG = """  Measurements for Transient Analysis

delay_ps            =  3.466068e+02 targ=  1.356607e-09 trig=  1.010000e-09
Vmax_V              =  4.910486e-01 at=  1.302030e-08
dps                 =   failed
"""


def test_measures_reads_values():
    assert spice.measures(LOG, ["delay_ps", "vmax_v"]) == {"delay_ps": 346.6068,
                                                           "vmax_v": 0.4910486}


@pytest.mark.parametrize("name, message", [("dps", "failed"), ("skew_ps", "not in the log")])
def test_measures_failed_or_missing_raises(name, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.measures(LOG, ["delay_ps", name])


def test_measures_garbled_raises():
    with pytest.raises(spice.SimulationError):
        spice.measures("delay_ps = 3.4e+0x\n", ["delay_ps"])


def test_measures_conflicting_repeats_raise():
    with pytest.raises(spice.SimulationError, match="different"):
        spice.measures("delay_ps = 1.0\ndelay_ps = 2.0\n", ["delay_ps"])
    with pytest.raises(spice.SimulationError, match="failed"):
        spice.measures("delay_ps = 1.0\ndelay_ps = failed\n", ["delay_ps"])


def concurrency_under(limit, runs, monkeypatch, tmp_path):
    import threading
    import time
    from concurrent.futures import ThreadPoolExecutor

    spice.limit_runs(limit)
    lock = threading.Lock()
    state = {"now": 0, "most": 0}

    def held(deck, log, folder):
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(0.05)
        with lock:
            state["now"] -= 1
        return log

    monkeypatch.setattr(spice, "_run_in_slot", held)
    with ThreadPoolExecutor(max_workers=runs) as pool:
        list(pool.map(lambda k: spice.run("* deck\n", tmp_path, f"deck{k}"), range(runs)))
    return state["most"]


def test_limit_runs_caps_simultaneous_runs(monkeypatch, tmp_path):
    try:
        assert concurrency_under(2, 6, monkeypatch, tmp_path) == 2
        assert concurrency_under(3, 6, monkeypatch, tmp_path) == 3
    finally:
        spice.limit_runs(64)


def test_limit_runs_needs_a_whole_positive_count():
    for count in (0, -1, 1.5):
        with pytest.raises(ValueError):
            spice.limit_runs(count)


def test_ngspice_runs_in_batch_mode_with_its_log():
    assert spice.command("a.sp", "a.log") == ["ngspice", "-b", "a.sp", "-o", "a.log"]


def test_stopped_on_step_tells_a_step_stop_from_other_failures():
    stop = spice.SimulationError('x.sp: ngspice failed\ndoAnalyses: TRAN:  Timestep too small; time = 1.1e-08')
    assert spice.stopped_on_step(stop)
    assert not spice.stopped_on_step(spice.SimulationError("x.sp: ngspice failed\nError: unknown subckt"))
