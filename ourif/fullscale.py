import numpy as np

from . import ideal, measure
from .record import load, report


def main():
    record = load()
    testing = record.code_modes()
    expected = ideal.test_codes(record.samples, record.last_slots[testing], record.lsb)
    high = expected > 64
    if np.count_nonzero(high) < 2 or np.count_nonzero(~high) < 2:
        raise SystemExit("each sign needs at least two test-mode codes")
    report("fullscale_error_lsb", measure.max_error(record.codes[testing], expected))


if __name__ == "__main__":
    main()
