import numpy as np
import pytest

from ravix.sar_check import (code_errors, frame_residues, ideal_codes, ramp_fit, residues,
                             sample_instants, worst_code_error)
from ravix.waveform import Frames, Waveform, WaveformError

PERIOD = 50e-9
FIRST_RISE = 10e-9
P1_FALL = 23.5e-9         # after clk rise
EDGE = 0.3e-9
VDD = 1.2
CROSSED = [0, 1, 4, 5, 5, 5, 6, 7]    # dac[2] and dac[1] swapped, remainders 0..7


def crossed_code(value):
    code = int(np.floor(value))
    return 8 * (code // 8) + CROSSED[code % 8]


def pulse_train(times, starts, width):
    level = np.zeros_like(times)
    for start in starts:
        rise = np.clip((times - start) / EDGE, 0.0, 1.0)
        fall = np.clip((times - start - width) / EDGE, 0.0, 1.0)
        level = np.maximum(level, rise - fall)
    return VDD * level


def converter_wave(sampled, later, v1_high, cycles=24):
    """clk, p1, v1 and x2 over cycles, frames every 8 cycles from cycle 0.

    x2 holds the sampled value from clk rise until 2 ns after p1 falls, then moves to the later value,
    so a reading at the wrong edge is off by the difference.
    """
    times = np.arange(0.0, FIRST_RISE + cycles * PERIOD, 0.05e-9)
    rises = FIRST_RISE + np.arange(cycles) * PERIOD
    clock = pulse_train(times, rises, 25e-9)
    phase = pulse_train(times, rises + 1.5e-9, P1_FALL - 1.5e-9)
    diff = np.zeros_like(times)
    decision = np.zeros_like(times)
    for cycle, rise in enumerate(rises):
        inside = (times >= rise) & (times < rise + PERIOD)
        frame = cycle // 8
        held = times < rise + P1_FALL + 2e-9
        diff[inside & held] = sampled[frame]
        diff[inside & ~held] = later[frame]
        decision[inside & (times >= rise + 1e-9)] = VDD * v1_high[frame]
    signals = {"clk": clock, "p1": phase, "v1": decision, "x2p": 0.3 + diff / 2, "x2n": 0.3 - diff / 2}
    cycle0 = np.arange(0, cycles, 8)
    bits = np.repeat(np.where(np.asarray(v1_high) > 0, 0.5, -0.5), 8)[:cycles]
    frames = Frames(v1=bits, codes=np.zeros(len(cycle0), dtype=int), cycle0=cycle0,
                    instants=rises + 0.75 * PERIOD)
    return Waveform(time=times, signals=signals), frames


# RESIDUE
def test_residue_known_answers():
    assert residues([0.1, 0.1, -0.2, 0.0], [0.5, -0.5, -0.5, 0.5]) == pytest.approx([0.025, 0.175, -0.125, -0.075])
    assert ideal_codes([0.025, 0.0, -0.3, 0.3, 0.15]) == pytest.approx([34.6667, 32.0, 0.0, 64.0, 48.0], abs=1e-3)


def test_frame_residues_read_at_p1_fall():
    wave, frames = converter_wave(sampled=[0.1, -0.2, 0.05], later=[0.15, -0.1, 0.0], v1_high=[1, 0, 1])
    instants = sample_instants(wave, frames, VDD)
    assert instants == pytest.approx(FIRST_RISE + np.array([0, 8, 16]) * PERIOD + P1_FALL + EDGE / 2, abs=0.05e-9)
    residue = frame_residues(wave, frames, VDD)
    assert residue == pytest.approx([0.025, -0.125, -0.025], abs=1e-6)
    assert ideal_codes(residue) == pytest.approx([34.6667, 18.6667, 29.3333], abs=1e-3)


def test_missing_phase_edge_raises():
    wave, frames = converter_wave(sampled=[0.1, 0.1, 0.1], later=[0.1, 0.1, 0.1], v1_high=[1, 1, 1])
    flat = Waveform(time=wave.time, signals=dict(wave.signals, p1=np.zeros_like(wave.time)))
    with pytest.raises(WaveformError):
        sample_instants(flat, frames, VDD)
    with pytest.raises(WaveformError):
        frame_residues(Waveform(time=wave.time, signals={k: v for k, v in wave.signals.items() if k != "x2n"}),
                       frames, VDD)


@pytest.mark.parametrize("x2, v1", [([0.1, np.nan], [0.5, 0.5]), ([0.1], [0.5, 0.5]), ([0.1], [1.0]), ([0.1], [0.0])])
def test_garbled_residue_raises(x2, v1):
    with pytest.raises(ValueError):
        residues(x2, v1)


# CODE CHECK
def test_code_errors_known_answers():
    assert code_errors([34, 32, 0, 63], [34.6667, 32.5, 0.5, 64.0]) == pytest.approx([-0.1667, 0.0, 0.0, -0.5], abs=1e-3)


@pytest.mark.parametrize("codes, ideal, worst", [
    ([30, 40], [30.5, 38.0], 2.5),
    ([40, 30], [38.0, 30.5], 2.5),
    ([10, 20], [13.5, 20.0], 3.0),
    ([20, 10], [20.0, 13.5], 3.0),
])
def test_worst_code_error_picks_largest(codes, ideal, worst):
    assert worst_code_error(codes, ideal) == pytest.approx(worst)


@pytest.mark.parametrize("codes, ideal", [
    ([], []),
    ([32, 33], [32.5]),
    ([64], [63.5]),
    ([-1], [0.5]),
    ([32.5], [32.5]),
    ([32], [np.nan]),
])
def test_garbled_codes_raise(codes, ideal):
    with pytest.raises(ValueError):
        worst_code_error(codes, ideal)


# RAMP
RAMP = (np.arange(96) + 0.5) * 2.0 / 3.0
STEP = np.arange(8)
PLACED = 9 * STEP + 1.0 / 6.0 + (STEP % 3) / 3.0     # the bench's steps, one in each octave


@pytest.mark.parametrize("ramp", [RAMP, PLACED])
def test_ramp_ideal_table(ramp):
    fit = ramp_fit(np.floor(ramp).astype(int), ramp)
    assert fit.error < 0.05
    assert fit.gain == pytest.approx(1.0, abs=0.01)
    assert fit.worst < 0.6
    assert fit.missed == 0


@pytest.mark.parametrize("ramp", [RAMP, PLACED])
def test_ramp_crossed_bits(ramp):
    fit = ramp_fit([crossed_code(value) for value in ramp], ramp)
    assert 0.75 < fit.error < 0.95
    assert 5 <= fit.missed <= 16
    assert 1.5 < fit.worst < 2.0


@pytest.mark.parametrize("ramp", [RAMP, PLACED])
def test_ramp_slow_major_transition(ramp):
    # The MSB's bottom plate settles too slowly, so every code above mid-scale lands 2 LSB low
    codes = np.floor(ramp).astype(int)
    codes[codes >= 32] -= 2
    fit = ramp_fit(codes, ramp)
    assert 0.45 < fit.error < 0.6
    assert 1.0 < fit.worst < 1.4

    # Half that step stays under the bar
    codes = np.floor(ramp).astype(int)
    codes[codes >= 32] -= 1
    assert 0.2 < ramp_fit(codes, ramp).error < 0.3


def test_ramp_fit_takes_gain_and_offset():
    fit = ramp_fit(np.floor(RAMP / 2).astype(int) + 3, RAMP)
    assert fit.gain == pytest.approx(0.5, abs=0.01)
    assert fit.offset == pytest.approx(3.0, abs=0.3)
    assert fit.error < 0.05

    # A 2% gain error with one step per code leaves codes out of the ramp, not out of the SAR
    each_code = np.arange(64) + 1.0 / 6.0 + (np.arange(64) % 3) / 3.0
    codes = np.floor(0.98 * each_code + 0.7).astype(int)
    fit = ramp_fit(codes, each_code)
    assert fit.gain == pytest.approx(0.98, abs=0.01)
    assert fit.error < 0.05
    assert fit.missed == 0

    # With the bench's eight steps the fit is looser, and one step may land across a code edge
    fit = ramp_fit(np.floor(0.98 * PLACED + 0.7).astype(int), PLACED)
    assert fit.gain == pytest.approx(0.98, abs=0.015)
    assert fit.error < 0.05
    assert fit.missed <= 1


def test_ramp_single_fault_and_missed_code():
    codes = np.floor(RAMP).astype(int)
    codes[codes == 40] = 41
    fit = ramp_fit(codes, RAMP)
    assert fit.missed == 1
    assert fit.worst == pytest.approx(1.0, abs=0.2)

    codes = np.floor(RAMP).astype(int)
    codes[50] -= 4
    assert ramp_fit(codes, RAMP).worst == pytest.approx(4.0, abs=0.3)
    assert ramp_fit(codes[::-1], RAMP[::-1]).worst == pytest.approx(4.0, abs=0.3)


@pytest.mark.parametrize("codes, ideal", [
    (np.arange(5), np.arange(5) + 0.5),
    (np.full(20, 32), np.full(20, 32.5)),
    (np.arange(20), np.arange(19) + 0.5),
    (np.arange(20), np.where(np.arange(20) == 7, np.nan, np.arange(20) + 0.5)),
])
def test_garbled_ramp_raises(codes, ideal):
    with pytest.raises(ValueError):
        ramp_fit(codes, ideal)
