import numpy as np

from . import measure
from .codes import FRAME
from .record import PRE_FRAME, SLOTS, load, report

# A full-scale tone that starts at a frame boundary leaves at most 1.24, 0.24
# and 0.05 LSB of its start in the ideal code one, two and three frames later
# (worst of phases 0, 45, 90 and 135 degrees). Tone codes are taken from three
# frames on, where the start moves no ideal code by more than 0.05 LSB.
SETTLE_FRAMES = 3


def tone_start(record, threshold=1e-3):
    moved = np.nonzero(np.abs(record.input - record.input[0]) > threshold)[0]
    if len(moved) == 0:
        raise SystemExit("the input never leaves its DC level")
    return record.time[moved[0]]


def main():
    record = load()
    start = tone_start(record)
    first_after = int(np.searchsorted(record.instants, start))
    if (first_after - PRE_FRAME) % SLOTS != 0:
        raise SystemExit("the tone does not start between the slot-15 edge of a frame and slot 0 of the next")
    after = record.time >= start
    amplitude = 0.5 * np.ptp(record.input[after]) / record.lsb
    first_slot = record.instants[record.last_slots - (SLOTS - 1)]
    last_slot = record.instants[record.last_slots]
    is_reference = last_slot < start
    is_tone = first_slot > start + SETTLE_FRAMES * FRAME

    # CDACS
    # Frames alternate between the CDACs, so each code is judged against the
    # reference of its own CDAC and offsets of opposite sign cannot cancel.
    cdac = np.rint((record.last_slots - record.last_slots[0]) / SLOTS).astype(int) % 2
    cdacs = []
    for side in (0, 1):
        reference = record.codes[is_reference & (cdac == side)]
        tone = record.codes[is_tone & (cdac == side)]
        if len(reference) < 1 or len(tone) < 1:
            raise SystemExit(f"{len(reference)} reference and {len(tone)} tone codes from one CDAC, too few")
        cdacs.append((reference, tone))
    report("tone_lsb", amplitude)
    report("rejection_db", measure.worst_rejection_db(amplitude, cdacs))


if __name__ == "__main__":
    main()
