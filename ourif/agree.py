import os
import subprocess
from dataclasses import dataclass

import numpy as np

from . import ideal
from .codes import BITS, CLOCK, FRAME, last_slot_index, lsb_volts, read_codes, sampling_instants
from .model import corner_parameters, simulate
from .pipe import FATAL
from .record import report
from .waves import WaveError, read_wrdata, value_at

# STAIRCASE
# Eight levels in LSB, changed in every bank of a frame and held from one to
# almost three frames, so the codes catch the IIR pole in both directions and
# reach from code 13 to 118. CH starts at rest and the first level holds for
# 27 clocks, so the compared codes, from frame 2 on, are within 0.6 LSB of
# those of a settled start.
LEVELS = [-36.5, -8.5, 8.5, 44.5, -20.5, 30.5, -52.5, 56.5]
EDGE_CLOCKS = [27, 50, 74, 95, 118, 132, 177]       # clock of each level change from frame 0
FRAME_ZERO = 47.5e-9                                # fourth CLK rise after reset
# Each change sits 1.5 ns after a CLK rise, half a clock from the slot edges
# (PH1D falls) on either side, so the slot that samples next has 6 ns to settle.
EDGE_DELAY = 1.5e-9
RAMP = 0.1e-9
EDGE_MARGIN = 4e-9

# RUN
# Twelve codes, of frames 2 to 13: the last DVALID rises 0.4 ns after the
# edge that starts clock 234 and is read 3 ns later.
FIRST_FRAME = 2
EXPECTED_CODES = 12
STOP = 2.9825e-6
SETTLE = 3e-9
OPTIONS = ".options method=gear reltol=5e-3 rshunt=1e12"
PROBES = ["v(dvalid)", "v(aiso)", "v(xcore.xphase.ph1d)", "v(inp_src)", "v(inn_src)"] + \
    [f"v(dout{bit})" for bit in range(BITS)]
WAVE_FILE = "agree.txt"
SHARED = ["benches/fixture.spice", "benches/rtl_controller.spice"]
MODEL_FOLDER = "model"
MODEL_SEED = 1
# The transient is noiseless and has no mismatch, so the model runs without either.
QUIET = {"ktc": 0, "mismatch": 0, "comparator_noise_v": 0}


class AgreementError(ValueError):
    pass


@dataclass(frozen=True)
class Code:
    frame: int                                      # sampling frame
    code: int
    cdac: str


# STIMULUS
def edges():
    return [FRAME_ZERO + clock * CLOCK + EDGE_DELAY for clock in EDGE_CLOCKS]


def staircase(lsb):
    """Corner points of the differential input in volts, piecewise linear from 0 to STOP."""
    if len(LEVELS) != len(EDGE_CLOCKS) + 1:
        raise AgreementError("one level more than level changes is needed")
    points = [(0.0, LEVELS[0] * lsb)]
    for time, before, after in zip(edges(), LEVELS, LEVELS[1:]):
        points += [(time - RAMP / 2, before * lsb), (time + RAMP / 2, after * lsb)]
    points.append((STOP, LEVELS[-1] * lsb))
    return points


def level_at(points, instants):
    time, volts = zip(*points)
    return np.interp(instants, time, volts)


def pwl(points, vcm, sign):
    pairs = " ".join(f"{time:.6g} {vcm + sign * volts / 2:.9g}" for time, volts in points)
    return f"pwl({pairs})"


def stimulus_rows(points):
    """Rows of the model's stimulus file: time, differential input, TEST."""
    return [(time, volts, 0) for time, volts in points]


def check_edges(instants, margin=EDGE_MARGIN):
    """Every level change must sit clear of the sampling edges of the run."""
    instants = np.asarray(instants, dtype=float)
    for time in edges():
        nearest = np.min(np.abs(instants - time))
        if nearest < margin:
            raise AgreementError(f"the level change at {time * 1e9:.2f} ns is {nearest * 1e9:.2f} ns "
                                 "from a sampling edge")


# TRANSISTORS
def compose(root, header, netlist, vcm, points):
    lines = ["Ourif filter-mode DC staircase against the model",
             f'.include "{header}"', f'.include "{netlist}"']
    for path in SHARED:
        with open(os.path.join(root, path)) as handle:
            lines.append(handle.read().replace("$ROOT", root))
    lines += [f"VINP inp_src 0 {pwl(points, vcm, +1)}",
              f"VINN inn_src 0 {pwl(points, vcm, -1)}",
              "VTEST test 0 0",
              OPTIONS,
              f".tran 2n {STOP:.6g} uic",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(PROBES),
              "run",
              "rusage all",
              f"wrdata {WAVE_FILE} " + " ".join(PROBES),
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_transistors(folder, deck, log):
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, text=True)
    with open(log) as handle:
        text = handle.read()
    fatal = [line for line in text.splitlines() if FATAL.search(line)]
    if fatal:
        raise AgreementError(f"ngspice: {fatal[0].strip()}")
    if done.returncode != 0:
        raise AgreementError(f"ngspice exited with code {done.returncode}")


def read_transistors(path):
    wave = read_wrdata(path, ["time"] + PROBES)
    if wave["time"][-1] < STOP * (1 - 1e-6):
        raise AgreementError(f"the transient ended at {wave['time'][-1] * 1e9:.1f} ns, "
                             f"before {STOP * 1e9:.1f} ns")
    return wave


def transistor_codes(wave, vdd):
    valid, codes = read_codes(wave, vdd, SETTLE)
    from_a = value_at(wave["time"], wave["v(aiso)"], valid) > vdd / 2
    return [Code(frame_of(time), int(code), "A" if a else "B")
            for time, code, a in zip(valid, codes, from_a)]


def check_stimulus(wave, points, vdd):
    """The deck's sources must carry the staircase that the model gets."""
    instants = sampling_instants(wave, vdd)
    check_edges(instants)
    applied = value_at(wave["time"], wave["v(inp_src)"] - wave["v(inn_src)"], instants)
    error = np.max(np.abs(applied - level_at(points, instants)))
    if error > 1e-4:
        raise AgreementError(f"the sources are {error * 1e3:.3f} mV off the staircase")


def ideal_values(wave, points, frames, vdd, lsb):
    """Ideal H(z) code values of the staircase at the run's own slot edges."""
    instants = sampling_instants(wave, vdd)
    last = [last_slot_index(instants, code_time(frame)) for frame in frames]
    samples = level_at(points, instants)
    return ideal.filter_codes(samples, last, np.ones(len(samples), bool), lsb)


# MODEL
def code_time(frame):
    return FRAME_ZERO + (frame + 1) * FRAME + 10 * CLOCK


def frame_of(time):
    """Sampling frame of a code read at the start of clock 10 of the frame after it."""
    position = (time - code_time(0)) / FRAME
    frame = int(round(position))
    if abs(position - frame) * FRAME > 0.3 * CLOCK:
        raise AgreementError(f"a code at {time * 1e9:.2f} ns is not at clock 10 of a frame")
    return frame


def model_codes(records):
    """Valid codes of the model's (time, code, dvalid, cdac) records."""
    codes = []
    for record in records:
        try:
            time, code, dvalid, cdac = record
            time = float(time)
            if not np.isfinite(time) or int(dvalid) not in (0, 1) or int(dvalid) != float(dvalid) \
                    or int(code) != float(code) or cdac not in ("A", "B", "-") \
                    or (int(dvalid) and cdac == "-"):
                raise ValueError
        except (TypeError, ValueError) as error:
            raise AgreementError(f"model record {record!r} is garbled") from error
        if int(dvalid):
            codes.append(Code(frame_of(time), int(code), cdac))
    return codes


def run_model(folder, points, stop):
    os.makedirs(folder, exist_ok=True)
    parameters = corner_parameters(folder)
    missing = [name for name in QUIET if name not in parameters]
    if missing:
        raise AgreementError(f"the model has no parameter {missing[0]}")
    parameters = dict(parameters) | QUIET
    return simulate(parameters, stimulus_rows(points), folder, seed=MODEL_SEED, stop=stop)


# COMPARISON
def check_side(codes, side):
    frames = [code.frame for code in codes]
    for code in codes:
        if not 0 <= code.code < 2**BITS:
            raise AgreementError(f"{side} code {code.code} of frame {code.frame} is out of range")
        if code.cdac != ("A" if code.frame % 2 == 0 else "B"):
            raise AgreementError(f"{side} code of frame {code.frame} came from CDAC {code.cdac}")
    if len(set(frames)) != len(frames):
        raise AgreementError(f"{side} gives two codes for one frame")
    gaps = sorted(set(range(min(frames), max(frames) + 1)) - set(frames))
    if gaps:
        raise AgreementError(f"{side} has no code for frame {gaps[0]}")
    return {code.frame: code for code in codes}


def match(transistor, model, expected=EXPECTED_CODES, first=FIRST_FRAME):
    """Code pairs of the frames from first on that both sides converted, in frame order."""
    if not transistor or not model:
        raise AgreementError("a side gave no valid code")
    ours = check_side(transistor, "transistor")
    theirs = check_side(model, "model")
    frames = range(max(min(ours), min(theirs), first), min(max(ours), max(theirs)) + 1)
    pairs = [(frame, ours[frame].cdac, ours[frame].code, theirs[frame].code) for frame in frames]
    if len(pairs) < expected:
        raise AgreementError(f"{len(pairs)} codes to compare, {expected} expected")
    return pairs


def rms_difference(pairs):
    difference = np.array([transistor - model for _, _, transistor, model in pairs], dtype=float)
    if len(difference) == 0:
        raise AgreementError("no code pairs")
    return float(np.sqrt(np.mean(difference**2)))


def mean_difference(pairs):
    return float(np.mean([transistor - model for _, _, transistor, model in pairs]))


def print_pairs(transistor, model, pairs, values):
    for side, codes in (("transistor", transistor), ("model", model)):
        frames = [code.frame for code in codes]
        print(f"{side} codes of frames {min(frames)} to {max(frames)}")
    print("frame cdac transistor model difference ideal")
    for (frame, cdac, ours, theirs), value in zip(pairs, values):
        print(f"{frame:5d} {cdac:>4} {ours:10d} {theirs:5d} {ours - theirs:+10d} {value:6.2f}")


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ["SIGNOFF_VREF"])
        vcm = float(os.environ["SIGNOFF_VCM"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise SystemExit(f"missing environment variable {error}") from error
    points = staircase(lsb_volts(vref))

    try:
        # The model runs first, so that a failure there ends the bench before the long transient.
        model = model_codes(run_model(os.path.join(folder, MODEL_FOLDER), points, STOP))

        deck = os.path.join(folder, "agree.sp")
        with open(deck, "w") as handle:
            handle.write(compose(os.getcwd(), header, netlist, vcm, points))
        run_transistors(folder, deck, os.path.join(folder, "agree.log"))
        wave = read_transistors(os.path.join(folder, WAVE_FILE))
        check_stimulus(wave, points, vdd)
        transistor = transistor_codes(wave, vdd)

        pairs = match(transistor, model)
        values = ideal_values(wave, points, [pair[0] for pair in pairs], vdd, lsb_volts(vref))
    except (AgreementError, WaveError, RuntimeError) as error:
        raise SystemExit(str(error)) from error

    print_pairs(transistor, model, pairs, values)
    report("codes", len(pairs))
    report("mean_error_lsb", mean_difference(pairs))
    report("rms_error_lsb", rms_difference(pairs))


if __name__ == "__main__":
    main()
