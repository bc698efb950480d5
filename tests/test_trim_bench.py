import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "trim.sp"
PS = 1e-12
VDD = 0.7
EDGE = 10 * PS
CODES = list(range(64)) + [0, 1]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


SCALE = {"p": 1e-12, "n": 1e-9}


def bench_parts():
    """The bench's parameter lines and its control block, which hold every measurement. The settling
    cycles are cut to SETTLE, since nothing here needs to settle."""
    text = BENCH.read_text()
    parameters = [re.sub(r"settle=\d+", f"settle={SETTLE}", line) for line in text.splitlines()
                  if line.startswith((".param period", ".csparam"))]
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    return "\n".join(parameters), control


def timing():
    """period and first edge as the bench sets them."""
    line = next(line for line in BENCH.read_text().splitlines() if line.startswith(".param period"))
    values = dict(word.split("=") for word in line.split()[1:])

    def seconds(text):
        return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)

    return seconds(values["period"]), seconds(values["first"])


PERIOD, FIRST = timing()
SETTLE = 6


def ramp(points, start, level_from, level_to):
    points.append((start, level_from))
    points.append((start + EDGE, level_to))


def pwl(points):
    return " ".join(f"{time:.6g} {level:.4g}" for time, level in points)


def waveforms(delays, skip=None):
    """ref_in, ref_pd and ref_pdd as straight ramps, one rising edge each cycle, the delayed edge
    placed by the delay of the cycle's code."""
    reference, delayed = [(0, 0)], [(0, 0)]
    for cycle in range(SETTLE + len(delays)):
        rise = FIRST + cycle * PERIOD
        ramp(reference, rise, 0, VDD)
        ramp(reference, rise + PERIOD / 2, VDD, 0)
        code = cycle - SETTLE
        delay = delays[code] if code >= 0 else delays[0]
        if code != skip:
            ramp(delayed, rise + delay, 0, VDD)
            ramp(delayed, rise + PERIOD / 2, VDD, 0)
    return pwl(reference), pwl(delayed)


def run(tmp_path, delays, skip=None):
    parameters, control = bench_parts()
    reference, delayed = waveforms(delays, skip)
    deck = "\n".join([
        "trim bench measurements on known edges",
        f".param vdd={VDD}",
        parameters,
        f"vref_in ref_in 0 pwl({reference})",
        "eref_pd ref_pd 0 ref_in 0 1",
        f"vref_pdd ref_pdd 0 pwl({delayed})",
        "vsupply supply_node 0 0.7",
        "rbias supply_node ibias 70k",
        "vibias_meter ibias 0 0",
        control,
        ".end",
    ]) + "\n"
    (tmp_path / "trim.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for match in re.finditer(r"^(trim_\w+)\s*=\s*(\S+)", done.stdout, re.M):
        figures[match[1]] = float(match[2])
    return figures, done.stdout + done.stderr


def code_delays(lsb, base=40 * PS):
    return [base + code * lsb for code in CODES]


def test_known_step_and_range(tmp_path):
    figures, log = run(tmp_path, code_delays(0.7 * PS))
    assert "Error" not in log
    assert figures["trim_lsb_ps"] == pytest.approx(0.7, abs=0.01)
    assert figures["trim_lo_ps"] == pytest.approx(-22.4, abs=0.05)
    assert figures["trim_hi_ps"] == pytest.approx(21.7, abs=0.05)
    assert figures["trim_mid_ps"] == pytest.approx(40 + 32 * 0.7, abs=0.05)
    assert figures["trim_step_min_ps"] == pytest.approx(0.7, abs=0.02)
    assert figures["trim_repeat_ps"] == pytest.approx(0, abs=0.02)
    assert figures["trim_edge_ps"] == pytest.approx(6, abs=0.05)
    assert figures["trim_ibias_ua"] == pytest.approx(10, rel=0.01)


def test_double_step_reads_double(tmp_path):
    figures, _ = run(tmp_path, code_delays(1.4 * PS))
    assert figures["trim_lsb_ps"] == pytest.approx(1.4, abs=0.01)
    assert figures["trim_hi_ps"] == pytest.approx(43.4, abs=0.05)


def test_falling_line_reads_negative(tmp_path):
    figures, _ = run(tmp_path, code_delays(-0.5 * PS, base=80 * PS))
    assert figures["trim_lsb_ps"] == pytest.approx(-0.5, abs=0.01)
    assert figures["trim_lo_ps"] > 0


@pytest.mark.parametrize("swapped", [(10, 11), (62, 63)])
def test_swapped_codes_break_monotonicity(tmp_path, swapped):
    delays = code_delays(0.7 * PS)
    low, high = swapped
    delays[low], delays[high] = delays[high], delays[low]
    figures, _ = run(tmp_path, delays)
    assert figures["trim_step_min_ps"] == pytest.approx(-0.7, abs=0.02)
    assert figures["trim_step_max_ps"] == pytest.approx(1.4, abs=0.02)


def test_repeat_of_a_code_that_moved(tmp_path):
    delays = code_delays(0.7 * PS)
    delays[65] += 0.3 * PS
    figures, _ = run(tmp_path, delays)
    assert figures["trim_repeat_ps"] == pytest.approx(0.3, abs=0.02)


@pytest.mark.parametrize("skip", [0, 40, 65])
def test_missing_edge_fails(tmp_path, skip):
    _, log = run(tmp_path, code_delays(0.7 * PS), skip=skip)
    assert re.search(r"^Error: \d+ of 66 trim edges not measured", log, re.M)
