import math

import numpy as np
import pytest

import synthetic
from ourif import ideal, measure
from ourif.bisect import MID_CODE, Bisection, signed_worst
from ourif.codes import FRAME
from ourif.record import Record
from ourif.waves import WaveError

LSB = synthetic.LSB


def tone(frequency, amplitude_lsb, phase=0.0):
    return lambda t: amplitude_lsb * LSB * math.sin(2 * math.pi * frequency * t + phase)


def ramp_record(tmp_path, gain):
    """Test mode for frames 0 to 11, then filter mode, a ramp in each."""
    switch = synthetic.latch_time(11) + 1e-9
    filter_start = synthetic.FRAME_ZERO + 16 * FRAME

    def stimulus(t):
        local = t - (filter_start if t > switch else synthetic.FRAME_ZERO + 3 * FRAME)
        return (-43.75 + 17.5 * np.clip(local / FRAME, 0, 5)) * LSB

    path = tmp_path / "codes.txt"
    synthetic.write(path, stimulus, 28, test=lambda t: 1.2 if t < switch else 0.0, gain=gain)
    return Record(path, synthetic.VDD, synthetic.VREF)


# FILTER REFERENCE
def test_dc_gain_is_one():
    samples = np.full(160, 20 * LSB)
    value = ideal.filter_codes(samples, [159], np.ones(160, bool), LSB)[0]
    assert value == pytest.approx(20 + 63.5, abs=1e-3)


def test_five_megahertz_is_nulled():
    instants = np.arange(320) * 12.5e-9
    samples = 60 * LSB * np.sin(2 * math.pi * 5e6 * instants + 0.7)
    value = ideal.filter_codes(samples, [319], np.ones(320, bool), LSB)[0]
    assert value == pytest.approx(63.5, abs=0.05)


def test_four_megahertz_attenuation_matches_table():
    # Ideal attenuation 22.24 dB at 4 MHz (Lin et al., Table I)
    instants = np.arange(640) * 12.5e-9
    outputs = []
    for phase in np.linspace(0, 2 * math.pi, 16, endpoint=False):
        samples = 60 * LSB * np.sin(2 * math.pi * 4e6 * instants + phase)
        outputs.append(ideal.filter_codes(samples, [639], np.ones(640, bool), LSB)[0] - 63.5)
    assert 20 * math.log10(60 / max(np.abs(outputs))) == pytest.approx(22.27, abs=0.3)


# START AT REST
# From rest, a DC input x leaves the four banks of the first frame at 1/3,
# 5/9, 19/27 and 65/81 of x after their shares with the pole at 2/3, and the
# code is their mean, 97/162 = 0.5988 of x. The next frame's banks hold
# 1 - (2/3)^k of x for k = 5 to 8, a mean of 0.9207 of x.
FIRST_SHARE = (1 / 3 + 5 / 9 + 19 / 27 + 65 / 81) / 4
SECOND_SHARE = 1 - ((2 / 3) ** 5 + (2 / 3) ** 6 + (2 / 3) ** 7 + (2 / 3) ** 8) / 4


def test_first_codes_start_from_rest():
    assert FIRST_SHARE == pytest.approx(0.5988, abs=1e-4)
    assert SECOND_SHARE == pytest.approx(0.9207, abs=1e-4)
    samples = np.concatenate([np.full(3, -50 * LSB), np.full(64, 40 * LSB)])
    values = ideal.filter_codes(samples, [18, 34], np.ones(67, bool), LSB) - 63.5
    assert values == pytest.approx([40 * FIRST_SHARE, 40 * SECOND_SHARE], abs=1e-9)


def test_record_codes_start_from_rest(tmp_path):
    # -50 LSB before frame 0, where only the three pre-frame slot edges see it
    path = tmp_path / "codes.txt"
    synthetic.write(path, lambda t: (40 if t > synthetic.FRAME_ZERO else -50) * LSB, 6)
    record = Record(path, synthetic.VDD, synthetic.VREF)
    assert record.last_slots[0] == 18
    expected = ideal.filter_codes(record.samples, record.last_slots, ~record.test_frames, LSB)
    assert expected[:2] - 63.5 == pytest.approx([40 * FIRST_SHARE, 40 * SECOND_SHARE], abs=1e-9)
    assert list(record.codes[:2]) == [87, 100]


def test_history_returns_to_rest_after_a_test_mode_frame(tmp_path):
    # Filter mode at -30 LSB in frames 0 to 3, test mode in frame 4, then
    # filter mode at +40 LSB, whose first code must not remember -30 LSB.
    path = tmp_path / "codes.txt"
    test_window = (synthetic.latch_time(4) - 2e-9, synthetic.latch_time(5) - 2e-9)
    step = synthetic.FRAME_ZERO + 5 * FRAME
    synthetic.write(path, lambda t: (40 if t > step else -30) * LSB, 9,
                    test=lambda t: 1.2 if test_window[0] < t < test_window[1] else 0.0)
    record = Record(path, synthetic.VDD, synthetic.VREF)
    assert list(record.code_modes()[:7]) == [False] * 4 + [True] + [False] * 2
    expected = ideal.filter_codes(record.samples, record.last_slots[5:], ~record.test_frames, LSB)
    assert expected[:2] - 63.5 == pytest.approx([40 * FIRST_SHARE, 40 * SECOND_SHARE], abs=1e-9)
    assert list(record.codes[4:7]) == [34, 87, 100]
    always_filtering = np.ones(len(record.samples), bool)
    remembered = ideal.filter_codes(record.samples, record.last_slots[5:], always_filtering, LSB)
    assert remembered[0] - 63.5 < 40 * FIRST_SHARE - 5


def test_test_mode_takes_last_slot():
    samples = np.arange(32) * LSB
    assert ideal.test_codes(samples, [15, 31], LSB) == pytest.approx([15 + 63.5, 31 + 63.5])


# RECORDS
def test_tone_error_is_quantisation_only(tmp_path):
    path = tmp_path / "codes.txt"
    synthetic.write(path, tone(1.25e6, 57.6), 14)
    record = Record(path, synthetic.VDD, synthetic.VREF)
    filtering = ~record.code_modes()
    expected = ideal.filter_codes(record.samples, record.last_slots[filtering],
                                  ~record.test_frames, LSB)
    assert len(expected) >= 9
    assert measure.rms_error(record.codes[filtering], expected) < 0.4


def test_tone_error_sees_a_halved_gain(tmp_path):
    path = tmp_path / "codes.txt"
    synthetic.write(path, tone(1.25e6, 57.6), 14, gain=(0.5, 1.0))
    record = Record(path, synthetic.VDD, synthetic.VREF)
    expected = ideal.filter_codes(record.samples, record.last_slots, ~record.test_frames, LSB)
    assert measure.rms_error(record.codes, expected) > 8


def test_gain_match_reads_known_errors(tmp_path):
    for gains, expected in (((1.0, 1.0), 0.0), ((0.95, 1.0), -5.0), ((1.0, 0.95), 5.26)):
        record = ramp_record(tmp_path, gains)
        testing = record.code_modes()
        filtering = ~testing
        assert np.count_nonzero(testing) >= 7 and np.count_nonzero(filtering) >= 7
        value = measure.gain_error_pct(
            ideal.filter_codes(record.samples, record.last_slots[filtering], ~record.test_frames, LSB),
            record.codes[filtering],
            ideal.test_codes(record.samples, record.last_slots[testing], LSB),
            record.codes[testing])
        assert value == pytest.approx(expected, abs=1.0)


def test_swapped_slope_sign_is_seen():
    x = np.arange(10.0)
    assert measure.slope(x, 2 * x) == pytest.approx(2)
    assert measure.slope(x, -2 * x) == pytest.approx(-2)


def test_rejection_known_answer():
    assert measure.rejection_db(64, [64, 64], [66, 66]) == pytest.approx(20 * math.log10(64 / 3))
    assert measure.rejection_db(64, [66, 66], [64, 64]) == pytest.approx(20 * math.log10(64 / 3))
    assert measure.rejection_db(64, [64], [64, 64]) == pytest.approx(20 * math.log10(64))


def test_rejection_takes_every_tone_code():
    # Opposite shifts of 4 codes must not cancel in a mean
    assert measure.rejection_db(64, [64, 64], [60, 68]) == pytest.approx(20 * math.log10(64 / 5))
    assert measure.rejection_db(64, [64, 64], [68, 60]) == pytest.approx(20 * math.log10(64 / 5))


def test_rejection_takes_the_worst_cdac():
    a = ([64, 64], [65, 65])
    b = ([70, 70], [67, 67])
    assert measure.worst_rejection_db(64, [a, b]) == pytest.approx(20 * math.log10(64 / 4))
    assert measure.worst_rejection_db(64, [b, a]) == pytest.approx(20 * math.log10(64 / 4))
    with pytest.raises(ValueError):
        measure.worst_rejection_db(64, [])


def test_max_error_unequal_signs_both_orders():
    assert measure.max_error([65, 61], [64, 64]) == pytest.approx(3)
    assert measure.max_error([61, 65], [64, 64]) == pytest.approx(3)
    assert measure.max_error([67, 63], [64, 64]) == pytest.approx(3)
    with pytest.raises(ValueError):
        measure.max_error([], [])


def test_input_offset_known_answer():
    inputs = np.arange(-40.0, 41.0, 10.0)
    assert measure.input_offset(inputs, 1.02 * (inputs - 0.7)) == pytest.approx(0.7)
    assert measure.input_offset(inputs, 0.98 * (inputs + 1.3)) == pytest.approx(-1.3)
    with pytest.raises(ValueError):
        measure.input_offset(inputs, -inputs)


def test_codes_are_read_while_dvalid_is_high(tmp_path):
    path = tmp_path / "codes.txt"
    synthetic.write(path, lambda t: 10.3 * LSB, 8, valid_from=2)
    record = Record(path, synthetic.VDD, synthetic.VREF)
    assert list(record.codes) == [73] + [74] * (len(record.codes) - 1)
    assert len(record.codes) == 6


def test_missing_column_fails(tmp_path):
    path = tmp_path / "codes.txt"
    columns = [name for name in synthetic.COLUMNS if name != "v(dout3)"]
    synthetic.write(path, lambda t: 0.0, 6, columns=columns)
    with pytest.raises(WaveError):
        Record(path, synthetic.VDD, synthetic.VREF)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "codes.txt"
    synthetic.write(path, lambda t: 0.0, 6)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        Record(path, synthetic.VDD, synthetic.VREF)


def test_record_that_misses_a_pre_frame_edge_fails(tmp_path):
    # Rows before 20 ns left out, so the slot edges start one clock before frame 0
    path = tmp_path / "codes.txt"
    synthetic.write(path, lambda t: 0.0, 6)
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) >= 20e-9]
    path.write_text("\n".join([lines[0]] + kept) + "\n")
    with pytest.raises(WaveError):
        Record(path, synthetic.VDD, synthetic.VREF)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("")
    with pytest.raises(WaveError):
        Record(path, synthetic.VDD, synthetic.VREF)


def test_measures_refuse_too_little():
    with pytest.raises(ValueError):
        measure.slope([1, 2], [1, 2])
    with pytest.raises(ValueError):
        measure.slope([1, 1, 1], [1, 2, 3])
    with pytest.raises(ValueError):
        measure.rms_error([1], [1])
    with pytest.raises(ValueError):
        measure.rejection_db(64, [], [64])


# BISECTION
def converter(edge, width=1.0):
    """Code 64 from the edge up, one code a width above and below it."""
    def convert(level):
        steps = (level - edge) / width
        return int(min(127, max(0, MID_CODE + np.floor(steps))))
    return convert


def bisect(convert):
    search = Bisection()
    levels = []
    while not search.done:
        levels.append(search.level)
        search.update(convert(search.level))
    return search, levels


@pytest.mark.parametrize("edge, codes", [(0.3, 4), (-0.06, 4), (0.0, 4), (0.001, 4), (2.7, 4),
                                         (-5.3, 4), (-0.9, 5), (1.0, 5)])
def test_bisection_brackets_the_edge(edge, codes):
    search, levels = bisect(converter(edge))
    assert search.low < edge <= search.high
    assert search.high - search.low == pytest.approx(0.125)
    assert search.estimate == pytest.approx(edge, abs=0.0625)
    assert search.taken == codes
    assert levels[0] == 0.0


def test_bisection_simulates_both_ends():
    search, levels = bisect(converter(-0.95))
    assert search.low in levels and search.high in levels


@pytest.mark.parametrize("edge", [-1.2, 1.6])
def test_bisection_moves_past_a_wide_bin(edge):
    search, levels = bisect(converter(edge, width=1.5))
    assert search.low < edge <= search.high
    assert search.low in levels and search.high in levels


def test_bisection_refuses_garbage():
    with pytest.raises(ValueError):
        Bisection().update(200)
    search, _ = bisect(converter(0.3))
    with pytest.raises(RuntimeError):
        search.update(64)


def test_bisection_stops_on_a_converter_that_never_steps():
    search = Bisection()
    with pytest.raises(RuntimeError):
        while not search.done:
            search.update(MID_CODE)


def test_signed_worst_both_orders():
    assert signed_worst([0.3, -0.5]) == -0.5
    assert signed_worst([-0.5, 0.3]) == -0.5
    assert signed_worst([0.5, -0.3]) == 0.5
    assert signed_worst([-0.3, 0.5]) == 0.5
    with pytest.raises(ValueError):
        signed_worst([])


# OFFSET TESTER
def run_tester(edge_a, edge_b, valid_from=4):
    from ourif.offset import Tester
    tester = Tester()
    levels = {}
    for frame in range(40):
        sampled = frame - 1
        if sampled >= 0 and frame >= valid_from and sampled in levels:
            edge = edge_a if sampled % 2 == 0 else edge_b
            tester.take(sampled, converter(edge)(levels[sampled]))
        if tester.finished:
            return tester.result, frame
        levels[frame] = tester.level_for("a" if frame % 2 == 0 else "b", frame)
    raise AssertionError("tester did not finish")


def test_tester_bisects_both_cdacs():
    result, frames = run_tester(0.4, -0.9)
    assert result["a"] == pytest.approx(0.4, abs=0.0625)
    assert result["b"] == pytest.approx(-0.9, abs=0.0625)
    assert frames <= 14


def test_tester_follows_an_edge_beyond_two_lsb():
    result, _ = run_tester(5.2, 0.1)
    assert result["a"] == pytest.approx(5.2, abs=0.0625)
    assert result["b"] == pytest.approx(0.1, abs=0.0625)
