import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ourif import logic_bench as bench  # noqa: E402
from ourif.codes import lsb_volts  # noqa: E402

LSB = lsb_volts(1.0)

# Planted slips that the bench must catch, each applied to a copy of the RTL.
CASES = ["select_one_clock_late", "iso_swapped", "bit_weight", "dvalid_one_frame_early"]


# EXPECTATIONS

def test_frame_modes_take_test_at_the_clock_15_edge():
    test = np.zeros((bench.FRAMES + 1) * bench.SLOTS, dtype=int)
    test[bench.SLOTS + 14:] = 1         # set in clock 14 of frame 1, before its latching edge
    modes = bench.frame_modes(test)
    assert modes[:3] == [False, False, True]


def test_frame_zero_starts_after_three_clocks():
    assert bench.clock_start(0) == pytest.approx(bench.FIRST_RISE + 3 * bench.CLOCK)
    assert bench.clock_start(-3) == pytest.approx(bench.FIRST_RISE)


def test_first_codes_start_from_rest():
    level = np.zeros((bench.FRAMES + 1) * bench.SLOTS)
    level[:bench.SLOTS] = 48 * LSB
    modes = [False] * (bench.FRAMES + 1)
    codes = bench.expected_codes(level, modes, LSB)
    # CH at rest: the four banks leave 1/3, 5/9, 19/27 and 65/81 of the level
    assert codes[0] - 63.5 == pytest.approx(48 * (1 / 3 + 5 / 9 + 19 / 27 + 65 / 81) / 4)


def test_filter_code_after_test_mode_starts_from_rest(stimulus):
    level, test = stimulus
    modes = bench.frame_modes(test)
    first = bench.TEST_FRAMES[-1] + 1
    assert modes[first - 1] and not modes[first]
    alone = np.zeros_like(level)
    alone[first * bench.SLOTS:(first + 1) * bench.SLOTS] = level[first * bench.SLOTS:(first + 1) * bench.SLOTS]
    with_history = bench.expected_codes(level, modes, LSB)[first]
    assert with_history == pytest.approx(bench.expected_codes(alone, modes, LSB)[first])


def ideal_rows(level, test):
    modes = bench.frame_modes(test)
    ideal = bench.expected_codes(level, modes, LSB)
    rows = [(bench.clock_start(10), 0, False, "B")]
    for frame in range(1, bench.FRAMES + 1):
        source = frame - 1
        rows.append((bench.clock_start(frame * bench.SLOTS + 10), int(np.floor(ideal[source] + 0.5)),
                     True, "A" if source % 2 == 0 else "B"))
    return rows


@pytest.fixture(scope="module")
def stimulus():
    return bench.plan(LSB)


def test_ideal_codes_pass(stimulus):
    checks, failures = bench.check(ideal_rows(*stimulus), *stimulus, LSB)
    assert checks > 100 and failures == []


def test_code_two_lsb_off_fails(stimulus):
    rows = ideal_rows(*stimulus)
    time, code, valid, cdac = rows[30]
    rows[30] = (time, code + 2, valid, cdac)
    assert len(bench.check(rows, *stimulus, LSB)[1]) == 1


def test_dvalid_early_or_missing_and_swapped_cdac_fail(stimulus):
    rows = ideal_rows(*stimulus)
    rows[0] = rows[0][:2] + (True, rows[0][3])
    rows[5] = rows[5][:2] + (False, rows[5][3])
    rows[7] = rows[7][:3] + ("A" if rows[7][3] == "B" else "B",)
    failures = bench.check(rows, *stimulus, LSB)[1]
    assert any("frame 0: DVALID" in line for line in failures)
    assert any("frame 5: no DVALID" in line for line in failures)
    assert any("frame 7: code from CDAC" in line for line in failures)
    assert len(failures) == 3


def test_missing_lines_fail(stimulus):
    rows = ideal_rows(*stimulus)[:-3]
    assert bench.check(rows, *stimulus, LSB)[1]


def test_garbled_inputs_fail(tmp_path):
    codes = tmp_path / "codes.txt"
    codes.write_text("1.0e-7 64 1 A\n1.2e-7 sixty 1 B\n")
    with pytest.raises(ValueError):
        bench.read_codes(codes)
    parameters = tmp_path / "params.txt"
    parameters.write_text("vref_v 1.0\n")
    with pytest.raises(ValueError):
        bench.read_parameters(parameters)


# CONTROLLER AROUND THE MODEL

def run_copy(folder, patch=None):
    copy = folder / "project"
    for item in ["Makefile", "mk", "rtl", "ourif", "tests/cases"]:
        source = ROOT / item
        target = copy / item
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, target)
    (copy / "benches").mkdir()
    shutil.copy(ROOT / "benches/ourif_model_tb.sv", copy / "benches")
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=copy, check=True)
    subprocess.run(["make", "-s", "model"], cwd=copy, check=True, capture_output=True)
    result = subprocess.run([sys.executable, "-m", "ourif.logic_bench", "--folder", str(folder / "run")],
                            cwd=copy, check=True, capture_output=True, text=True)
    return int(re.search(r"^failures = (\d+)$", result.stdout, re.M).group(1)), result.stdout


def test_controller_passes_around_the_ideal_model(tmp_path):
    failures, text = run_copy(tmp_path)
    assert failures == 0, text


@pytest.mark.parametrize("case", CASES)
def test_planted_slip_is_caught(tmp_path, case):
    failures, text = run_copy(tmp_path, f"tests/cases/logic_{case}.patch")
    assert failures > 0, text
