import re
from dataclasses import dataclass

import numpy as np

from ravix import ideal
from ravix.ideal import A1, A2, B2, SAR_BITS
from ravix.recombine import BAND, FRAME, FS_OUT, FULL_SCALE, _blackman_harris, recombine, sndr_db

VR = 0.30                            # V, differential full scale
VOLTS_PER_UNIT = VR / FULL_SCALE     # loop units to differential volts
SIGNAL_BIN = 67                      # 40.9 kHz over 4096 words
WORDS = 4096

GAIN_NAME = re.compile(r"^gain_vod_([mp])(\d{3})_db$")


@dataclass
class GainCurve:
    """OTA DC gain against differential output voltage, as the OTA benches print it."""
    vod: np.ndarray        # V, differential, ascending
    gain_db: np.ndarray

    def __post_init__(self):
        self.vod = np.asarray(self.vod, dtype=float)
        self.gain_db = np.asarray(self.gain_db, dtype=float)
        if self.vod.ndim != 1 or self.vod.shape != self.gain_db.shape or self.vod.size < 2:
            raise ValueError("a gain curve needs at least two points of vod and gain")
        if not (np.all(np.isfinite(self.vod)) and np.all(np.isfinite(self.gain_db))):
            raise ValueError("non-finite point in the gain curve")
        if np.any(np.diff(self.vod) <= 0.0):
            raise ValueError("gain curve points must rise strictly in vod")
        if np.any(self.gain_db <= 0.0):
            raise ValueError("gain curve below 0 dB: not an amplifier's DC gain")

    def gain(self, vod):
        """Linear gain at vod, held at the end values outside the measured range."""
        return 10.0 ** (np.interp(vod, self.vod, self.gain_db) / 20.0)

    @classmethod
    def flat(cls, gain_db, span=1.0):
        return cls(np.array([-span, span]), np.array([gain_db, gain_db]))

    @classmethod
    def from_figures(cls, figures):
        """From a bench's figures gain_vod_m380_db ... gain_vod_p380_db (mV of differential output)."""
        points = []
        for name, value in figures.items():
            match = GAIN_NAME.match(name)
            if not match:
                continue
            millivolts = int(match.group(2)) * (-1 if match.group(1) == "m" else 1)
            points.append((millivolts * 1e-3, float(value)))
        if len(points) < 3:
            raise ValueError(f"found {len(points)} gain_vod_* figures, need at least 3")
        points.sort()
        return cls(np.array([p[0] for p in points]), np.array([p[1] for p in points]))

    @classmethod
    def from_log(cls, text, bench=None):
        """From 'name = value' lines or a 'bench corner: name=value, ...' line."""
        figures = {}
        for line in text.splitlines():
            if bench and line.startswith(bench + " ") and ":" in line:
                for pair in line.split(":", 1)[1].split(","):
                    if "=" in pair:
                        key, value = pair.split("=", 1)
                        figures[key.strip()] = value.strip()
            elif "=" in line:
                key, value = line.split("=", 1)
                figures[key.strip()] = value.strip().split()[0] if value.strip() else ""
        return cls.from_figures(figures)


def integrator_terms(gain, coefficient_sum):
    """Pole and charge-gain factor of a delaying SC integrator whose OTA has DC gain 'gain'.

    With the summing node at -x/A, charge conservation gives
    x[n+1] (1 + (1 + c)/A) = x[n] (1 + 1/A) + (charge in), c being the sum of the input
    capacitors over Ci, so the pole is (1 + 1/A)/(1 + (1 + c)/A).
    """
    scale = 1.0 + (1.0 + coefficient_sum) / gain
    return (1.0 + 1.0 / gain) / scale, 1.0 / scale


def run_loop(u, gain1, gain2, x1_start=1e-3, x2_start=0.0, bits=SAR_BITS):
    """The loop of ravix.ideal with each integrator's leak taken from its OTA gain at its present output.

    x1[n+1] = p1 x1[n] + g1 a1 (u[n] - v1[n])
    x2[n+1] = p2 x2[n] + g2 (a2 x1[n] - b2 v1[n])
    """
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0 or not np.all(np.isfinite(u)):
        raise ValueError("input must be a non-empty finite sequence")

    def leaky_update(state1, state2, u_now, bit):
        pole1, charge1 = integrator_terms(gain1.gain(state1 * VOLTS_PER_UNIT), A1)
        pole2, charge2 = integrator_terms(gain2.gain(state2 * VOLTS_PER_UNIT), A2 + B2)
        return (pole1 * state1 + charge1 * A1 * (u_now - bit),
                pole2 * state2 + charge2 * (A2 * state1 - B2 * bit))

    return ideal.run_loop(u, x1_start, x2_start, bits, update=leaky_update)


def harmonics_dbc(words, signal_bin, orders=(2, 3, 4, 5), fs=FS_OUT, band=BAND, lobe=4):
    """Harmonic levels in dBc of a coherent sine at signal_bin, folded about fs/2, in-band ones only."""
    words = np.asarray(words, dtype=float)
    if words.ndim != 1 or len(words) < 64 or not np.all(np.isfinite(words)):
        raise ValueError("need at least 64 finite words")
    size = len(words)
    spectrum = np.abs(np.fft.rfft((words - words.mean()) * _blackman_harris(size))) ** 2
    band_bins = int(np.floor(band / fs * size))
    if not lobe < signal_bin <= band_bins - lobe:
        raise ValueError(f"signal bin {signal_bin} is not inside the band")

    def power(center):
        return spectrum[max(center - lobe, 0):center + lobe + 1].sum()

    signal = power(signal_bin)
    levels = {}
    for order in orders:
        folded = (order * signal_bin) % size
        folded = min(folded, size - folded)
        if folded <= band_bins:
            levels[order] = 10.0 * np.log10(max(power(folded), 1e-300) / signal)
    return levels


@dataclass
class SineResult:
    amplitude_dbfs: float
    sndr_db: float
    harmonics_dbc: dict
    x1_peak_v: float
    x2_peak_v: float


def sine_run(gain1, gain2, amplitude_dbfs, words=WORDS, signal_bin=SIGNAL_BIN, x1_start=1e-3):
    """Coherent sine through the loop and the recombination, SNDR and harmonics of the output words."""
    amplitude = FULL_SCALE * 10.0 ** (amplitude_dbfs / 20.0)

    # Two extra words ahead of the record, because recombination starts from zero history
    lead = 2
    n = np.arange((words + lead) * FRAME) - lead * FRAME
    u = amplitude * np.sin(2.0 * np.pi * signal_bin * n / (FRAME * words))
    run = run_loop(u, gain1, gain2, x1_start=x1_start)
    output = recombine(run.v1, run.codes, run.cycle0)[lead:]

    return SineResult(
        amplitude_dbfs=amplitude_dbfs,
        sndr_db=sndr_db(output),
        harmonics_dbc=harmonics_dbc(output, signal_bin),
        x1_peak_v=float(np.max(np.abs(run.x1))) * VOLTS_PER_UNIT,
        x2_peak_v=float(np.max(np.abs(run.x2))) * VOLTS_PER_UNIT,
    )


def distortion_v2(result, signal_v2):
    """In-band harmonic power (differential V^2) of a sine run whose signal power is signal_v2."""
    return signal_v2 * sum(10.0 ** (level / 10.0) for level in result.harmonics_dbc.values())


def error_v2(sndr_db_value, signal_v2):
    return signal_v2 / 10.0 ** (sndr_db_value / 10.0)


def average_run(gain1, gain2, amplitude_dbfs, bins, words=WORDS):
    """Mean error and harmonic power over several coherent tones, since one record's SNDR moves by about 1 dB
    with the tone alone."""
    signal_v2 = (VR * 10.0 ** (amplitude_dbfs / 20.0)) ** 2 / 2.0
    results = [sine_run(gain1, gain2, amplitude_dbfs, words, signal_bin) for signal_bin in bins]
    error = float(np.mean([error_v2(result.sndr_db, signal_v2) for result in results]))
    harmonic = float(np.mean([distortion_v2(result, signal_v2) for result in results]))
    worst = {order: max(result.harmonics_dbc.get(order, -np.inf) for result in results) for order in (2, 3, 4, 5)}
    return {"error_v2": error, "sndr_db": 10.0 * np.log10(signal_v2 / error), "harmonic_v2": harmonic,
            "worst_hd_dbc": worst, "x1_peak_v": max(r.x1_peak_v for r in results),
            "x2_peak_v": max(r.x2_peak_v for r in results)}


def main(argv=None):
    import argparse
    from pathlib import Path

    parser = argparse.ArgumentParser(description="loop with each integrator's leak from its OTA gain curve")
    parser.add_argument("ota1_log", help="ngspice log or signoff line with gain_vod_* figures of OTA1")
    parser.add_argument("ota2_log", help="the same for OTA2")
    parser.add_argument("--levels", default="-6,-3", help="input levels in dBFS")
    parser.add_argument("--bins", default="17,41,67,101,131,163", help="tone bins over 4096 words")
    args = parser.parse_args(argv)

    curve1 = GainCurve.from_log(Path(args.ota1_log).read_text())
    curve2 = GainCurve.from_log(Path(args.ota2_log).read_text())
    flat1 = GainCurve.flat(float(np.interp(0.0, curve1.vod, curve1.gain_db)))
    flat2 = GainCurve.flat(float(np.interp(0.0, curve2.vod, curve2.gain_db)))
    ideal_gain = GainCurve.flat(300.0)
    bins = [int(text) for text in args.bins.split(",")]

    for level in (float(text) for text in args.levels.split(",")):
        runs = {"ideal": (ideal_gain, ideal_gain), "leak": (flat1, flat2), "curve": (curve1, curve2)}
        figures = {name: average_run(gains[0], gains[1], level, bins) for name, gains in runs.items()}
        for name, figure in figures.items():
            worst = " ".join(f"hd{order}_dbc={value:.1f}" for order, value in figure["worst_hd_dbc"].items())
            print(f"{level:+.1f} dBFS {name}: sndr_db={figure['sndr_db']:.2f} error_v2={figure['error_v2']:.3g} "
                  f"harmonic_v2={figure['harmonic_v2']:.3g} {worst} x1_peak_v={figure['x1_peak_v']:.3f} "
                  f"x2_peak_v={figure['x2_peak_v']:.3f}")
        print(f"{level:+.1f} dBFS leak_v2={figures['leak']['error_v2'] - figures['ideal']['error_v2']:.3g} "
              f"distortion_v2={figures['curve']['error_v2'] - figures['leak']['error_v2']:.3g} "
              f"sndr_loss_db={figures['ideal']['sndr_db'] - figures['curve']['sndr_db']:.2f}")


if __name__ == "__main__":
    main()
