import numpy as np

from . import measure
from .codes import FRAME
from .record import load, report

SETTLE_FRAMES = 2


def tone_start(record, threshold=1e-3):
    moved = np.nonzero(np.abs(record.input - record.input[0]) > threshold)[0]
    if len(moved) == 0:
        raise SystemExit("the input never leaves its DC level")
    return record.time[moved[0]]


def main():
    record = load()
    start = tone_start(record)
    after = record.time >= start
    amplitude = 0.5 * np.ptp(record.input[after]) / record.lsb
    first_slot = record.instants[record.last_slots - 15]
    last_slot = record.instants[record.last_slots]
    reference = record.codes[last_slot < start]
    tone = record.codes[first_slot > start + SETTLE_FRAMES * FRAME]
    if len(reference) < 1 or len(tone) < 2:
        raise SystemExit(f"{len(reference)} reference and {len(tone)} tone codes, too few")
    report("tone_lsb", amplitude)
    report("rejection_db", measure.rejection_db(amplitude, reference, tone))


if __name__ == "__main__":
    main()
