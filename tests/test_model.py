import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ravix import blocks, ideal, model
from ravix.bench import BenchError
from ravix.loop import GainCurve
from ravix.recombine import recombine, sndr_db

CASES = Path(__file__).resolve().parent / "cases" / "model"
WORDS = 1024
BIN = 17
TONES = (17, 29, 41)


def ideal_loop_sndr(amplitude_dbfs):
    amplitude = 0.5 * 10.0 ** (amplitude_dbfs / 20.0)
    n = np.arange((WORDS + 2) * 8) - 16
    run = ideal.run_loop(amplitude * np.sin(2.0 * np.pi * BIN * n / (8 * WORDS)), x1_start=1e-3)
    return sndr_db(recombine(run.v1, run.codes, run.cycle0)[2:])


def mean_error(params, amplitude_dbfs=-6.0):
    return float(np.mean([model.error_v2(model.sndr_at(params, amplitude_dbfs, WORDS, tone), amplitude_dbfs)
                          for tone in TONES]))


# IDEAL MODEL
def test_ideal_model_follows_the_ideal_loop():
    assert model.sndr_at(model.Parameters(), -6.0, WORDS, BIN) == pytest.approx(ideal_loop_sndr(-6.0), abs=0.5)


def test_ideal_states_match():
    u = ideal.sine_input(800, 0.25, 3, 100)
    run = model.run_loop(model.Parameters(), u)
    reference = ideal.run_loop(u, x1_start=1e-3)
    assert np.array_equal(run.v1, reference.v1)
    assert np.array_equal(run.codes, reference.codes)
    assert np.allclose(run.x2, reference.x2, atol=1e-9)


def test_published_model_peaks_near_89_db():
    params = model.published(bits=8)
    words, _ = model.sine_words(params, -4.0, words=WORDS, signal_bin=BIN)
    assert 84.0 < model.snr_db(words, BIN) < 92.0


# KNOWN ANSWERS
def test_leak_that_halves_the_ntf_depth():
    """A pole at 1 - pi/OSR puts each zero's depth at the band edge, halving the NTF's depth in dB there.

    The loop's cancellation then leaves e1 (power about 1/12 of a full level step squared, here 0.25/3)
    through 2*eps*(1 - z^-1), whose in-band share is 4 eps^2 pi^2 / (3 OSR^3); that is 4e-6 loop units^2,
    about 1.4e-6 V^2, which swamps the 0.6e-9 V^2 of the ideal loop.
    """
    epsilon = math.pi / 32
    gain1 = GainCurve.flat(20.0 * math.log10((1.0 + model.A1) / epsilon))
    gain2 = GainCurve.flat(20.0 * math.log10((1.0 + model.A2 + model.B2) / epsilon))
    ideal_error = mean_error(model.Parameters())
    leaky_error = mean_error(model.Parameters(gain1=gain1, gain2=gain2))
    estimate = (0.25 / 3.0) * 4.0 * epsilon ** 2 * math.pi ** 2 / (3.0 * 32 ** 3) * model.VOLTS_PER_UNIT ** 2
    assert leaky_error > 10.0 * ideal_error
    assert estimate / 10.0 < leaky_error < estimate * 10.0


def test_gamma_off_by_an_eighth():
    """r = x2 - 9/32 v1 leaves (1/32) v1 in the residue, which F2 passes as (1/16)(1 - z^-1)^2 at the word
    rate: about 0.25 (1/512)^2 0.0175 loop units^2 in band, 6e-9 V^2, ten times the ideal loop's error."""
    ideal_error = mean_error(model.Parameters())
    high = mean_error(model.Parameters(gamma=model.GAMMA * 9 / 8))
    low = mean_error(model.Parameters(gamma=model.GAMMA * 7 / 8))
    estimate = 0.25 * (model.GAMMA / 8 / 16) ** 2 * 0.0175 * model.VOLTS_PER_UNIT ** 2
    for error in (high, low):
        assert error > 3.0 * ideal_error
        assert estimate / 4.0 < error - ideal_error < estimate * 4.0


def test_one_lsb_weight_error():
    """An MSB of 33 units in 65 adds +-1/128 to every residue code, three times the SAR's own
    quantization power, so the SNDR falls by a few dB, and never by more than the 6 dB of four times
    the power."""
    weights = np.array([33, 16, 8, 4, 2, 1, 1], dtype=float)
    wrong = model.Parameters(weights=tuple(weights / weights.sum()))
    loss = 10.0 * math.log10(mean_error(wrong) / mean_error(model.Parameters()))
    assert 1.0 < loss < 7.0


def test_offset_moves_the_dc_output():
    shifted = model.Parameters(int1_offset_v=3e-3)
    assert model.dc_output(shifted, 0.0) - model.dc_output(model.Parameters(), 0.0) == pytest.approx(
        3e-3 / model.VOLTS_PER_UNIT, rel=0.05)


def test_input_coefficient_sets_the_dc_gain():
    params = model.Parameters(a1_in=model.A1 * 1.01)
    assert model.dc_output(params, 0.5) == pytest.approx(0.25 * 1.01, rel=2e-3)
    assert model.dc_output(params, -0.5) == pytest.approx(-0.25 * 1.01, rel=2e-3)


def test_reference_kick_shrinks_the_dac_level():
    params = model.Parameters(decoupling_f=50e-12, cs1_f=2e-12, cd2_f=0.2e-12)
    assert 0.0 < params.reference_kick() * 1.1e-12 < 1e-3
    assert model.dc_output(params, 0.5) > 0.25


def test_quantizer_offset_adds_no_in_band_error():
    shifted = model.Parameters(quantizer_offset_v=10e-3)
    assert mean_error(shifted) < 1.5 * mean_error(model.Parameters())


def test_noise_lines_follow_the_folded_estimate():
    params = model.Parameters(int1_noise_v2=2e-8, int1_flicker_v2=1e-10, int2_noise_v2=2e-7)
    lines = model.error_lines(params, tones=(BIN,), words=WORDS)
    assert lines["int1_noise"] == pytest.approx(2e-8 / 32 + 1e-10)
    assert lines["int2_noise"] == pytest.approx(2e-7 * math.pi ** 2 / (3 * 32 ** 3) / 0.4 ** 2)


def test_output_spectrum_peaks_at_the_tone():
    freq, power = model.output_spectrum(model.Parameters(), -6.0, words=WORDS, signal_bin=BIN)
    assert np.argmax(power) == BIN
    assert power[BIN] == pytest.approx(-6.0, abs=0.5)
    assert freq[BIN] == pytest.approx(BIN * 2.5e6 / WORDS)


# BLOCK FIGURES
def stored_figures(folder):
    """Figures of the block runs stored from the model bench at tt, with the test noise summary standing in
    for the device noise file."""
    for path in CASES.glob("model_int*.txt"):
        (folder / path.name).write_text(path.read_text())
    (folder / blocks.FLICKER_FILE).write_text((CASES.parent / "noise_summary.txt").read_text())
    gain = (CASES / "model_gain.log").read_text()
    ratios = (CASES / "model_ratios.log").read_text()
    noise = blocks.noise_figures((CASES / "model_noise.log").read_text(), folder)
    comparators = blocks.comparator_figures((CASES / "model_comparators.log").read_text())
    return blocks.block_figures(gain, ratios), noise, comparators


def test_stored_block_run_gives_the_built_coefficients(tmp_path):
    figures, noise, comparators = stored_figures(tmp_path)
    params = blocks.parameters(figures, noise, comparators)
    assert params.a1 == pytest.approx(0.4, rel=0.03)
    assert params.a2 == pytest.approx(0.625, rel=0.01)
    assert params.b2 == pytest.approx(0.5, rel=0.01)
    assert params.gamma == pytest.approx(0.25, rel=0.01)
    assert params.beta == pytest.approx(1.0, rel=0.01)
    assert params.weights[0] == pytest.approx(0.5, rel=0.01)
    assert 0.6 < params.array_share < 0.75
    assert params.int1_noise_v2 / 32 == pytest.approx(0.68e-9, rel=0.1)
    assert params.decoupling_f == pytest.approx(58.9e-12, rel=0.01)
    assert model.mean_sndr(params) > 66.0


def test_garbled_or_missing_figures_fail(tmp_path):
    gain = (CASES / "model_gain.log").read_text()
    ratios = (CASES / "model_ratios.log").read_text()
    with pytest.raises(BenchError):
        blocks.block_figures(gain, ratios.replace("b3p =", "b3p :"))
    with pytest.raises(BenchError):
        blocks.block_figures(gain.replace("ota2_gain_vod_p270_db", "ota2_gain_vod_p270"), ratios)
    with pytest.raises(BenchError):
        blocks.block_figures(gain, ratios + "Error: no such vector cx2p\n")
    with pytest.raises(ValueError):
        blocks.block_figures(gain.replace("ota1_gain_vod_p228_db = 7", "ota1_gain_vod_p228_db = -7"), ratios)

    figures, noise, comparators = stored_figures(tmp_path)
    for name, value in (("array_p", float("nan")), ("ci1p", 0.0), ("b5p", 1e-9)):
        with pytest.raises(BenchError):
            blocks.parameters(dict(figures, **{name: value}), noise, comparators)


def test_missing_noise_file_fails(tmp_path):
    log = (CASES / "model_noise.log").read_text()
    with pytest.raises(OSError):
        blocks.noise_figures(log, tmp_path)


def test_comparator_offset_at_the_search_edge_fails():
    log = (CASES / "model_comparators.log").read_text()
    edge = log.replace("quantizer_offset_mv = ", "quantizer_offset_mv = 3.984375e+01\nignored = ")
    with pytest.raises(BenchError):
        blocks.comparator_figures(edge)


def test_bad_parameters_fail():
    with pytest.raises(ValueError):
        model.Parameters(gamma=float("nan"))
    with pytest.raises(ValueError):
        model.Parameters(weights=(0.5, 0.25, 0.125))
    with pytest.raises(ValueError):
        model.Parameters(int1_noise_v2=-1e-9)
    with pytest.raises(ValueError):
        model.run_loop(model.Parameters(), [0.0, float("inf")])


def test_decoupling_lines_come_from_the_modulator():
    lines = blocks.decoupling_lines()
    assert len(lines) == 9 and all(" dec 0 cap_cmim " in line for line in lines[1:])


def test_agreement_is_absolute():
    words = np.full(14, 0.1)
    assert blocks.agreement_pct_fs(0.1 + 0.0025, words) == pytest.approx(0.5)
    assert blocks.agreement_pct_fs(0.1 - 0.0025, words) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        blocks.agreement_pct_fs(0.1, words[:8])
