import numpy as np
import pytest

from ravix import ideal, loop
from ravix.recombine import FS_OUT, recombine, sndr_db

WORDS = 1024
BIN = 17


def ideal_sndr(amplitude_dbfs, words=WORDS, signal_bin=BIN):
    amplitude = 0.5 * 10.0 ** (amplitude_dbfs / 20.0)
    n = np.arange((words + 2) * 8) - 16
    u = amplitude * np.sin(2.0 * np.pi * signal_bin * n / (8 * words))
    run = ideal.run_loop(u, x1_start=1e-3)
    return sndr_db(recombine(run.v1, run.codes, run.cycle0)[2:])


def test_integrator_terms():
    assert loop.integrator_terms(1e12, 0.4) == pytest.approx((1.0, 1.0))
    pole, charge = loop.integrator_terms(100.0, 0.4)
    assert pole == pytest.approx(1.01 / 1.014)
    assert charge == pytest.approx(1.0 / 1.014)
    assert loop.integrator_terms(100.0, 1.125)[0] < pole


def test_ideal_gain_gives_ideal_loop():
    flat = loop.GainCurve.flat(200.0)
    result = loop.sine_run(flat, flat, -6.0, words=WORDS, signal_bin=BIN)
    assert result.sndr_db == pytest.approx(ideal_sndr(-6.0), abs=0.5)


def test_ideal_gain_follows_ideal_states():
    flat = loop.GainCurve.flat(200.0)
    u = ideal.sine_input(800, 0.25, 3, 100)
    model = loop.run_loop(u, flat, flat, x1_start=1e-3)
    reference = ideal.run_loop(u, x1_start=1e-3)
    assert np.array_equal(model.v1, reference.v1)
    assert np.allclose(model.x1, reference.x1, atol=1e-6)
    assert np.array_equal(model.codes, reference.codes)


def test_gain_falling_at_the_swing_ends_lowers_sndr():
    flat = loop.GainCurve.flat(70.0)
    falling = loop.GainCurve([-0.4, -0.2, 0.0, 0.2, 0.4], [20.0, 50.0, 70.0, 50.0, 20.0])
    good = loop.sine_run(flat, flat, -3.0, words=WORDS, signal_bin=BIN)
    bad = loop.sine_run(falling, falling, -3.0, words=WORDS, signal_bin=BIN)
    assert bad.sndr_db < good.sndr_db - 3.0
    assert bad.harmonics_dbc[3] > good.harmonics_dbc[3] + 10.0


def test_one_sided_fall_makes_even_harmonics():
    flat = loop.GainCurve.flat(70.0)
    low_end = loop.GainCurve([-0.4, -0.2, 0.0, 0.4], [15.0, 45.0, 70.0, 70.0])
    high_end = loop.GainCurve([-0.4, 0.0, 0.2, 0.4], [70.0, 70.0, 45.0, 15.0])
    good = loop.sine_run(flat, flat, -3.0, words=WORDS, signal_bin=BIN)
    for curve in (low_end, high_end):
        bad = loop.sine_run(curve, flat, -3.0, words=WORDS, signal_bin=BIN)
        assert bad.harmonics_dbc[2] > good.harmonics_dbc[2] + 10.0


def test_gain_curve_reads_the_right_end():
    curve = loop.GainCurve([-0.3, 0.0, 0.3], [40.0, 70.0, 50.0])
    assert curve.gain(-0.3) == pytest.approx(100.0)
    assert curve.gain(0.3) == pytest.approx(10.0 ** 2.5)
    assert curve.gain(-1.0) == pytest.approx(100.0)
    assert curve.gain(0.15) == pytest.approx(10.0 ** 3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_gain_curve_from_figures_in_either_order(order):
    figures = {"gain_vod_m380_db": "61.0", "gain_vod_p000_db": "70.0", "gain_vod_p380_db": "64.0",
               "dc_gain_db": "70.0", "pm_deg": "72"}
    items = list(figures.items())[::order]
    curve = loop.GainCurve.from_figures(dict(items))
    assert curve.vod.tolist() == pytest.approx([-0.38, 0.0, 0.38])
    assert curve.gain_db.tolist() == pytest.approx([61.0, 70.0, 64.0])


def test_gain_curve_from_log():
    text = "gain_vod_m076_db = 7.0e+01\ngain_vod_p000_db = 7.1e+01\ngain_vod_p076_db = 6.9e+01\npm_deg = 70\n"
    curve = loop.GainCurve.from_log(text)
    assert curve.vod.tolist() == pytest.approx([-0.076, 0.0, 0.076])
    assert curve.gain_db[0] == pytest.approx(70.0)


@pytest.mark.parametrize("figures", [
    {},
    {"gain_vod_m380_db": "61", "gain_vod_p380_db": "64"},
    {"gain_vod_m380_db": "61", "gain_vod_p000_db": "x", "gain_vod_p380_db": "64"},
    {"gain_vod_m380_db": "61", "gain_vod_p000_db": "nan", "gain_vod_p380_db": "64"},
    {"gain_vod_m380_db": "61", "gain_vod_p000_db": "-3", "gain_vod_p380_db": "64"},
    {"gain_vod_m000_db": "61", "gain_vod_p000_db": "70", "gain_vod_p380_db": "64"},
])
def test_garbled_gain_figures_fail(figures):
    with pytest.raises(ValueError):
        loop.GainCurve.from_figures(figures)


def test_garbled_input_fails():
    flat = loop.GainCurve.flat(70.0)
    with pytest.raises(ValueError):
        loop.run_loop([0.1, float("nan"), 0.1], flat, flat)
    with pytest.raises(ValueError):
        loop.run_loop([], flat, flat)
    with pytest.raises(ValueError):
        loop.GainCurve([0.0, 0.0], [60.0, 60.0])


def tone(words, bins_and_levels):
    n = np.arange(words)
    return sum(level * np.sin(2.0 * np.pi * b * n / words + 0.3 * b) for b, level in bins_and_levels)


def test_harmonics_known_answer():
    words = tone(4096, [(67, 0.25), (134, 0.25e-3), (201, 0.25e-2)])
    levels = loop.harmonics_dbc(words, 67)
    assert levels[2] == pytest.approx(-60.0, abs=0.2)
    assert levels[3] == pytest.approx(-40.0, abs=0.2)
    assert levels[4] < -120.0


def test_harmonics_rejects_bad_records():
    with pytest.raises(ValueError):
        loop.harmonics_dbc(np.zeros(10), 3)
    with pytest.raises(ValueError):
        loop.harmonics_dbc(tone(4096, [(67, 0.25)]), 600)
    with pytest.raises(ValueError):
        loop.harmonics_dbc(np.r_[tone(4095, [(67, 0.25)]), np.nan], 67)
    assert FS_OUT == 2.5e6


def test_average_over_tones():
    flat = loop.GainCurve.flat(200.0)
    single = loop.sine_run(flat, flat, -6.0, words=WORDS, signal_bin=BIN)
    mean = loop.average_run(flat, flat, -6.0, [BIN, BIN], words=WORDS)
    signal_v2 = (0.3 * 10.0 ** (-6.0 / 20.0)) ** 2 / 2.0
    assert mean["error_v2"] == pytest.approx(loop.error_v2(single.sndr_db, signal_v2))
    assert mean["sndr_db"] == pytest.approx(single.sndr_db)
    assert loop.error_v2(70.0, 1.0) == pytest.approx(1e-7)
