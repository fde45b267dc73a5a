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


def input_offset(inputs, outputs):
    """Input at which the least-squares line of outputs on inputs crosses zero.

    With inputs and codes counted from mid-scale in LSB, this is the input
    offset with the sign of a bisection: positive when the codes read low.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    gradient = slope(inputs, outputs)
    if gradient <= 0:
        raise ValueError("the codes do not rise with the input")
    intercept = np.mean(outputs) - gradient * np.mean(inputs)
    return float(-intercept / gradient)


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
    """Lower bound on the rejection of a tone against DC, from settled codes of one CDAC.

    Every tone code is compared with the mean reference code, and the worst
    shift is taken one code larger than read, because a shift smaller than one
    code can hide between two code edges.
    """
    if len(reference_codes) < 1 or len(tone_codes) < 1:
        raise ValueError("rejection needs reference and tone codes")
    if amplitude <= 0:
        raise ValueError("the tone amplitude must be positive")
    shifts = np.abs(np.asarray(tone_codes, dtype=float) - np.mean(reference_codes))
    return float(20.0 * np.log10(amplitude / (np.max(shifts) + 1.0)))


def worst_rejection_db(amplitude, cdacs):
    """Lowest rejection over CDACs, each given as its (reference codes, tone codes)."""
    if len(cdacs) < 1:
        raise ValueError("no CDAC to judge")
    return min(rejection_db(amplitude, reference, tone) for reference, tone in cdacs)
