import numpy as np

from .codes import BITS

POLE = 2.0 / 3.0
SLOTS = 16
BANK = 4


def filter_codes(samples, last_slots, filtering, lsb):
    """Ideal code values of H(z) = (1/48)(z^-1 + ... + z^-16)/(1 - (2/3) z^-4).

    samples: differential input at every slot edge, in volts, in time order.
    last_slots: index of the slot-15 sample of each converted frame.
    filtering: per sample, True where its frame ran in filter mode (test-mode
    frames leave CH untouched).
    CH starts at rest in the first whole frame of the record, which must be
    the first frame after reset, and again in every frame after a test-mode
    frame, as the converter's REST switch leaves it.
    The result is the centre of the ideal code bin, so a perfect converter
    is off by at most half a code.
    """
    samples = np.asarray(samples, dtype=float)
    filtering = np.asarray(filtering, dtype=bool)
    if len(filtering) != len(samples):
        raise ValueError("one mode flag per sample is needed")
    first = (last_slots[0] + 1) % SLOTS
    history = 0.0
    after_bank = np.full(len(samples), np.nan)
    for start in range(first, len(samples) - BANK + 1, BANK):
        if (start - first) % SLOTS == 0 and start > first and not filtering[start - 1]:
            history = 0.0
        bank = samples[start:start + BANK]
        if filtering[start + BANK - 1]:
            history = POLE * history + (1 - POLE) * bank.mean()
        after_bank[start + BANK - 1] = history
    values = []
    for last in last_slots:
        if last - (SLOTS - 1) < first:
            raise ValueError("a converted frame starts before the first whole bank")
        ends = [last - SLOTS + BANK * (b + 1) for b in range(4)]
        values.append(np.mean(after_bank[ends]))
    return centre(np.array(values), lsb)


def test_codes(samples, last_slots, lsb):
    """Ideal code values in test mode, where every unit takes the slot-15 sample."""
    return centre(np.asarray(samples, dtype=float)[np.asarray(last_slots)], lsb)


def centre(volts, lsb):
    top = 2**BITS - 1
    return np.clip(volts / lsb + 2 ** (BITS - 1) - 0.5, 0.0, float(top))
