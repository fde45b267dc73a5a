import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numpy as np

from ourif import ideal
from ourif.codes import CLOCK, FRAME
from ourif.record import COLUMNS

VDD = 1.2
VREF = 1.0
LSB = 2 * VREF / 128
DELAY = 1.5e-9
LATENCY = 0.4e-9
START = 10e-9                           # first CLK rise, which only sets run
FRAME_ZERO = START + 3 * CLOCK
PRE_FRAME = 3


def latch_time(frame):
    """Where the controller latches TEST for a sampling frame.

    The rising edge that starts clock 15 of the frame before, which for frame 0
    is the third edge after reset.
    """
    return FRAME_ZERO + (frame * 16 - 1) * CLOCK


def no_error(frame, test):
    return 0.0


def write(path, stimulus, frames, test=lambda t: 0.0, gain=(1.0, 1.0), offset=0.0,
          valid_from=1, columns=COLUMNS, error=no_error):
    """A record as the converter would leave it.

    gain holds the filter-mode and test-mode gains. error(frame, test) adds a
    code error to the conversion of a sampling frame (even frames are CDAC A's).
    The first code is that of frame valid_from - 1, and CH starts at rest in
    frame 0 and after every test-mode frame.
    """
    time = np.arange(0.0, FRAME_ZERO + frames * FRAME, 0.1e-9)
    clock = ((time - START - DELAY) % CLOCK) < CLOCK / 2
    clock &= time >= START + DELAY
    ph1d = np.where(clock, VDD, 0.0)
    instants = START + np.arange(PRE_FRAME + frames * 16) * CLOCK + CLOCK / 2 + DELAY
    samples = np.array([stimulus(t) for t in instants])
    test_level = np.array([test(t) for t in time])
    frame_test = np.array([test(latch_time(frame)) > VDD / 2 for frame in range(frames)])
    modes = np.concatenate([np.ones(PRE_FRAME, bool), np.repeat(frame_test, 16)])
    dvalid = np.zeros_like(time)
    bits = np.zeros((7, len(time)))
    for frame in range(valid_from - 1, frames - 1):
        last = PRE_FRAME + frame * 16 + 15
        if modes[last]:
            value = ideal.test_codes(samples, [last], LSB)[0]
            scale = gain[1]
        else:
            value = ideal.filter_codes(samples, [last], ~modes, LSB)[0]
            scale = gain[0]
        shift = offset + error(frame, bool(modes[last]))
        code = int(np.clip(np.floor((value - 63.5) * scale + shift + 64.0), 0, 127))
        begin = FRAME_ZERO + (frame + 1) * FRAME + 10 * CLOCK + LATENCY
        window = (time >= begin) & (time < begin + CLOCK)
        dvalid[window] = VDD
        after = time >= begin
        for bit in range(7):
            bits[bit, after] = VDD * ((code >> bit) & 1)
    vinp = 0.6 + 0.5 * np.array([stimulus(t) for t in time])
    vinn = 0.6 - 0.5 * np.array([stimulus(t) for t in time])
    data = {"time": time, "v(dvalid)": dvalid, "v(xcore.xphase.ph1d)": ph1d,
            "v(inp_src)": vinp, "v(inn_src)": vinn, "v(test)": test_level}
    for bit in range(7):
        data[f"v(dout{bit})"] = bits[bit]
    names = [name for name in columns]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
