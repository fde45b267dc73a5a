import math
import os
import re

import numpy as np
import pytest

import synthetic
from ourif import agree, ideal
from ourif.agree import AgreementError, Code, code_time
from ourif.codes import CLOCK, FRAME
from ourif.model import ideal_parameters
from ourif.waves import WaveError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = synthetic.LSB
VCM = 0.6
DELAY = 1.5e-9
FIRST = 2
LAST = 13
FIRST_RISE = agree.FRAME_ZERO - 3 * CLOCK       # PH1D falls three times before frame 0


def sampling_edges(count=300):
    return FIRST_RISE + np.arange(count) * CLOCK + CLOCK / 2 + DELAY


def ideal_codes(points):
    """Codes of an exact converter on the staircase, by sampling frame."""
    instants = sampling_edges((LAST + 1) * 16 + 3)
    samples = agree.level_at(points, instants)
    frames = range(FIRST, LAST + 1)
    values = ideal.filter_codes(samples, [16 * frame + 18 for frame in frames],
                                np.ones(len(samples), bool), LSB)
    return {frame: int(round(value)) for frame, value in zip(frames, values)}


def codes(values, first=FIRST):
    return [Code(first + index, value, "AB"[(first + index) % 2]) for index, value in enumerate(values)]


def records(by_frame):
    rows = []
    for frame in range(max(by_frame) + 1):
        valid = frame in by_frame
        rows.append((code_time(frame), by_frame.get(frame, 0), int(valid), "AB"[frame % 2]))
    return rows


STAIRS = [20, 85, 100, 30, 12, 44, 110, 117, 60, 15, 9, 71]


# COMPARISON
def test_equal_codes_read_zero():
    pairs = agree.match(codes(STAIRS), codes(STAIRS))
    assert len(pairs) == 12
    assert agree.rms_difference(pairs) == 0.0


def test_known_difference_gives_its_rms():
    model = list(STAIRS)
    model[2] += 1
    model[7] -= 1
    model[11] += 1
    pairs = agree.match(codes(STAIRS), codes(model))
    assert agree.rms_difference(pairs) == pytest.approx(0.5)


def test_factor_of_two_and_sign():
    pairs = agree.match(codes(STAIRS), codes([value - 2 for value in STAIRS]))
    assert agree.rms_difference(pairs) == pytest.approx(2.0)
    assert agree.mean_difference(pairs) == pytest.approx(2.0)
    pairs = agree.match(codes([value - 2 for value in STAIRS]), codes(STAIRS))
    assert agree.rms_difference(pairs) == pytest.approx(2.0)
    assert agree.mean_difference(pairs) == pytest.approx(-2.0)


def test_codes_are_paired_by_frame_not_by_order():
    model = list(reversed(codes(STAIRS)))
    pairs = agree.match(codes(STAIRS), model)
    assert [frame for frame, *_ in pairs] == list(range(FIRST, LAST + 1))
    assert agree.rms_difference(pairs) == 0.0


def test_one_frame_lag_shows():
    lagged = [STAIRS[0]] + STAIRS[:-1]
    expected = math.sqrt(np.mean(np.diff(STAIRS) ** 2) * 11 / 12)
    pairs = agree.match(codes(STAIRS), codes(lagged))
    assert agree.rms_difference(pairs) == pytest.approx(expected)


def test_one_frame_shift_of_the_model_fails():
    by_frame = dict(zip(range(FIRST, LAST + 1), STAIRS))
    shifted = [(time + FRAME, code, valid, "BA"["AB".index(cdac)])
               for time, code, valid, cdac in records(by_frame)]
    with pytest.raises(AgreementError):
        agree.match(codes(STAIRS), agree.model_codes(shifted))


def test_extra_codes_past_the_shorter_side_are_left_out():
    pairs = agree.match(codes(STAIRS + [50]), codes(STAIRS))
    assert len(pairs) == 12


# MISSING AND GARBLED CODES
def test_missing_transistor_code_fails():
    transistor = [code for code in codes(STAIRS) if code.frame != 9]
    with pytest.raises(AgreementError, match="frame 9"):
        agree.match(transistor, codes(STAIRS))


def test_missing_model_code_fails():
    by_frame = dict(zip(range(FIRST, LAST + 1), STAIRS))
    del by_frame[9]
    with pytest.raises(AgreementError, match="frame 9"):
        agree.match(codes(STAIRS), agree.model_codes(records(by_frame)))


def test_late_first_code_fails():
    with pytest.raises(AgreementError, match="11 codes"):
        agree.match(codes(STAIRS), codes(STAIRS[1:], first=FIRST + 1))


def test_early_codes_of_one_side_are_left_out():
    pairs = agree.match(codes(STAIRS), codes([64, 64] + STAIRS, first=FIRST - 2))
    assert [frame for frame, *_ in pairs] == list(range(FIRST, LAST + 1))
    assert agree.rms_difference(pairs) == 0.0


def test_codes_before_the_first_compared_frame_are_left_out():
    pairs = agree.match(codes([64, 64] + STAIRS, first=FIRST - 2), codes([60, 70] + STAIRS, first=FIRST - 2))
    assert [frame for frame, *_ in pairs] == list(range(FIRST, LAST + 1))
    assert agree.rms_difference(pairs) == 0.0


def test_too_few_codes_fail():
    with pytest.raises(AgreementError, match="11 codes"):
        agree.match(codes(STAIRS[:11]), codes(STAIRS))
    with pytest.raises(AgreementError, match="11 codes"):
        agree.match(codes(STAIRS), codes(STAIRS[:11]))
    with pytest.raises(AgreementError):
        agree.match([], codes(STAIRS))


@pytest.mark.parametrize("row", [
    (1.3725e-6, "x", 1, "B"),
    (1.3725e-6, 64.5, 1, "B"),
    (1.3725e-6, 64, 2, "B"),
    (1.3725e-6, 64, 1, "C"),
    (1.3725e-6, 64, 1, "-"),
    (float("nan"), 64, 1, "B"),
    (1.3725e-6, 64, 1),
    (1.4725e-6, 64, 1, "B"),
])
def test_garbled_model_record_fails(row):
    with pytest.raises(AgreementError):
        agree.model_codes([row])


def test_model_records_read_frames_and_validity():
    by_frame = dict(zip(range(FIRST, LAST + 1), STAIRS))
    read = agree.model_codes([(code_time(-1), 0, 0, "-")] + records(by_frame))
    assert [code.frame for code in read] == list(range(FIRST, LAST + 1))
    assert [code.code for code in read] == STAIRS
    assert read[0].cdac == "AB"[FIRST % 2]


@pytest.mark.parametrize("bad", [Code(9, 128, "B"), Code(9, -1, "B"), Code(9, 60, "A")])
def test_out_of_range_or_wrong_cdac_fails(bad):
    transistor = [bad if code.frame == 9 else code for code in codes(STAIRS)]
    with pytest.raises(AgreementError):
        agree.match(transistor, codes(STAIRS))


def test_duplicate_frame_fails():
    with pytest.raises(AgreementError):
        agree.match(codes(STAIRS) + codes([30]), codes(STAIRS))


# STIMULUS
def test_levels_cover_both_signs_out_of_order():
    levels = np.array(agree.LEVELS)
    assert len(levels) == 8
    assert levels.max() > 0.75 * 64 and levels.min() < -0.75 * 64
    assert np.all(np.abs(levels) < 60)
    assert np.count_nonzero(np.diff(np.sign(np.diff(levels)))) >= 2


def test_edges_sit_between_sampling_edges():
    instants = sampling_edges()
    for time in agree.edges():
        assert np.min(np.abs(instants - time)) > 6e-9
    agree.check_edges(instants)


def test_edge_near_a_sampling_edge_fails():
    instants = np.append(sampling_edges(), agree.edges()[3] + 2e-9)
    with pytest.raises(AgreementError):
        agree.check_edges(instants)


def test_samples_take_each_level_from_its_clock():
    points = agree.staircase(LSB)
    instants = sampling_edges()
    for index, clock in enumerate(agree.EDGE_CLOCKS):
        before, after = agree.level_at(points, instants[[clock + 2, clock + 3]]) / LSB
        assert before == pytest.approx(agree.LEVELS[index])
        assert after == pytest.approx(agree.LEVELS[index + 1])
    assert points[-1][0] == agree.STOP


def test_compared_codes_cover_the_steps():
    by_frame = ideal_codes(agree.staircase(LSB))
    spread = list(by_frame.values())
    assert len(spread) == agree.EXPECTED_CODES
    assert min(spread) < 20 and max(spread) > 108
    assert len(set(spread)) == len(spread)


def test_deck_carries_the_model_stimulus():
    points = agree.staircase(LSB)
    deck = agree.compose(ROOT, "header.spice", "cells.spice", VCM, points)
    sources = {}
    for name in ("VINP", "VINN"):
        numbers = re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", deck, re.M).group(1).split()
        sources[name] = np.array(numbers, dtype=float).reshape(-1, 2)
    rows = np.array(agree.stimulus_rows(points))
    assert np.allclose(sources["VINP"][:, 0], rows[:, 0], rtol=1e-5)
    assert np.allclose(sources["VINP"][:, 1] - sources["VINN"][:, 1], rows[:, 1], atol=1e-8)
    assert np.allclose(sources["VINP"][:, 1] + sources["VINN"][:, 1], 2 * VCM, atol=1e-8)
    assert np.all(rows[:, 2] == 0)
    assert f".tran 2n {agree.STOP:.6g}" in deck
    assert "reltol=5e-3" in deck and "method=gear" in deck


# TRANSISTOR RECORD
def transistor_wave(by_frame, points, stop=agree.STOP):
    time = np.arange(0.0, stop + 1e-12, 0.25e-9)
    phase = (time - FIRST_RISE - DELAY) % CLOCK
    ph1d = np.where((phase < CLOCK / 2) & (time >= FIRST_RISE + DELAY), synthetic.VDD, 0.0)
    dvalid = np.zeros_like(time)
    aiso = np.zeros_like(time)
    bits = np.zeros((7, len(time)))
    for frame, code in sorted(by_frame.items()):
        begin = code_time(frame) + 0.4e-9
        dvalid[(time >= begin) & (time < begin + CLOCK)] = synthetic.VDD
        converting = (time >= begin - 10 * CLOCK) & (time < begin + 6 * CLOCK)
        aiso[converting] = synthetic.VDD if frame % 2 == 0 else 0.0
        for bit in range(7):
            bits[bit, time >= begin] = synthetic.VDD * ((code >> bit) & 1)
    volts = agree.level_at(points, time)
    wave = {"time": time, "v(dvalid)": dvalid, "v(aiso)": aiso, "v(xcore.xphase.ph1d)": ph1d,
            "v(inp_src)": VCM + volts / 2, "v(inn_src)": VCM - volts / 2}
    for bit in range(7):
        wave[f"v(dout{bit})"] = bits[bit]
    return wave


def write_wave(path, wave):
    names = list(wave)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*wave.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_transistor_codes_are_read_by_frame():
    points = agree.staircase(LSB)
    by_frame = ideal_codes(points)
    read = agree.transistor_codes(transistor_wave(by_frame, points), synthetic.VDD)
    assert {code.frame: code.code for code in read} == by_frame
    assert all(code.cdac == "AB"[code.frame % 2] for code in read)


def test_short_transient_fails(tmp_path):
    points = agree.staircase(LSB)
    write_wave(tmp_path / "wave.txt", transistor_wave({5: 64}, points, stop=2e-6))
    with pytest.raises(AgreementError):
        agree.read_transistors(tmp_path / "wave.txt")


def test_record_without_a_probe_fails(tmp_path):
    points = agree.staircase(LSB)
    wave = transistor_wave({5: 64}, points)
    del wave["v(aiso)"]
    write_wave(tmp_path / "wave.txt", wave)
    with pytest.raises(WaveError):
        agree.read_transistors(tmp_path / "wave.txt")


def test_sources_off_the_staircase_fail():
    points = agree.staircase(LSB)
    wave = transistor_wave({5: 64}, points)
    wave["v(inp_src)"] = wave["v(inp_src)"] + 0.5 * LSB * (wave["time"] > 2e-6)
    with pytest.raises(AgreementError):
        agree.check_stimulus(wave, points, synthetic.VDD)
    agree.check_stimulus(transistor_wave({5: 64}, points), points, synthetic.VDD)


# WHOLE BENCH WITH A STAND-IN MODEL
@pytest.fixture
def bench(tmp_path, monkeypatch, capsys):
    """Runs main with a stand-in model and a written transistor record.

    The stand-in converts the stimulus that it is handed with the ideal filter,
    so it also checks the stimulus passed through the model interface.
    """
    for name, value in (("VDD", synthetic.VDD), ("VREF", synthetic.VREF), ("VCM", VCM),
                        ("DIR", tmp_path), ("HEADER", "header.spice"), ("NETLIST", "cells.spice")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    calls = {}

    def run(transistor_error=None, model_error=None, spice_fails=False, dropped=()):
        points = agree.staircase(LSB)
        exact = ideal_codes(points)

        def simulate(parameters, stimulus, folder, seed=1, stop=None):
            calls.update(parameters=parameters, seed=seed, stop=stop, folder=folder)
            handed = [(float(time), float(volts)) for time, volts, test in stimulus]
            by_frame = ideal_codes(handed)
            for frame, shift in (model_error or {}).items():
                by_frame[frame] += shift
            return records(by_frame)

        def run_transistors(folder, deck, log):
            if spice_fails:
                raise AgreementError("ngspice: Timestep too small")
            by_frame = dict(exact)
            for frame, shift in (transistor_error or {}).items():
                by_frame[frame] += shift
            write_wave(tmp_path / agree.WAVE_FILE, transistor_wave(by_frame, points))

        parameters = {"ktc": 1, "mismatch": 1, "comparator_noise_v": 1e-3, "offset_v": 1e-3}
        for name in dropped:
            del parameters[name]
        monkeypatch.setattr(agree, "corner_parameters", lambda folder: parameters)
        monkeypatch.setattr(agree, "simulate", simulate)
        monkeypatch.setattr(agree, "run_transistors", run_transistors)
        capsys.readouterr()
        agree.main()
        printed = capsys.readouterr().out
        return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.M)}, printed

    run.calls = calls
    return run


def test_bench_reads_zero_for_equal_codes(bench):
    figures, printed = bench()
    assert figures["codes"] == 12
    assert figures["rms_error_lsb"] == 0.0
    assert bench.calls["stop"] == agree.STOP and bench.calls["seed"] == agree.MODEL_SEED
    assert bench.calls["parameters"] == {"ktc": 0, "mismatch": 0, "comparator_noise_v": 0,
                                         "offset_v": 1e-3}
    rows = re.findall(r"^\s+(\d+)\s+[AB]\s+(\d+)\s+(\d+)\s+[+-]?\d+\s+(\S+)$", printed, re.M)
    assert len(rows) == 12
    assert all(abs(float(value) - int(code)) <= 0.5 for _, code, _, value in rows)


def test_bench_reads_a_known_error(bench):
    figures, _ = bench(transistor_error={6: 1, 10: 1}, model_error={12: 2})
    assert figures["rms_error_lsb"] == pytest.approx(math.sqrt(6 / 12))
    assert figures["mean_error_lsb"] == pytest.approx(0.0)


def test_bench_fails_on_a_failed_simulation(bench):
    with pytest.raises(SystemExit):
        bench(spice_fails=True)


def test_bench_fails_when_the_model_cannot_be_quietened(bench):
    with pytest.raises(SystemExit):
        bench(dropped=["mismatch"])


# BUILT MODEL
def test_ideal_model_gives_the_ideal_codes_of_the_staircase(tmp_path):
    points = agree.staircase(LSB)
    rows = agree.simulate(ideal_parameters(), agree.stimulus_rows(points), str(tmp_path),
                          seed=agree.MODEL_SEED, stop=agree.STOP)
    read = {code.frame: code.code for code in agree.model_codes(rows)}
    assert {frame: read.get(frame) for frame in range(FIRST, LAST + 1)} == ideal_codes(points)
