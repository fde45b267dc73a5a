import math
import re

import numpy as np
import pytest

import synthetic
from ourif import fullscale, gain, ideal, reject, tone
from ourif.codes import CLOCK, FRAME
from ourif.record import Record

LSB = synthetic.LSB
FRAME_ZERO = synthetic.FRAME_ZERO


@pytest.fixture
def bench(tmp_path, monkeypatch, capsys):
    """Writes a record where a bench would leave it and runs a script's main on it."""
    monkeypatch.setenv("SIGNOFF_VDD", str(synthetic.VDD))
    monkeypatch.setenv("SIGNOFF_VREF", str(synthetic.VREF))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(script, stimulus, frames, **options):
        synthetic.write(tmp_path / "codes.txt", stimulus, frames, **options)
        capsys.readouterr()
        script.main()
        printed = capsys.readouterr().out
        return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.M)}

    return run


def per_mode(test_error, filter_error):
    return lambda frame, test: test_error if test else filter_error


# FULL SCALE
# +60.5 LSB sampled in frames 0 to 3 and -60.5 LSB from frame 4, test mode
# throughout, so the ideal codes are exactly 124 and 3.
def full_scale(level=60.5):
    switch = FRAME_ZERO + 4 * FRAME + 2 * CLOCK
    return lambda t: (level if t < switch else -level) * LSB


def by_sign(high_error, low_error):
    return lambda frame, test: high_error if frame < 4 else low_error


@pytest.mark.parametrize("high, low, expected", [(1, -2, 2.0), (-2, 1, 2.0), (2, -1, 2.0), (-1, 1, 1.0)])
def test_fullscale_reads_the_worst_sign(bench, high, low, expected):
    figures = bench(fullscale, full_scale(), 10, test=lambda t: 1.2, valid_from=1,
                    error=by_sign(high, low))
    assert figures["fullscale_error_lsb"] == pytest.approx(expected, abs=1e-6)


def test_fullscale_exact_codes_read_zero(bench):
    figures = bench(fullscale, full_scale(), 10, test=lambda t: 1.2, valid_from=1)
    assert figures["fullscale_error_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_fullscale_refuses_code_edges(bench):
    with pytest.raises(SystemExit):
        bench(fullscale, full_scale(60.0), 10, test=lambda t: 1.2, valid_from=1)


def test_fullscale_refuses_one_sign(bench):
    with pytest.raises(SystemExit):
        bench(fullscale, lambda t: 60.5 * LSB, 10, test=lambda t: 1.2, valid_from=1)


# GAIN
# Test mode until TEST falls 1 ns after the edge that latches frame 13, so
# frames 0 to 13 are test mode and frame 14 starts from rest. Each mode climbs
# a staircase from -43.75 to +43.75 LSB in steps of 17.5 LSB a frame, taken at
# the edges that start clock 13.
GAIN_SWITCH = synthetic.latch_time(13) + 1e-9


def staircase(t):
    first = 3 if t < GAIN_SWITCH else 17
    step = np.clip(math.floor((t - synthetic.START) / FRAME) - first, 0, 5)
    return (-43.75 + 17.5 * step) * LSB


def gain_run(bench, **options):
    return bench(gain, staircase, 26, test=lambda t: 1.2 if t < GAIN_SWITCH else 0.0,
                 valid_from=1, **options)


@pytest.mark.parametrize("gains, expected", [((0.95, 1.0), -5.0), ((1.0, 0.95), 5.26)])
def test_gain_reads_each_mode(bench, gains, expected):
    figures = gain_run(bench, gain=gains)
    assert figures["gain_error_pct"] == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("test_error, filter_error, offset, worst", [(1, -2, -1.0, 2.0), (-2, 1, 2.0, 2.0)])
def test_gain_offsets_of_both_signs(bench, test_error, filter_error, offset, worst):
    figures = gain_run(bench, error=per_mode(test_error, filter_error))
    assert figures["test_offset_lsb"] == pytest.approx(offset, abs=0.05)
    assert worst <= figures["max_error_lsb"] <= worst + 0.5
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1.0)


# REJECTION
# As in the reject5m deck: 0.3 LSB of DC from reset, so frames 0 and 1 give
# the reference codes from rest, then a full-scale 64 LSB tone at 5 MHz from
# the start of frame 2. Frames 5 and 6 give the tone codes.
TONE_START = FRAME_ZERO + 2 * FRAME
PHASES = [0, 45, 90, 135]


def five_megahertz(phase=0):
    def wave(t):
        angle = 2 * math.pi * 5e6 * (t - TONE_START) + math.radians(phase)
        return (0.3 + (64 * math.sin(angle) if t > TONE_START else 0.0)) * LSB
    return wave


def per_cdac(a_error, b_error):
    return lambda frame, test: (a_error if frame % 2 == 0 else b_error) if frame >= 2 else 0.0


def in_frame(frame, shift):
    return lambda index, test: shift if index == frame else 0.0


def test_tone_settles_three_frames_after_its_start():
    # Ideal code shift from the DC code, frame by frame after the tone starts
    instants = synthetic.START + np.arange(3 + 16 * 8) * CLOCK + CLOCK / 2 + synthetic.DELAY
    worst = np.zeros(7)
    for phase in PHASES:
        samples = np.array([five_megahertz(phase)(t) for t in instants]) - 0.3 * LSB
        values = ideal.filter_codes(samples, [18 + 16 * frame for frame in range(7)],
                                    np.ones(len(samples), bool), LSB) - 63.5
        worst = np.maximum(worst, np.abs(values))
    assert np.all(worst[:2] < 1e-9)
    assert worst[2 + reject.SETTLE_FRAMES - 1] > 0.1
    assert np.all(worst[2 + reject.SETTLE_FRAMES:] < 0.1)


@pytest.mark.parametrize("phase", PHASES)
def test_rejection_of_an_ideal_filter(bench, phase):
    figures = bench(reject, five_megahertz(phase), 8)
    assert figures["tone_lsb"] == pytest.approx(64, abs=1e-3)
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(64), abs=0.01)


@pytest.mark.parametrize("a_error, b_error", [(1, -3), (-3, 1), (3, -3), (-3, 3)])
def test_rejection_judges_each_cdac(bench, a_error, b_error):
    figures = bench(reject, five_megahertz(), 8, error=per_cdac(a_error, b_error))
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(64 / 4), abs=0.01)


@pytest.mark.parametrize("frame, seen", [(0, True), (1, True), (4, False), (5, True), (6, True)])
def test_rejection_takes_the_reference_and_settled_frames(bench, frame, seen):
    figures = bench(reject, five_megahertz(), 8, error=in_frame(frame, 3))
    expected = 64 / 4 if seen else 64
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(expected), abs=0.01)


def test_rejection_refuses_a_tone_that_starts_inside_a_frame(bench):
    late = lambda t: five_megahertz()(t - 3 * CLOCK)
    with pytest.raises(SystemExit, match="does not start"):
        bench(reject, late, 10)


def test_rejection_needs_codes_of_both_cdacs(bench):
    with pytest.raises(SystemExit):
        bench(reject, five_megahertz(), 7)


# TONE
def test_tone_error_is_quantisation_only(bench):
    tone_wave = lambda t: 57.6 * LSB * math.sin(2 * math.pi * 1.25e6 * t)
    figures = bench(tone, tone_wave, 14)
    assert figures["codes"] >= 9
    assert figures["error_rms_lsb"] < 0.4
    assert bench(tone, tone_wave, 14, gain=(0.5, 1.0))["error_rms_lsb"] > 8


# TEST LATCH
@pytest.mark.parametrize("frame", [5, 6])
def test_mode_follows_the_controller_latch(tmp_path, frame):
    # TEST falls 1 ns after the edge that latches the frame, which is before
    # the slot-15 edge of the frame before, so that frame still samples in
    # test mode and the next one in filter mode.
    fall = synthetic.latch_time(frame) + 1e-9
    path = tmp_path / "codes.txt"
    synthetic.write(path, lambda t: 0.0, 12, test=lambda t: 1.2 if t < fall else 0.0, valid_from=1)
    record = Record(path, synthetic.VDD, synthetic.VREF)
    sampled = np.rint((record.last_slots - 18) / 16).astype(int)
    assert list(record.code_modes()) == [index <= frame for index in sampled]


@pytest.mark.parametrize("rise, first", [(synthetic.START + 1e-9, True),
                                         (synthetic.latch_time(0) + 1e-9, False)])
def test_mode_of_frame_zero_is_latched_at_the_third_edge(tmp_path, rise, first):
    # TEST rises after the first edge after reset, or just after the third
    path = tmp_path / "codes.txt"
    synthetic.write(path, lambda t: 0.0, 6, test=lambda t: 1.2 if t > rise else 0.0, valid_from=1)
    record = Record(path, synthetic.VDD, synthetic.VREF)
    assert list(record.code_modes()) == [first] + [True] * (len(record.codes) - 1)
