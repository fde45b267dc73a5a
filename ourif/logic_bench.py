import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from .codes import CLOCK, lsb_volts
from .ideal import centre, filter_codes

ROOT = Path(__file__).resolve().parents[1]
HARNESS = ROOT / "build/model/ourif_model_tb"
PARAMETERS = ROOT / "tests/cases/logic_ideal_params.txt"

FIRST_RISE = 10.05e-9                   # mid-rail of the first CLK edge
PRE_FRAME_CLOCKS = 3                    # clocks 13 to 15 of the frame before frame 0
SLOTS = 16
TOLERANCE = 0.6                         # LSB from the centre of the ideal bin
SEED = 7
MAX_REPORTS = 20

# FRAME PLAN
# Filter mode from reset, a test-mode stretch, then filter mode again.
TEST_FRAMES = range(12, 20)
FRAMES = 34
TEST_CODES = [1, 126, 64, 63, 85, 42, 21, 106]


def clock_start(n):
    """Rising edge that starts clock n, counted from clock 0 of frame 0."""
    return FIRST_RISE + (PRE_FRAME_CLOCKS + n) * CLOCK


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected 'name value'")
        values[fields[0]] = float(fields[1])
    for name in ("d_s", "vref_v"):
        if name not in values:
            raise ValueError(f"{path}: no {name}")
    return values


# STIMULUS
# Levels change 2.5 ns after a rising edge, far from every sampling edge, so
# each sample is a level and not a point on a ramp.

def plan(lsb):
    """Level per clock and TEST per clock, for FRAMES + 1 frames."""
    clocks = (FRAMES + 1) * SLOTS
    # A new level every third clock steps at every clock of the frame within
    # three frames, so a slot that samples on a neighbour's edge moves a code.
    random = np.random.RandomState(SEED)
    level = np.repeat(random.uniform(-0.85, 0.85, clocks // 3 + 1), 3)[:clocks]
    for index, frame in enumerate(TEST_FRAMES):
        code = TEST_CODES[index % len(TEST_CODES)]
        level[frame * SLOTS + 2:(frame + 1) * SLOTS + 2] = (code - 64 + 0.5) * lsb

    # TEST moves in clock 7 of the frame before the first and after the last
    # test-mode frame, half a frame from any latching edge.
    test = np.zeros(clocks, dtype=int)
    test[(TEST_FRAMES[0] - 1) * SLOTS + 7:(TEST_FRAMES[-1]) * SLOTS + 7] = 1
    return level, test


def stimulus_lines(level, test):
    lines = [f"0 {level[0]:.6f} {test[0]}"]
    for n in range(1, len(level)):
        if level[n] != level[n - 1] or test[n] != test[n - 1]:
            edge = clock_start(n) + 2.5e-9
            lines.append(f"{edge - 0.1e-9:.6e} {level[n - 1]:.6f} {test[n - 1]}")
            lines.append(f"{edge:.6e} {level[n]:.6f} {test[n]}")
    lines.append(f"{clock_start(len(level)):.6e} {level[-1]:.6f} {test[-1]}")
    return "\n".join(lines) + "\n"


# EXPECTATIONS
# Slot k of the sampling CDAC samples at the PH1D fall in clock k, D after the
# falling CLK edge. Each CDAC's mode is TEST at the rising edge that starts
# clock 15 of the frame before, which for frame 0 comes before the first
# level change. A frame's code comes out at clock 10 of the next frame, and
# every code from frame 0 on is valid, because CH starts at rest after reset
# and after every test-mode frame.

def frame_modes(test):
    modes = [bool(test[0])]
    for frame in range(1, FRAMES + 1):
        modes.append(bool(test[frame * SLOTS - 2]))
    return modes


def expected_codes(level, modes, lsb):
    samples = level[:FRAMES * SLOTS]
    filtering = np.repeat([not m for m in modes[:FRAMES]], SLOTS)
    last = [f * SLOTS + SLOTS - 1 for f in range(FRAMES)]
    filtered = filter_codes(samples, last, filtering, lsb)
    held = centre(samples[last], lsb)
    return [held[f] if modes[f] else filtered[f] for f in range(FRAMES)]


# CHECKS

def read_codes(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 4 or fields[2] not in ("0", "1") or fields[3] not in ("A", "B", "-"):
            raise ValueError(f"{path}:{number}: unreadable code line '{line}'")
        rows.append((float(fields[0]), int(fields[1]), fields[2] == "1", fields[3]))
    return rows


def check(rows, level, test, lsb):
    modes = frame_modes(test)
    ideal = expected_codes(level, modes, lsb)
    failures = []
    if len(rows) < FRAMES + 1:
        failures.append(f"{len(rows)} code lines, expected {FRAMES + 1}")
    for frame, (time, code, dvalid, cdac) in enumerate(rows[:FRAMES + 1]):
        where = f"frame {frame}"
        if abs(time - clock_start(frame * SLOTS + 10)) > 1e-9:
            failures.append(f"{where}: code line at {time * 1e9:.2f} ns, not at clock 10")
        if frame == 0:
            if dvalid:
                failures.append(f"{where}: DVALID with B's discarded code")
            continue
        source = frame - 1
        want_cdac = "A" if source % 2 == 0 else "B"
        if cdac != want_cdac:
            failures.append(f"{where}: code from CDAC {cdac}, expected {want_cdac}")
        if not dvalid:
            failures.append(f"{where}: no DVALID")
        if abs(code - ideal[source]) > TOLERANCE:
            mode = "test" if modes[source] else "filter"
            failures.append(f"{where}: {mode}-mode code {code}, ideal from rest {ideal[source]:.2f}")
    checks = 3 + 4 * FRAMES
    return checks, failures


def run(harness, parameters, folder):
    values = read_parameters(parameters)
    lsb = lsb_volts(values["vref_v"])
    level, test = plan(lsb)
    folder.mkdir(parents=True, exist_ok=True)
    stimulus = folder / "logic.stimulus.txt"
    codes = folder / "logic.codes.txt"
    stimulus.write_text(stimulus_lines(level, test))
    codes.unlink(missing_ok=True)
    result = subprocess.run([str(harness), f"+model_params={parameters}", f"+stimulus={stimulus}",
                             f"+codes={codes}", f"+seed={SEED}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "logic.harness.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not codes.exists():
        raise RuntimeError(f"harness failed ({result.returncode}): {result.stderr.strip()[-400:]}")
    checks, failures = check(read_codes(codes), level, test, lsb)
    contention = re.search(r"^model: (\d+) switch contentions", result.stdout, re.M)
    if contention:
        failures.insert(0, f"{contention.group(1)} switch contentions on bottom nodes or CH")
    return checks + 1, failures


def main():
    parser = argparse.ArgumentParser(description="Controller around the ideal model, checked against the documented frame and H(z).")
    parser.add_argument("--harness", type=Path, default=HARNESS)
    parser.add_argument("--parameters", type=Path, default=PARAMETERS)
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args()

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    folder = Path(folder).resolve() if folder else Path(tempfile.mkdtemp(prefix="logic_bench_"))
    try:
        checks, failures = run(args.harness, args.parameters, folder)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for line in failures[:MAX_REPORTS]:
        print(f"FAIL {line}")
    print(f"checks = {checks}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
