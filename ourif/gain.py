import numpy as np

from . import ideal, measure
from .record import load, report

MID_SCALE = 63.5


def main():
    record = load()
    testing = record.code_modes()
    filtering = ~testing
    if np.count_nonzero(filtering) < 4 or np.count_nonzero(testing) < 4:
        raise SystemExit("each mode needs at least four codes")
    filter_ideal = ideal.filter_codes(record.samples, record.last_slots[filtering],
                                      ~record.test_frames, record.lsb)
    test_ideal = ideal.test_codes(record.samples, record.last_slots[testing], record.lsb)
    filter_codes = record.codes[filtering]
    test_codes = record.codes[testing]
    report("gain_error_pct", measure.gain_error_pct(filter_ideal, filter_codes,
                                                    test_ideal, test_codes))
    report("max_error_lsb", max(measure.max_error(filter_codes, filter_ideal),
                                measure.max_error(test_codes, test_ideal)))
    report("test_offset_lsb", measure.input_offset(test_ideal - MID_SCALE, test_codes - MID_SCALE))


if __name__ == "__main__":
    main()
