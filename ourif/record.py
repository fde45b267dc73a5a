import os
import sys

import numpy as np

from .codes import BITS, CLOCK, lsb_volts, last_slot_index, read_codes, sampling_instants
from .waves import WaveError, read_wrdata, value_at

WAVE_FILE = "codes.txt"
COLUMNS = ["time", "v(dvalid)", "v(xcore.xphase.ph1d)", "v(inp_src)", "v(inn_src)", "v(test)"] + \
    [f"v(dout{bit})" for bit in range(BITS)]
SLOTS = 16
PRE_FRAME = 3                           # PH1D falls in clocks 13, 14 and 15 before frame 0
PH1D_DELAY = 1.5e-9                     # PH1D lags CLK by about this at tt


class Record:
    """Codes of one transient with the input at every slot edge."""

    def __init__(self, path, vdd, vref):
        wave = read_wrdata(path, COLUMNS)
        self.vdd = vdd
        self.lsb = lsb_volts(vref)
        self.time = wave["time"]
        self.input = wave["v(inp_src)"] - wave["v(inn_src)"]
        self.valid, self.codes = read_codes(wave, vdd)
        if len(self.codes) == 0:
            raise WaveError("DVALID never rose")
        self.instants = sampling_instants(wave, vdd)
        self.samples = value_at(self.time, self.input, self.instants)
        self.last_slots = np.array([last_slot_index(self.instants, t) for t in self.valid])

        # The ideal filter starts CH at rest in the first whole frame of the
        # samples, so that frame must be frame 0.
        if (self.last_slots[0] + 1) % SLOTS != PRE_FRAME:
            raise WaveError(f"the slot edges do not start {PRE_FRAME} clocks before frame 0")
        self.test_frames = self._frame_modes(wave["v(test)"])

    def _frame_modes(self, test):
        """Mode of every sample's frame, read where the controller latches TEST.

        That is the rising edge that starts clock 15 of the frame before, half a
        clock and the PH1D delay ahead of its slot-15 edge, frame 0 included.
        The edges before frame 0 belong to B, which leaves reset in test mode.
        """
        index = np.arange(len(self.samples))
        last = index + (self.last_slots[0] - index) % SLOTS
        latch = self.instants[np.maximum(last - SLOTS, 0)] - CLOCK / 2 - PH1D_DELAY
        latched = value_at(self.time, test, np.maximum(latch, self.time[0])) > self.vdd / 2
        return np.where(last >= SLOTS, latched, True)

    def code_modes(self):
        return self.test_frames[self.last_slots]


def environment():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"]), \
            os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        raise SystemExit(f"missing environment variable {error}") from error


def load():
    vdd, vref, folder = environment()
    return Record(os.path.join(folder, WAVE_FILE), vdd, vref)


def report(name, value):
    if not np.isfinite(value):
        raise SystemExit(f"{name} is not a number")
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()
