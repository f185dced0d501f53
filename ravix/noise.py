import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
OSR = 32
SIGNAL_POWER_V2 = 0.15 ** 2 / 2     # -6 dBFS sine, 0.15 V differential amplitude
BAND_HZ = 312.5e3
FLICKER_LOW_HZ = 1e3      # lowest frequency that a 4096-word record at 2.5 MS/s resolves, rounded
SAMPLED_LOW_HZ = 1e6      # below this a static summing node integrates leakage noise, which no phase holds
FLICKER_NAMES = ("_flicker", "1/f noise")


def read_spectrum(path):
    """Frequency and noise density (V/rtHz) from ngspice wrdata of onoise_spectrum."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 2:
                raise ValueError(f"{path}:{number}: expected frequency and density, got {line.strip()!r}")
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError:
                raise ValueError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
    if len(rows) < 10:
        raise ValueError(f"{path}: {len(rows)} points, too few for an integral")
    data = np.array(rows)
    freq, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(freq > 0.0) and np.all(density >= 0.0)):
        raise ValueError(f"{path}: non-finite, negative or zero-frequency point")
    if np.any(np.diff(freq) <= 0.0):
        raise ValueError(f"{path}: frequencies do not rise")
    return freq, density


def integrate_density(freq, density, low=None):
    """Mean-square noise (V^2) from a density in V/rtHz on a log-spaced grid, trapezoids in ln f.

    With low, the integral starts at the first grid point at or above it.
    """
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if low is not None:
        keep = freq >= low * (1.0 - 1e-9)
        if keep.sum() < 10:
            raise ValueError(f"fewer than 10 points above {low:g} Hz")
        freq, power = freq[keep], power[keep]
    return float(np.trapezoid(power * freq, np.log(freq)))


def read_raw_point(path):
    """(name, value) pairs of a one-point ASCII rawfile, as ngspice writes a single-frequency noise run."""
    lines = Path(path).read_text().splitlines()
    try:
        start = lines.index("Variables:")
        values_at = next(k for k, line in enumerate(lines) if line.startswith("Values:"))
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    except (ValueError, StopIteration):
        raise ValueError(f"{path}: not an ASCII rawfile") from None
    if points != 1:
        raise ValueError(f"{path}: {points} points, expected one")
    names = [line.split("\t")[2] for line in lines[start + 1:values_at] if line.count("\t") >= 3]
    values = []
    for line in lines[values_at + 1:]:
        if line.strip():
            try:
                values.append(float(line.split("\t")[-1]))
            except ValueError:
                raise ValueError(f"{path}: unreadable value {line.strip()!r}") from None
    if len(names) != count or len(values) != count:
        raise ValueError(f"{path}: {len(names)} names and {len(values)} values for {count} variables")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{path}: non-finite value")
    return list(zip(names, values))


def flicker_density(entries):
    """Root-sum-square of every flicker share of a per-device noise summary (V/rtHz)."""
    shares = [value for name, value in entries if name.endswith(FLICKER_NAMES)]
    if not shares:
        raise ValueError("the noise summary has no flicker shares")
    return math.sqrt(sum(value * value for value in shares))


def flicker_in_band_v2(density, at_hz, low=FLICKER_LOW_HZ, band=BAND_HZ):
    """In-band power of a 1/f density that is 'density' V/rtHz at at_hz."""
    if not (density >= 0.0 and at_hz > 0.0 and 0.0 < low < band):
        raise ValueError("flicker density, frequency and band must be positive and ordered")
    return density ** 2 * at_hz * math.log(band / low)


def kt_over_c(capacitance, temp_c):
    return BOLTZMANN * (temp_c + 273.15) / capacitance


def in_band_v2(sampling_v2, integration_v2, flicker_v2=0.0, osr=OSR):
    """In-band input-referred noise (differential V^2) of a sampled integrator.

    sampling_v2 and integration_v2 are the noise across the sampling capacitor at the end of p1 and p2,
    which is the input-referred charge each phase leaves. Both fold into 0..fs/2, so 1/OSR of their sum
    lies in the band. flicker_v2 is already in the band and in input volts.
    """
    for value in (sampling_v2, integration_v2, flicker_v2):
        if not math.isfinite(value) or value < 0.0:
            raise ValueError(f"noise power must be finite and non-negative, got {value}")
    return (sampling_v2 + integration_v2) / osr + flicker_v2


def first_order_in_band_v2(sampled_v2, a1=0.4, osr=OSR):
    """In-band input-referred power of white noise added at the second integrator's input (in volts of x1).

    Referred to the input it is shaped by (1 - z^-1)/a1, so the band holds pi^2/(3 OSR^3)/a1^2 of it.
    """
    if not math.isfinite(sampled_v2) or sampled_v2 < 0.0:
        raise ValueError(f"noise power must be finite and non-negative, got {sampled_v2}")
    return sampled_v2 * math.pi ** 2 / (3.0 * osr ** 3) / a1 ** 2


def snr_db(noise_v2, signal_v2=SIGNAL_POWER_V2):
    if not noise_v2 > 0.0:
        raise ValueError(f"noise power must be positive, got {noise_v2}")
    return 10.0 * math.log10(signal_v2 / noise_v2)
