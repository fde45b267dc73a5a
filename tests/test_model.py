import math

import numpy as np
import pytest

from ourif import ideal, model
from ourif.codes import lsb_volts

LSB = lsb_volts(1.0)


def quadrature(gain, amplitude, shrink, offset, phases):
    """Held values of a filter that passes a tone at `shrink` of its DC gain."""
    size = gain * amplitude * shrink
    return offset + size * np.cos(phases), offset + size * np.sin(phases)


# ATTENUATION
def test_quadrature_reads_a_known_attenuation():
    cosine, sine = quadrature(0.9, 0.5, 0.1, 0.02, np.linspace(0, 6, 7))
    assert model.quadrature_attenuation_db(0.5, 0.9, 0.02, cosine, sine) == pytest.approx(20.0, abs=1e-9)


def test_quadrature_sees_a_doubled_output():
    cosine, sine = quadrature(0.9, 0.5, 0.2, 0.02, np.linspace(0, 6, 7))
    assert model.quadrature_attenuation_db(0.5, 0.9, 0.02, cosine, sine) == pytest.approx(13.98, abs=0.01)


def test_quadrature_takes_the_worst_frame():
    cosine, sine = quadrature(1.0, 1.0, 0.1, 0.0, np.zeros(3))
    cosine[1] *= 2
    assert model.quadrature_attenuation_db(1.0, 1.0, 0.0, cosine, sine) == pytest.approx(13.98, abs=0.01)


def test_quadrature_removes_the_offset_with_its_sign():
    cosine, sine = quadrature(1.0, 1.0, 0.01, -0.05, np.linspace(0, 6, 7))
    assert model.quadrature_attenuation_db(1.0, 1.0, -0.05, cosine, sine) == pytest.approx(40.0, abs=1e-9)
    assert model.quadrature_attenuation_db(1.0, 1.0, 0.05, cosine, sine) < 20


def test_dc_line_in_both_orders():
    assert model.dc_line(-0.9, -0.81, 0.9, 0.81) == pytest.approx((0.9, 0.0))
    assert model.dc_line(0.9, 0.83, -0.9, -0.79) == pytest.approx((0.9, 0.02))


def test_dc_line_refuses_a_swapped_sign():
    with pytest.raises(ValueError):
        model.dc_line(-0.9, 0.81, 0.9, -0.81)


def test_worst_attenuation_in_both_orders():
    pairs = [(9e6, 34.0), (11e6, 32.5)]
    assert model.worst_attenuation(pairs) == (11e6, 32.5)
    assert model.worst_attenuation(pairs[::-1]) == (11e6, 32.5)


def test_attenuation_needs_frames():
    with pytest.raises(ValueError):
        model.quadrature_attenuation_db(1.0, 1.0, 0.0, [], [])
    with pytest.raises(ValueError):
        model.worst_attenuation([])


# SNDR
def two_tones(second):
    index = np.arange(256)
    return 60 * np.sin(2 * math.pi * 17 * index / 256) + second * np.sin(2 * math.pi * 40 * index / 256)


def test_sndr_of_a_known_spur():
    assert model.sndr_db(two_tones(0.6), 17) == pytest.approx(40.0, abs=1e-6)


def test_sndr_sees_a_doubled_spur():
    assert model.sndr_db(two_tones(1.2), 17) == pytest.approx(33.98, abs=0.01)


def test_sndr_of_an_ideal_seven_bit_quantiser():
    index = np.arange(4096)
    codes = np.floor(63.9 * np.sin(2 * math.pi * 1021 * index / 4096) + 64)
    assert model.sndr_db(codes, 1021) == pytest.approx(6.02 * 7 + 1.76, abs=0.5)


def test_sndr_refuses_an_incoherent_tone():
    with pytest.raises(ValueError):
        model.sndr_db(two_tones(0.6), 16)
    with pytest.raises(ValueError):
        model.sndr_db([64] * 8, 3)


# NOISE ESTIMATE
def test_comparator_noise_of_a_white_spectrum(tmp_path):
    integration = 0.3e-9
    frequency = np.linspace(0, 400 / integration, 400001)
    np.savetxt(tmp_path / "noise.txt", np.column_stack([frequency, np.full_like(frequency, 1e-17)]))
    expected = math.sqrt(1e-17 / (2 * integration))
    assert model.comparator_noise(tmp_path / "noise.txt", integration) == pytest.approx(expected, rel=0.01)
    assert model.comparator_noise(tmp_path / "noise.txt", integration / 4) == pytest.approx(2 * expected, rel=0.01)


def test_comparator_noise_refuses_a_garbled_spectrum(tmp_path):
    (tmp_path / "noise.txt").write_text("1e3 nan-ish\n")
    with pytest.raises(ValueError):
        model.comparator_noise(tmp_path / "noise.txt", 1e-10)


# SHARE-GATE CHARGE
def share_end(history, bank, charge, slope, history_cap=1e-12, bank_cap=0.5e-12, vcm=0.6):
    """Share level of a net whose four gates hold charge + slope (v - vcm) while on."""
    net = history_cap + bank_cap
    shared = (history_cap * history + bank_cap * bank) / net
    return (shared - 4 * (charge - slope * vcm) / net) / (1 + 4 * slope / net)


def test_lent_line_reads_a_known_charge():
    shares = [(0.35, 1.1, share_end(0.35, 1.1, -0.2e-15, 1.5e-15)),
              (0.6, 1.1, share_end(0.6, 1.1, -0.2e-15, 1.5e-15))]
    slope, charge = model.lent_line(1e-12, 0.5e-12, shares, 0.6)
    assert slope == pytest.approx(1.5e-15, rel=1e-6)
    assert charge == pytest.approx(-0.2e-15, rel=1e-6)
    assert model.lent_line(1e-12, 0.5e-12, shares[::-1], 0.6) == pytest.approx((slope, charge), rel=1e-9)


def test_lent_line_keeps_the_sign():
    shares = [(0.35, 1.1, share_end(0.35, 1.1, 0.3e-15, -1e-15)),
              (0.6, 1.1, share_end(0.6, 1.1, 0.3e-15, -1e-15))]
    slope, charge = model.lent_line(1e-12, 0.5e-12, shares, 0.6)
    assert slope == pytest.approx(-1e-15, rel=1e-6)
    assert charge == pytest.approx(0.3e-15, rel=1e-6)


def test_lent_line_of_a_plain_share_is_zero():
    shares = [(0.35, 1.1, 0.6), (0.6, 1.1, (1e-12 * 0.6 + 0.5e-12 * 1.1) / 1.5e-12)]
    assert model.lent_line(1e-12, 0.5e-12, shares, 0.6) == pytest.approx((0.0, 0.0), abs=1e-24)


def test_lent_line_refuses_bad_shares():
    with pytest.raises(model.ModelError):
        model.lent_line(0.0, 0.5e-12, [(0.35, 1.1, 0.6), (0.6, 1.1, 0.77)], 0.6)
    with pytest.raises(model.ModelError):
        model.lent_line(1e-12, 0.5e-12, [(0.35, 1.1, 0.6), (0.6, 0.62, 0.61)], 0.6)


# FILES
def test_parameter_file_round_trip(tmp_path):
    parameters = model.ideal_parameters()
    model.write_parameters(parameters, tmp_path / "params.txt")
    assert model.read_parameters(tmp_path / "params.txt") == pytest.approx(parameters)


def test_missing_parameter_fails(tmp_path):
    parameters = model.ideal_parameters()
    del parameters["c_b7_f"]
    with pytest.raises(model.ModelError):
        model.write_parameters(parameters, tmp_path / "params.txt")


def test_garbled_files_fail(tmp_path):
    (tmp_path / "params.txt").write_text("d_s 1.5e-9\nvref_v one\n")
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "params.txt")
    (tmp_path / "codes.txt").write_text("1.35e-07 64 1 A\n3.35e-07 64 1\n")
    with pytest.raises(model.ModelError):
        model.read_codes(tmp_path / "codes.txt")
    (tmp_path / "held.txt").write_text("2.55e-07 C 0.1\n")
    with pytest.raises(model.ModelError):
        model.read_held(tmp_path / "held.txt")


# BUILT MODEL
# The model with equal units, no parasitics, no noise and no offset must give
# the codes of the ideal H(z) from rest, each within half a code of the ideal
# bin centre, from the first valid code on.
def test_ideal_model_is_the_filter(tmp_path):
    parameters = model.ideal_parameters()

    def signal(t):
        return 0.5 * math.sin(2 * math.pi * 0.7e6 * t) + 0.2 * math.sin(2 * math.pi * 3.1e6 * t + 1)

    points, instants = model.sampled_stimulus(signal, parameters["d_s"], 12)
    codes = model.simulate(parameters, points, tmp_path)
    assert [valid for at, code, valid, cdac in codes][:3] == [0, 1, 1]
    converted = [(at, code) for at, code, valid, cdac in codes if valid]
    assert converted[0][0] == pytest.approx(model.CODE_EDGE + model.FRAME, abs=1e-12)
    last_slots = [16 * round((at - model.CODE_EDGE) / model.FRAME) - 1 for at, code in converted]
    samples = np.array([signal(t) for t in instants])
    expected = ideal.filter_codes(samples, last_slots, np.ones(len(samples), bool), LSB)
    assert len(converted) >= 8
    assert np.max(np.abs(np.array([code for at, code in converted]) - expected)) <= 0.5 + 1e-6


def test_ideal_model_in_test_mode(tmp_path):
    parameters = model.ideal_parameters()
    levels = [-40.25, 12.75, 55.25, -3.75]

    def signal(t):
        return levels[int(t / model.FRAME) % 4] * LSB

    points, instants = model.sampled_stimulus(signal, parameters["d_s"], 8, test=True)
    codes = model.simulate(parameters, points, tmp_path)
    converted = [(at, code) for at, code, valid, cdac in codes if at > model.CODE_EDGE + 0.5 * model.FRAME]
    last_slots = [16 * round((at - model.CODE_EDGE) / model.FRAME) - 1 for at, code in converted]
    expected = ideal.test_codes([signal(t) for t in instants], last_slots, LSB)
    assert len(converted) >= 6
    assert np.max(np.abs(np.array([code for at, code in converted]) - expected)) <= 0.5 + 1e-6


def test_ideal_model_attenuation_matches_table(tmp_path, monkeypatch):
    # Ideal attenuation 22.24 dB from 4 to 6 MHz and 33.36 dB from 9 to 11 MHz (Lin et al., Table I)
    monkeypatch.setattr(model, "SEEDS", (1,))
    worst, lines = model.attenuation_figures(model.ideal_parameters(), tmp_path)
    assert worst["atten_4_6_db"][1] == pytest.approx(22.24, abs=0.05)
    assert worst["atten_9_11_db"][1] == pytest.approx(33.36, abs=0.05)
    assert lines["A"][0] == pytest.approx(1.0, abs=1e-4)
