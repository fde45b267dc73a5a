import pytest

from ourif.frontend import DecisionError, decision, read_results, search

VDD = 1.2


class Comparator:
    """Decides high at and above a known offset, and keeps every level it was asked."""

    def __init__(self, offset, sign=1):
        self.offset = offset
        self.sign = sign
        self.asked = {}

    def __call__(self, level):
        result = self.sign * (level - self.offset) >= 0
        self.asked[level] = result
        return result


@pytest.mark.parametrize("offset", [0.37, -0.61, 0.0, 1.99, -3.1, 7.2])
def test_bracket_holds_a_known_offset(offset):
    comparator = Comparator(offset)
    low, high = search(comparator)
    assert low < offset <= high
    assert high - low <= 0.125 + 1e-12
    assert comparator.asked[low] is False and comparator.asked[high] is True


def test_bracket_needs_few_runs_inside_two_lsb():
    comparator = Comparator(0.2)
    search(comparator)
    assert len(comparator.asked) == 7


def test_swapped_sign_fails():
    with pytest.raises(DecisionError):
        search(Comparator(0.3, sign=-1))


def test_offset_beyond_eight_lsb_fails():
    with pytest.raises(DecisionError):
        search(Comparator(9.5))
    with pytest.raises(DecisionError):
        search(Comparator(-9.5))


MEASURES = ["dec_read", "decb_read", "dec_held", "decb_held"]


def values(dec_read, decb_read, dec_held, decb_held):
    return {"dec_read": dec_read, "decb_read": decb_read, "dec_held": dec_held, "decb_held": decb_held}


def test_reads_ngspice_measures():
    text = ("dec_read            =  1.199988e+00\ndecb_read           =  3.7e-06\n"
            "dec_held            =  1.2e+00\ndecb_held           =  2.1e-05\n")
    assert decision(read_results(text, MEASURES), VDD) is True
    assert decision(values(0.0, 1.2, 0.01, 1.19), VDD) is False


def test_garbled_output_fails():
    text = "dec_read = 1.2\ndecb_read = x.2e-06\ndec_held = 1.2\ndecb_held = 0\n"
    with pytest.raises(DecisionError):
        read_results(text, MEASURES)
    with pytest.raises(DecisionError):
        read_results("", MEASURES)


def test_unresolved_or_changed_decision_fails():
    with pytest.raises(DecisionError):
        decision(values(0.6, 0.6, 1.2, 0.0), VDD)
    with pytest.raises(DecisionError):
        decision(values(1.2, 1.2, 1.2, 0.0), VDD)
    with pytest.raises(DecisionError):
        decision(values(1.2, 0.0, 0.0, 1.2), VDD)
