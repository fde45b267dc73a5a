import numpy as np

from .waves import WaveError, crossings, value_at

CLOCK = 12.5e-9
FRAME = 16 * CLOCK
BITS = 7
FIRST_CLOCK = 10e-9         # first CLK edge of the harness, after the supply ramp


def lsb_volts(vref):
    return 2.0 * vref / 2**BITS


def read_codes(wave, vdd, settle=3e-9):
    """Codes and their times, read from DOUT while DVALID is high."""
    time = wave["time"]
    valid = crossings(time, wave["v(dvalid)"], vdd / 2, rising=True)
    valid = valid[valid + settle < time[-1]]
    code = np.zeros(len(valid), dtype=int)
    for bit in range(BITS):
        level = value_at(time, wave[f"v(dout{bit})"], valid + settle)
        code += (level > vdd / 2).astype(int) << bit
    return valid, code


def sampling_instants(wave, vdd):
    """Every slot edge is a falling edge of PH1D after the first clock edge.

    PH1D rises and falls once while the supplies ramp up, before any clock.
    """
    instants = crossings(wave["time"], wave["v(xcore.xphase.ph1d)"], vdd / 2, rising=False)
    instants = instants[instants > FIRST_CLOCK]
    if len(instants) < 32:
        raise WaveError("fewer than two frames of PH1D edges")
    period = np.median(np.diff(instants))
    if abs(period - CLOCK) > 0.02 * CLOCK:
        raise WaveError(f"PH1D period {period * 1e9:.3f} ns is not the 12.5 ns clock")
    return instants


def last_slot_index(instants, valid_time):
    """Index of the slot-15 edge whose frame a code converts.

    DVALID rises early in clock 10 of the conversion frame, and slot 15 of the
    sampling frame closed 10.5 clocks before that, give or take the PH1D delay.
    """
    target = valid_time - 10.5 * CLOCK
    index = int(np.argmin(np.abs(instants - target)))
    if abs(instants[index] - target) > 0.35 * CLOCK:
        raise WaveError(f"no slot-15 edge near {target * 1e9:.1f} ns")
    return index
