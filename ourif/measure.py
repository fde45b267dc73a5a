import numpy as np


def slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 3:
        raise ValueError("a slope needs at least three pairs")
    if np.ptp(x) == 0:
        raise ValueError("a slope needs a spread of x")
    return np.polyfit(x, y, 1)[0]


def gain_error_pct(filter_ideal, filter_codes, test_ideal, test_codes):
    """Filter-mode gain against test-mode gain, each a slope of codes on ideal codes."""
    return 100.0 * (slope(filter_ideal, filter_codes) / slope(test_ideal, test_codes) - 1.0)


def rms_error(codes, ideal):
    error = np.asarray(codes, dtype=float) - np.asarray(ideal, dtype=float)
    if len(error) < 2:
        raise ValueError("an rms error needs at least two codes")
    error -= error.mean()
    return float(np.sqrt(np.mean(error**2)))


def max_error(codes, ideal):
    error = np.asarray(codes, dtype=float) - np.asarray(ideal, dtype=float)
    if len(error) == 0:
        raise ValueError("no codes")
    return float(np.max(np.abs(error)))


def rejection_db(amplitude, reference_codes, tone_codes):
    """Lower bound on the rejection of a tone against DC, from settled codes.

    The shift of the mean code is taken one code larger than read, because a
    shift smaller than one code can hide between two code edges.
    """
    if len(reference_codes) < 1 or len(tone_codes) < 1:
        raise ValueError("rejection needs reference and tone codes")
    if amplitude <= 0:
        raise ValueError("the tone amplitude must be positive")
    shift = abs(np.mean(tone_codes) - np.mean(reference_codes)) + 1.0
    return float(20.0 * np.log10(amplitude / shift))
