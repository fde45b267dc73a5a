import os
import sys

import numpy as np

from .codes import BITS, lsb_volts, last_slot_index, read_codes, sampling_instants
from .waves import WaveError, read_wrdata, value_at

WAVE_FILE = "codes.txt"
COLUMNS = ["time", "v(dvalid)", "v(xcore.xphase.ph1d)", "v(inp_src)", "v(inn_src)", "v(test)"] + \
    [f"v(dout{bit})" for bit in range(BITS)]
SLOTS = 16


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
        test = value_at(self.time, wave["v(test)"], self.instants) > vdd / 2
        self.test_frames = self._frame_modes(test)

    def _frame_modes(self, test):
        """Mode of every sample's frame, latched a frame ahead as the controller does."""
        anchor = self.last_slots[0]
        modes = np.zeros(len(self.samples), dtype=bool)
        for index in range(len(self.samples)):
            last = index + (anchor - index) % SLOTS
            modes[index] = test[max(last - SLOTS, 0)]
        return modes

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
