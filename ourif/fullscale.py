import numpy as np

from . import ideal, measure
from .record import load, report

MID_SCALE = 63.5
CENTRE_TOLERANCE = 0.05


def main():
    record = load()
    testing = record.code_modes()
    expected = ideal.test_codes(record.samples, record.last_slots[testing], record.lsb)
    high = expected > MID_SCALE
    if np.count_nonzero(high) < 2 or np.count_nonzero(~high) < 2:
        raise SystemExit("each sign needs at least two test-mode codes")

    # An input at a code edge would read every error from 1 to 2 LSB as 1.5 LSB.
    if np.any(np.abs(expected - np.rint(expected)) > CENTRE_TOLERANCE):
        raise SystemExit("the test-mode levels are not at bin centres")
    report("fullscale_error_lsb", measure.max_error(record.codes[testing], expected))


if __name__ == "__main__":
    main()
