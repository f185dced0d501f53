import numpy as np
import pytest

from ravix.recombine import sndr_db

WORDS = 4096
FS = 2.5e6


def tone(amplitude, bin_index):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(WORDS) / WORDS + 0.3)


def test_white_noise_known_answer():
    rng = np.random.default_rng(11)
    words = tone(0.25, 67) + 1e-3 * rng.standard_normal(WORDS)

    # In-band share of white noise is 312.5 kHz / 1.25 MHz
    expected = 10 * np.log10(0.25**2 / 2 / (1e-6 * 0.25))
    assert sndr_db(words, FS) == pytest.approx(expected, abs=0.5)


def test_non_integer_bin():
    rng = np.random.default_rng(12)
    words = tone(0.25, 67.37) + 1e-3 * rng.standard_normal(WORDS)
    expected = 10 * np.log10(0.25**2 / 2 / (1e-6 * 0.25))
    assert sndr_db(words, FS) == pytest.approx(expected, abs=0.5)


def test_noise_above_band_is_ignored():
    rng = np.random.default_rng(13)
    spectrum = np.fft.rfft(rng.standard_normal(WORDS))
    spectrum[:560] = 0.0
    high = np.fft.irfft(spectrum, WORDS)
    high *= 0.05 / high.std()
    assert sndr_db(tone(0.25, 67) + high, FS) > 100.0


def test_harmonic_counts_as_noise():
    words = tone(0.25, 67) + tone(0.25e-3, 201)
    assert sndr_db(words, FS) == pytest.approx(60.0, abs=0.2)


@pytest.mark.parametrize("low, high", [(0.25, 0.025), (0.025, 0.25)])
def test_larger_tone_is_the_signal(low, high):
    words = tone(low, 67) + tone(high, 301)
    assert sndr_db(words, FS) == pytest.approx(20.0, abs=0.2)


def test_rejects_bad_records():
    with pytest.raises(ValueError):
        sndr_db(np.zeros(10), FS)
    with pytest.raises(ValueError):
        sndr_db(np.r_[tone(0.25, 67)[:-1], np.nan], FS)
    with pytest.raises(ValueError):
        sndr_db(np.zeros(WORDS), FS)
