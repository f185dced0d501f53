from dataclasses import dataclass

import numpy as np

from ravix.recombine import FRAME

A1 = 0.4
A2 = 0.625
B2 = 0.5
GAMMA = 0.25
SAR_BITS = 6


@dataclass
class LoopRun:
    v1: np.ndarray        # per cycle, +-0.5
    x1: np.ndarray        # per cycle, before the update of that cycle
    x2: np.ndarray
    residue: np.ndarray   # per frame, x2 - gamma*v1 in cycle 0
    codes: np.ndarray     # per frame
    cycle0: np.ndarray    # index of each frame's cycle 0


def sar_convert(residue, bits=SAR_BITS):
    """Successive approximation as the logic runs it, with full scale +-0.5 loop units."""
    levels = 1 << bits
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        dac_above = (trial - levels // 2) / levels > residue
        if not dac_above:
            code = trial
    return code


def ideal_update(state1, state2, u, bit):
    """x1[n+1] = x1[n] + a1 (u[n] - v1[n]), x2[n+1] = x2[n] + a2 x1[n] - b2 v1[n]"""
    return state1 + A1 * (u - bit), state2 + A2 * state1 - B2 * bit


def run_loop(u, x1_start=0.0, x2_start=0.0, bits=SAR_BITS, update=ideal_update):
    """Runs the loop over the per-cycle input u (loop units); frame k starts at cycle 8k. update gives
    the integrators' next states from their states, the input and the quantizer level."""
    u = np.asarray(u, dtype=float)
    cycles = len(u)
    v1 = np.empty(cycles)
    x1 = np.empty(cycles)
    x2 = np.empty(cycles)
    residue = []
    codes = []
    state1, state2 = x1_start, x2_start

    for n in range(cycles):
        x1[n], x2[n] = state1, state2

        # Quantizer strobe at p1 rise, q = 1 when x2 > 0
        bit = 0.5 if state2 > 0.0 else -0.5
        v1[n] = bit

        # CDAC samples x2 - gamma*v1 in cycle 0
        if n % FRAME == 0:
            r = state2 - GAMMA * bit
            residue.append(r)
            codes.append(sar_convert(r, bits))

        state1, state2 = update(state1, state2, u[n], bit)

    frames = len(codes)
    return LoopRun(v1=v1, x1=x1, x2=x2, residue=np.array(residue), codes=np.array(codes, dtype=int),
                   cycle0=np.arange(frames) * FRAME)


def sine_input(cycles, amplitude, bin_index, frames_per_record):
    """Sine in loop units with bin_index periods over frames_per_record output words."""
    n = np.arange(cycles)
    return amplitude * np.sin(2.0 * np.pi * bin_index * n / (FRAME * frames_per_record))
