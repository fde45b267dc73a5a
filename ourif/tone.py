import numpy as np

from . import ideal, measure
from .record import load, report


def main():
    record = load()
    filtering = ~record.code_modes()
    if np.count_nonzero(filtering) < 6:
        raise SystemExit("fewer than six filter-mode codes")
    expected = ideal.filter_codes(record.samples, record.last_slots[filtering],
                                  ~record.test_frames, record.lsb)
    report("codes", np.count_nonzero(filtering))
    report("error_rms_lsb", measure.rms_error(record.codes[filtering], expected))


if __name__ == "__main__":
    main()
