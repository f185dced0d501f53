from dataclasses import dataclass

import numpy as np

from ravix.ideal import GAMMA
from ravix.recombine import SAR_LEVELS
from ravix.waveform import WaveformError, clock_rises

VR = 0.30                 # refp - refn, V


def clock_falls(wave, name, threshold):
    """Instants at which a signal crosses the threshold downwards, interpolated."""
    values = wave[name] - threshold
    index = np.nonzero((values[:-1] >= 0.0) & (values[1:] < 0.0))[0]
    t0, t1 = wave.time[index], wave.time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (t1 - t0) * v0 / (v0 - v1)


def sample_analog(wave, name, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < wave.time[0] or instants.max() > wave.time[-1]):
        raise WaveformError(f"sampling instants leave the record {wave.time[0]:g}..{wave.time[-1]:g} s")
    return np.interp(instants, wave.time, wave[name])


def sample_instants(wave, frames, vdd, clock="clk", phase="p1"):
    """The fall of phase inside each frame's cycle 0, where the CDAC top plates open."""
    threshold = 0.5 * vdd
    rises = clock_rises(wave, clock, threshold)
    falls = clock_falls(wave, phase, threshold)
    instants = []
    for cycle in frames.cycle0:
        if cycle + 1 >= len(rises):
            raise WaveformError(f"cycle 0 at clock rise {cycle} has no end in the record")
        inside = falls[(falls > rises[cycle]) & (falls < rises[cycle + 1])]
        if len(inside) != 1:
            raise WaveformError(f"{len(inside)} falls of {phase} in the cycle from {rises[cycle]:.4g} s")
        instants.append(inside[0])
    return np.array(instants)


def residues(x2_diff, v1, vr=VR):
    """Residue x2 - gamma*v1 in volts (differential), with v1 the +-0.5 decision of the same cycle."""
    x2_diff = np.asarray(x2_diff, dtype=float)
    v1 = np.asarray(v1, dtype=float)
    if x2_diff.shape != v1.shape:
        raise ValueError(f"{x2_diff.size} x2 samples for {v1.size} decisions")
    if not np.all(np.isfinite(x2_diff)):
        raise ValueError("non-finite x2 sample")
    if not np.all(np.abs(v1) == 0.5):
        raise ValueError("decisions must be +-0.5")
    return x2_diff - GAMMA * vr * np.sign(v1)


def ideal_codes(residue, vr=VR):
    """64 r + 32 with r in loop units (1 unit = 2 VR), the value that code + 0.5 should match."""
    return SAR_LEVELS * np.asarray(residue, dtype=float) / (2.0 * vr) + SAR_LEVELS / 2


def frame_residues(wave, frames, vdd, x2p="x2p", x2n="x2n", clock="clk", phase="p1", vr=VR):
    instants = sample_instants(wave, frames, vdd, clock, phase)
    x2_diff = sample_analog(wave, x2p, instants) - sample_analog(wave, x2n, instants)
    return residues(x2_diff, frames.v1[frames.cycle0], vr)


def _checked_codes(codes, ideal):
    codes = np.asarray(codes)
    ideal = np.asarray(ideal, dtype=float)
    if codes.ndim != 1 or codes.shape != ideal.shape:
        raise ValueError(f"{codes.size} codes for {ideal.size} residues")
    if codes.size == 0:
        raise ValueError("no codes")
    if not np.all(np.isfinite(ideal)):
        raise ValueError("non-finite residue")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ValueError("codes must be integers")
        codes = codes.astype(int)
    if codes.min() < 0 or codes.max() >= SAR_LEVELS:
        raise ValueError(f"code out of range 0..{SAR_LEVELS - 1}")
    return codes, ideal


def code_errors(codes, ideal):
    """code + 0.5 - ideal in LSB, for each frame."""
    codes, ideal = _checked_codes(codes, ideal)
    return codes + 0.5 - ideal


def worst_code_error(codes, ideal):
    return float(np.max(np.abs(code_errors(codes, ideal))))


# RAMP
@dataclass
class RampFit:
    gain: float
    offset: float         # LSB
    rms: float            # LSB, after the fit
    error: float          # rms beyond ideal quantization, LSB
    worst: float          # LSB, after the fit
    missed: int           # codes on the fitted line that never came


def ramp_fit(codes, ideal):
    """Least-squares gain and offset of code + 0.5 against the ideal, and what is left."""
    codes, ideal = _checked_codes(codes, ideal)
    if codes.size < 8:
        raise ValueError(f"need at least 8 codes for a fit, got {codes.size}")
    if np.ptp(ideal) < 4.0:
        raise ValueError("the ramp spans less than 4 LSB")

    matrix = np.column_stack([ideal, np.ones_like(ideal)])
    (gain, offset), *_ = np.linalg.lstsq(matrix, codes + 0.5, rcond=None)
    left = codes + 0.5 - (gain * ideal + offset)
    rms = float(np.sqrt(np.mean(left ** 2)))

    # Codes that the fitted line gives at the ramp's steps. With one step per code, a gain error alone
    # would otherwise count the codes it steps over.
    reached = set(np.clip(np.floor(gain * ideal + offset), 0, SAR_LEVELS - 1).astype(int).tolist())
    missed = len(reached - set(codes.tolist()))
    return RampFit(gain=float(gain), offset=float(offset), rms=rms,
                   error=float(np.sqrt(max(0.0, rms ** 2 - 1.0 / 12.0))),
                   worst=float(np.max(np.abs(left))), missed=missed)
