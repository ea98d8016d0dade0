import math

import numpy as np
import pytest

from bitrim import model

RAIL = 0.6
LSB = RAIL / 256
VREFL = 0.3
WINDOW_LSB = (RAIL - VREFL) / 256


def blocks(**changes):
    figures = dict(rail=RAIL, rise_s=0.0, fall_s=0.0, up_ohm=1e3, down_ohm=1e3, ladder_ohm=1e6,
                   levels=[0.0, RAIL], drops=[0.0, 0.0], offsets=[0.0, 0.0],
                   ladder_transfer=np.ones(255), ota_transfer=np.ones(255))
    figures.update(changes)
    return model.Blocks(**figures)


# STREAM

def test_stream_of_mid_scale_alternates():
    assert list(model.stream(128, 0, 6)) == [0, 1, 0, 1, 0, 1]


def test_stream_of_code_one_carries_once_a_period():
    bits = model.stream(1, 0, 512)
    assert list(np.nonzero(bits)[0] + 1) == [256, 512]


def test_stream_clamps_code_plus_trim():
    assert model.stream(250, 15, 256).sum() == 255
    assert model.stream(5, -16, 256).sum() == 0
    assert model.stream(128, -16, 256).sum() == 112


def test_stream_refuses_inputs_outside_the_modulator():
    with pytest.raises(model.ModelError):
        model.stream(256, 0, 8)
    with pytest.raises(model.ModelError):
        model.stream(128, 16, 8)


@pytest.mark.parametrize("code, tone", [(1, 31.25e3), (2, 62.5e3), (64, 2e6), (96, 1e6), (128, 4e6),
                                        (129, 31.25e3)])
def test_fundamental_at_gcd_over_256(code, tone):
    assert model.fundamental_hz(code, 0) == pytest.approx(tone)
    assert model.strongest_tone_hz(code, 0) == pytest.approx(tone)


def test_transitions_in_a_period():
    assert model.transitions(128, 0) == 256
    assert model.transitions(64, 0) == 128
    assert model.transitions(1, 0) == 2
    assert model.transitions(0, 0) == 0
    assert model.transitions(255, 0) == 2


# FILTER

def test_drive_level_is_the_code_share():
    level, _ = model.drive_coefficients(96, 0)
    assert level == pytest.approx(96 / 256)


def test_ripple_through_one_pole_matches_the_square_wave_answer():
    # Code 128 is a square wave of two clocks; through R C it swings tanh(T / 4 tau) of the rail.
    tau = 1e-6
    count = 256 * 64
    frequencies = model.harmonics(count)
    transfer = 1 / (1 + 2j * np.pi * frequencies * tau)
    expected = math.tanh(250e-9 / (4 * tau)) * 256
    assert model.ripple_lsb(128, 0, transfer) == pytest.approx(expected, rel=0.01)


def test_ripple_scales_with_the_transfer():
    transfer = 1 / (1 + 2j * np.pi * model.harmonics() * 20e-6)
    assert model.ripple_lsb(129, 0, transfer / 2) == pytest.approx(model.ripple_lsb(129, 0, transfer) / 2)


def test_worst_ripple_in_either_code_order():
    transfer = 1 / (1 + 2j * np.pi * model.harmonics() * 20e-6)
    forward = model.worst_ripple(transfer, codes=[33, 129, 128])
    backward = model.worst_ripple(transfer, codes=[128, 129, 33])
    assert forward == backward
    assert forward[1] in (33, 129)
    assert forward[0] > model.ripple_lsb(128, 0, transfer)


def test_worst_ripple_of_no_code_fails():
    with pytest.raises(model.ModelError):
        model.worst_ripple(np.ones(255), codes=[])


# CODE-DEPENDENT ERROR

def test_late_rising_edge_lowers_the_level_by_its_pulses():
    # 128 pulses of 1 ns less in a 32 us period: 0.6 V * 128 ns / 32 us = 2.4 mV.
    assert model.edge_error_v(128, 0, 1e-9, 0.0, RAIL) == pytest.approx(-2.4e-3)
    assert model.edge_error_v(128, 0, 0.0, 1e-9, RAIL) == pytest.approx(2.4e-3)
    assert model.edge_error_v(1, 0, 1e-9, 0.0, RAIL) == pytest.approx(-2.4e-3 / 128)


def test_stronger_pull_down_lowers_the_level():
    # Mid-scale: 0.6 V * 0.25 / 1 MOhm = 150 nA through 1 kOhm more on the pull-up.
    assert model.resistance_error_v(128, 0, 2e3, 1e3, 1e6, RAIL) == pytest.approx(-0.15e-3)
    assert model.resistance_error_v(128, 0, 1e3, 2e3, 1e6, RAIL) == pytest.approx(0.15e-3)
    assert model.resistance_error_v(0, 0, 2e3, 1e3, 1e6, RAIL) == 0.0


# CHAIN

def test_ideal_blocks_give_the_ideal_level():
    assert model.output_v(96, 0, blocks()) == pytest.approx(RAIL * 96 / 256)
    assert model.error_lsb(96, 0, blocks()) == pytest.approx(0.0, abs=1e-9)


def test_drop_and_offset_follow_the_level():
    chain = blocks(drops=[0.0, 2 * LSB], offsets=[LSB, -LSB])
    assert model.error_lsb(128, 0, chain) == pytest.approx(-1.0)
    assert model.error_lsb(0, 0, chain) == pytest.approx(1.0)


def test_blocks_refuse_missing_figures():
    with pytest.raises(model.ModelError):
        blocks(up_ohm=float("nan"))
    with pytest.raises(model.ModelError):
        blocks(ladder_ohm=0.0)
    with pytest.raises(model.ModelError):
        blocks(levels=[RAIL, 0.0])
    with pytest.raises(model.ModelError):
        blocks(ota_transfer=np.ones(10))


# TRIM AND LINEARITY

def test_trim_takes_out_the_offset():
    chain = blocks(offsets=[2.3 * LSB, 2.3 * LSB])
    assert model.trim_word(chain) == -2
    word, error, _ = model.inl_lsb(chain)
    assert word == -2
    assert error == pytest.approx(0.3)


def test_inl_names_the_worst_code_in_either_sign():
    # A pull-up 10 kOhm stronger than the pull-down raises mid-scale most, so after trim at
    # code 128 the ends read low, code 32 the lowest.
    chain = blocks(up_ohm=1e3, down_ohm=11e3)
    word, error, code = model.inl_lsb(chain)
    assert error < 0
    assert code in (32, 224)
    raised = blocks(up_ohm=11e3, down_ohm=1e3)
    _, error_raised, _ = model.inl_lsb(raised)
    assert error_raised > 0


def test_trim_outside_its_range_fails():
    with pytest.raises(model.trim.TrimError):
        model.trim_word(blocks(offsets=[30 * LSB, 30 * LSB]))


# SECOND REFERENCE RAIL

def test_ideal_blocks_sit_on_the_window_line():
    window = blocks(vrefl=VREFL, levels=[VREFL, RAIL])
    for code in range(32, 225):
        assert model.output_v(code, 0, window) == pytest.approx(VREFL + WINDOW_LSB * code, abs=1e-12)
        assert model.error_lsb(code, 0, window) == pytest.approx(0.0, abs=1e-9)


def test_edge_skew_scales_with_the_span():
    # 1 ns late rise at mid-scale: 0.3 V * 128 ns / 32 us = 1.2 mV, the same as a 0 to 0.3 V
    # rail, and -1.024 LSB of either window, as at vrefl 0 where it is 2.4 mV.
    window = blocks(vrefl=VREFL, rise_s=1e-9)
    narrow = blocks(rail=RAIL - VREFL, rise_s=1e-9)
    full = blocks(rise_s=1e-9)
    assert model.output_v(128, 0, window) - VREFL == pytest.approx(model.output_v(128, 0, narrow))
    assert model.output_v(128, 0, window) - (VREFL + 128 * WINDOW_LSB) == pytest.approx(-1.2e-3)
    for chain in (window, narrow, full):
        assert model.error_lsb(128, 0, chain) == pytest.approx(-1.024)


def test_resistance_error_scales_with_the_span():
    # Mid-scale: 0.3 V * 0.25 / 1 MOhm = 75 nA through 1 kOhm more on the pull-up.
    window = blocks(vrefl=VREFL, up_ohm=2e3)
    assert model.output_v(128, 0, window) - (VREFL + 128 * WINDOW_LSB) == pytest.approx(-75e-6)
    assert model.error_lsb(128, 0, window) == pytest.approx(-0.064)
    assert model.error_lsb(128, 0, blocks(up_ohm=2e3)) == pytest.approx(-0.064)


def test_fixed_offset_doubles_in_the_window():
    offset = dict(offsets=[LSB, LSB])
    assert model.error_lsb(128, 0, blocks(**offset)) == pytest.approx(1.0)
    assert model.error_lsb(128, 0, blocks(vrefl=VREFL, **offset)) == pytest.approx(2.0)


def test_drop_follows_the_level_in_the_window():
    window = blocks(vrefl=VREFL, levels=[VREFL, RAIL], drops=[0.0, 2 * WINDOW_LSB])
    assert model.error_lsb(128, 0, window) == pytest.approx(-1.0)
    assert model.error_lsb(0, 0, window) == pytest.approx(0.0, abs=1e-9)


def test_ripple_is_the_same_in_lsb_of_any_window():
    # The drive swings the span, so a 0.3 V window halves the ripple in volts and the LSB alike.
    transfer = 1 / (1 + 2j * np.pi * model.harmonics() * 20e-6)
    level, coefficients = model.drive_coefficients(171, 0)
    wave = model.periodic_waveform(level, coefficients, transfer)
    ripple_v = (RAIL - VREFL) * (wave.max() - wave.min())
    assert ripple_v / WINDOW_LSB == pytest.approx(model.ripple_lsb(171, 0, transfer))


def test_trim_in_the_window():
    window = blocks(vrefl=VREFL, levels=[VREFL, RAIL], offsets=[2.3 * WINDOW_LSB, 2.3 * WINDOW_LSB])
    assert model.trim_word(window) == -2
    word, error, _ = model.inl_lsb(window)
    assert word == -2
    assert error == pytest.approx(0.3)


@pytest.mark.parametrize("vrefl", [-0.01, RAIL, 0.7, float("nan")])
def test_vrefl_outside_the_window_fails(vrefl):
    with pytest.raises(model.ModelError):
        blocks(vrefl=vrefl)


# NOISE

def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequencies = np.linspace(0, 1e6, 101)
    assert model.integrated_noise_v(frequencies, np.full(101, 1e-8)) == pytest.approx(1e-5)
    assert model.integrated_noise_v(frequencies, np.full(101, 2e-8)) == pytest.approx(2e-5)


def test_noise_spectrum_must_be_whole():
    with pytest.raises(model.ModelError):
        model.integrated_noise_v([1.0], [1e-8])
    with pytest.raises(model.ModelError):
        model.integrated_noise_v([1.0, 2.0], [1e-8, float("nan")])


def test_noise_share_adds_powers():
    assert model.noise_share({"r1": 3e-6, "m1": 4e-6}, {"r1"}) == pytest.approx(9 / 25)
    assert model.noise_share({"m1": 4e-6, "r1": 3e-6}, {"r1"}) == pytest.approx(9 / 25)
    with pytest.raises(model.ModelError):
        model.noise_share({}, {"r1"})


# GAIN TRIM

NOMINAL = (0.0, RAIL)


def test_gain_word_moves_codes_about_the_pivot():
    ideal = blocks()
    assert model.output_v(224, 0, ideal, gain=32) - model.output_v(224, 0, ideal) == pytest.approx(3 * LSB)
    assert model.output_v(32, 0, ideal, gain=32) - model.output_v(32, 0, ideal) == pytest.approx(-3 * LSB)
    assert model.output_v(128, 0, ideal, gain=63) == pytest.approx(model.output_v(128, 0, ideal))
    assert model.output_v(128, 0, ideal, fine=8) == pytest.approx(129 * LSB)


def test_rail_high_needs_the_gain_trim():
    part = blocks().on_rail(RAIL * 1.015)
    word, alone, alone_code = model.inl_lsb(part, line=NOMINAL)
    words, three, _ = model.inl_three_lsb(part, line=NOMINAL)
    # Code 128 reads 129.92, so trim -2 leaves (32 - 2) x 1.015 - 32 = -1.55 LSB at code 32
    assert word == -2
    assert alone == pytest.approx(-1.55, abs=1e-6)
    assert alone_code == 32
    assert words[2] < 0
    assert abs(three) < 0.55


def test_routine_predicts_an_exactly_linear_part():
    part = blocks().on_rail(RAIL * 0.985)
    chosen = model.trim_words(part, NOMINAL)
    worst, code = model.worst_error(part, range(32, 225), (chosen.trim, chosen.fine, chosen.gain), NOMINAL)
    assert worst == pytest.approx(chosen.predicted_lsb, abs=1e-6)
    assert chosen.gain > 0


def test_window_error_curve_in_its_own_lsb():
    window = blocks(vrefl=VREFL, levels=[VREFL, RAIL])
    assert model.error_curve(window, [32, 128, 224]) == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)
    assert model.error_curve(window, [128], (2, 0, 0)) == pytest.approx([2.0])


def test_rail_below_vrefl_is_refused():
    with pytest.raises(model.ModelError):
        blocks(vrefl=VREFL, levels=[VREFL, RAIL]).on_rail(0.25)
