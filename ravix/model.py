import math
from dataclasses import dataclass, field, replace

import numpy as np

from ravix.ideal import A1, A2, B2, GAMMA, SAR_BITS
from ravix.loop import VOLTS_PER_UNIT, VR, GainCurve, integrator_terms
from ravix.noise import BAND_HZ, FLICKER_LOW_HZ, first_order_in_band_v2, in_band_v2
from ravix.recombine import BAND, FRAME, FS_OUT, FULL_SCALE, _blackman_harris, recombine, sndr_db

FS = 20e6
SOURCE_OHMS = 100.0       # each reference and level behind the converter bench's source
DAC_SETTLE_S = 22e-9      # DAC switches closed until p2 falls
IDEAL_GAIN_DB = 300.0
SIGNAL_BIN = 67           # 40.9 kHz over 4096 words
WORDS = 4096
LEAD_WORDS = 2            # recombination starts from zero history
NOISE_SEED = 20261221
TERMS_SPAN = 1.5          # loop units each way covered by the integrator tables
TERMS_STEP = 1e-3


def ideal_weights(bits=SAR_BITS):
    """Shares of the array, MSB first, then the fixed half-LSB unit."""
    levels = 1 << bits
    return tuple([(1 << bit) / levels for bit in reversed(range(bits))] + [1.0 / levels])


@dataclass
class Parameters:
    """Everything the model takes from the blocks, in loop units where not named otherwise.

    Loop units: a 1-bit level is +-0.5 and full scale (+-VR differential) is 0.5, so one unit is
    2 VR of differential voltage.
    """
    a1: float = A1                 # Cs1/Ci1 on the DAC path
    a1_in: float = A1              # Cs1/Ci1 on the input path
    a2: float = A2                 # Cs2/Ci2
    b2: float = B2                 # Cd2/Ci2
    gamma: float = GAMMA           # gamma group over the array
    beta: float = 1.0              # capacitance that samples x2 over the array
    weights: tuple = field(default_factory=ideal_weights)
    array_share: float = 1.0       # array over all capacitance on the top plate
    gain1: GainCurve = field(default_factory=lambda: GainCurve.flat(IDEAL_GAIN_DB))
    gain2: GainCurve = field(default_factory=lambda: GainCurve.flat(IDEAL_GAIN_DB))
    int1_offset_v: float = 0.0     # input-referred, differential
    quantizer_offset_v: float = 0.0
    sarcomp_offset_v: float = 0.0
    sarcomp_noise_v: float = 0.0   # rms at the comparator, an estimate
    int1_noise_v2: float = 0.0     # per sample, input-referred, both phases (estimate from .noise)
    int1_flicker_v2: float = 0.0   # in band, input-referred (estimate from .noise)
    int2_noise_v2: float = 0.0     # per sample, in volts of x1, both phases (estimate from .noise)
    cs1_f: float = 0.0             # for the reference kick
    cd2_f: float = 0.0
    decoupling_f: float = 0.0      # on each reference; 0 leaves the references ideal
    bits: int = SAR_BITS

    def __post_init__(self):
        names = ("a1", "a1_in", "a2", "b2", "gamma", "beta", "array_share")
        for name in names:
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0.0):
                raise ValueError(f"{name} must be positive and finite, got {value}")
        for name in ("int1_noise_v2", "int1_flicker_v2", "int2_noise_v2", "sarcomp_noise_v", "cs1_f",
                     "cd2_f", "decoupling_f"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0.0):
                raise ValueError(f"{name} must be finite and not negative, got {value}")
        for name in ("int1_offset_v", "quantizer_offset_v", "sarcomp_offset_v"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} is not finite")
        weights = np.asarray(self.weights, dtype=float)
        if weights.shape != (self.bits + 1,) or not np.all(np.isfinite(weights)) or np.any(weights <= 0.0):
            raise ValueError(f"need {self.bits + 1} positive array weights, got {self.weights}")
        if abs(weights.sum() - 1.0) > 1e-6:
            raise ValueError(f"array weights sum to {weights.sum():.6f}, not 1")
        self.weights = tuple(float(w) for w in weights)

    def reference_kick(self):
        """Share of the differential DAC level lost per farad of capacitance that a DAC switches onto a reference.

        Each p2 the DAC capacitors pull the decoupled reference by their charge over the decoupling, and
        what is left of it through the source impedance when p2 ends is what the integrators take.
        """
        if self.decoupling_f == 0.0:
            return 0.0
        return 2.0 * math.exp(-DAC_SETTLE_S / (SOURCE_OHMS * self.decoupling_f)) / self.decoupling_f


def published(bits=8):
    """Ideal blocks with the published coefficients."""
    return Parameters(weights=ideal_weights(bits), bits=bits)


# NOISE SEQUENCES
def flicker_sequence(cycles, in_band_v2, rng, fs=FS):
    """1/f noise per cycle, in volts, with in_band_v2 between FLICKER_LOW_HZ and the band edge."""
    if in_band_v2 == 0.0:
        return np.zeros(cycles)
    freq = np.fft.rfftfreq(cycles, 1.0 / fs)
    shape = np.zeros_like(freq)
    keep = freq >= FLICKER_LOW_HZ
    shape[keep] = 1.0 / np.sqrt(freq[keep])
    spectrum = shape * (rng.standard_normal(freq.size) + 1j * rng.standard_normal(freq.size))
    sequence = np.fft.irfft(spectrum, cycles)
    power = np.abs(np.fft.rfft(sequence)) ** 2
    band = keep & (freq <= BAND_HZ)
    measured = 2.0 * power[band].sum() / cycles ** 2
    return sequence * math.sqrt(in_band_v2 / measured)


# LOOP
@dataclass
class Run:
    v1: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    residue: np.ndarray
    codes: np.ndarray
    cycle0: np.ndarray


def _terms_table(gain, coefficient_sum):
    states = np.arange(-TERMS_SPAN, TERMS_SPAN + TERMS_STEP / 2, TERMS_STEP)
    pole, charge = integrator_terms(gain.gain(states * VOLTS_PER_UNIT), coefficient_sum)
    return list(np.asarray(pole, dtype=float)), list(np.asarray(charge, dtype=float))


def run_loop(params, u, x1_start=1e-3, x2_start=0.0, seed=NOISE_SEED):
    """The two delaying integrators, the quantizer and the residue SAR, cycle by cycle.

    x1[n+1] = p1 x1[n] + g1 (a1_in (u[n] + o1 + e1[n]) - a1 k[n] v1[n])
    x2[n+1] = p2 x2[n] + g2 (a2 (x1[n] + e2[n]) - b2 k[n] v1[n])
    v1[n] = +0.5 when x2[n] > oq, else -0.5
    r = beta x2 - gamma v1 in cycle 0, converted with the array's weights against the comparator's offset

    p and g follow each OTA's gain at its present output, e1 and e2 are the sampled noise, and k is the
    DAC level left by the reference kick of that cycle.
    """
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0 or not np.all(np.isfinite(u)):
        raise ValueError("input must be a non-empty finite sequence")
    cycles = u.size
    frames = (cycles + FRAME - 1) // FRAME
    rng = np.random.default_rng(seed)

    # NOISE, IN LOOP UNITS
    noise1 = rng.standard_normal(cycles) * math.sqrt(params.int1_noise_v2)
    noise1 += flicker_sequence(cycles, params.int1_flicker_v2, rng)
    noise1 = noise1 / VOLTS_PER_UNIT + params.int1_offset_v / VOLTS_PER_UNIT
    noise2 = rng.standard_normal(cycles) * math.sqrt(params.int2_noise_v2) / VOLTS_PER_UNIT
    comparator_units = params.array_share * VOLTS_PER_UNIT
    comparator = (params.sarcomp_offset_v
                  - rng.standard_normal((frames, params.bits)) * params.sarcomp_noise_v) / comparator_units

    # SAR LEVELS
    levels = 1 << params.bits
    bit_weights = params.weights[:params.bits]
    dac_level = [sum(w for position, w in enumerate(bit_weights) if code >> (params.bits - 1 - position) & 1) - 0.5
                 for code in range(levels)]

    pole1, charge1 = _terms_table(params.gain1, params.a1)
    pole2, charge2 = _terms_table(params.gain2, params.a2 + params.b2)
    last = len(pole1) - 1
    scale = 1.0 / TERMS_STEP

    a1, a1_in, a2, b2 = params.a1, params.a1_in, params.a2, params.b2
    beta, gamma = params.beta, params.gamma
    kick = params.reference_kick()
    kick_dac, kick_fixed = kick * params.cs1_f, kick * (params.cs1_f + params.cd2_f) / 2.0
    threshold = params.quantizer_offset_v / VOLTS_PER_UNIT
    u_list, noise1_list, noise2_list = u.tolist(), noise1.tolist(), noise2.tolist()

    v1 = [0.0] * cycles
    x1_trace = [0.0] * cycles
    x2_trace = [0.0] * cycles
    residue = []
    codes = []
    x1, x2 = x1_start, x2_start
    for n in range(cycles):
        x1_trace[n] = x1
        x2_trace[n] = x2
        bit = 0.5 if x2 > threshold else -0.5
        v1[n] = bit

        if n % FRAME == 0:
            r = beta * x2 - gamma * bit
            offsets = comparator[n // FRAME]
            code = 0
            for step in range(params.bits):
                trial = code | (1 << (params.bits - 1 - step))
                if not dac_level[trial] - r > offsets[step]:
                    code = trial
            residue.append(r)
            codes.append(code)

        sampled = u_list[n] + noise1_list[n]
        level = 1.0 - kick_fixed + kick_dac * 2.0 * sampled * bit
        index1 = int((x1 + TERMS_SPAN) * scale + 0.5)
        index2 = int((x2 + TERMS_SPAN) * scale + 0.5)
        if not (0 <= index1 <= last and 0 <= index2 <= last):
            index1 = min(max(index1, 0), last)
            index2 = min(max(index2, 0), last)
        x1, x2 = (pole1[index1] * x1 + charge1[index1] * (a1_in * sampled - a1 * level * bit),
                  pole2[index2] * x2 + charge2[index2] * (a2 * (x1 + noise2_list[n]) - b2 * level * bit))

    return Run(v1=np.array(v1), x1=np.array(x1_trace), x2=np.array(x2_trace), residue=np.array(residue),
               codes=np.array(codes, dtype=int), cycle0=np.arange(len(codes)) * FRAME)


# RECORDS
def sine_words(params, amplitude_dbfs, words=WORDS, signal_bin=SIGNAL_BIN, seed=NOISE_SEED):
    """Output words of a coherent sine, the first LEAD_WORDS dropped."""
    amplitude = FULL_SCALE * 10.0 ** (amplitude_dbfs / 20.0)
    n = np.arange((words + LEAD_WORDS) * FRAME) - LEAD_WORDS * FRAME
    u = amplitude * np.sin(2.0 * np.pi * signal_bin * n / (FRAME * words))
    run = run_loop(params, u, seed=seed)
    return recombine(run.v1, run.codes, run.cycle0, levels=1 << params.bits)[LEAD_WORDS:], run


def signal_v2(amplitude_dbfs):
    return (VR * 10.0 ** (amplitude_dbfs / 20.0)) ** 2 / 2.0


def error_v2(sndr, amplitude_dbfs):
    """In-band error power (differential V^2 at the input) of a record with this SNDR."""
    return signal_v2(amplitude_dbfs) / 10.0 ** (sndr / 10.0)


def sndr_at(params, amplitude_dbfs=-6.0, words=WORDS, signal_bin=SIGNAL_BIN):
    words_out, _ = sine_words(params, amplitude_dbfs, words, signal_bin)
    return sndr_db(words_out)


def sndr_curve(params, levels_dbfs, words=WORDS, signal_bin=SIGNAL_BIN):
    """SNDR against input level, one coherent record each."""
    return [(float(level), sndr_at(params, level, words, signal_bin)) for level in levels_dbfs]


def snr_db(words, signal_bin, harmonics=(2, 3, 4, 5), fs=FS_OUT, band=BAND, lobe=4):
    """Signal over in-band noise, with DC and the in-band harmonics of the tone left out."""
    words = np.asarray(words, dtype=float)
    size = len(words)
    spectrum = np.abs(np.fft.rfft((words - words.mean()) * _blackman_harris(size))) ** 2
    band_bins = int(np.floor(band / fs * size))
    in_band = spectrum[:band_bins + 1].copy()
    in_band[:lobe + 1] = 0.0
    signal = in_band[signal_bin - lobe:signal_bin + lobe + 1].sum()
    in_band[signal_bin - lobe:signal_bin + lobe + 1] = 0.0
    for order in harmonics:
        folded = (order * signal_bin) % size
        folded = min(folded, size - folded)
        if folded <= band_bins:
            in_band[max(folded - lobe, 0):folded + lobe + 1] = 0.0
    return 10.0 * np.log10(signal / in_band.sum())


def output_spectrum(params, amplitude_dbfs=-6.0, words=WORDS, signal_bin=SIGNAL_BIN):
    """Frequencies (Hz) and power in dBFS of the output words, Blackman-Harris window, a full-scale
    sine at 0 dBFS."""
    words_out, _ = sine_words(params, amplitude_dbfs, words, signal_bin)
    window = _blackman_harris(words)
    spectrum = np.abs(np.fft.rfft((words_out - words_out.mean()) * window)) ** 2
    full_scale = (FULL_SCALE * window.sum() / 2.0) ** 2
    return np.fft.rfftfreq(words, 1.0 / FS_OUT), 10.0 * np.log10(np.maximum(spectrum, 1e-30) / full_scale)


def dc_output(params, vin_fs, words=64, x1_start=4e-3 / VOLTS_PER_UNIT):
    """Mean output word (loop units) at a DC input of vin_fs of full scale, words 3 on, from the converter
    bench's starting state."""
    if not math.isfinite(vin_fs):
        raise ValueError("vin_fs must be finite")
    cycles = (words + 1) * FRAME
    run = run_loop(params, np.full(cycles, vin_fs * FULL_SCALE), x1_start=x1_start)
    output = recombine(run.v1, run.codes, run.cycle0, levels=1 << params.bits)[:words]
    return float(np.mean(output[2:]))


# ERROR LINES
SOURCES = {
    "leak": ("gain1", "gain2"),
    "ratios": ("a1", "a1_in", "a2", "b2", "gamma", "beta", "weights"),
    "offsets": ("int1_offset_v", "quantizer_offset_v", "sarcomp_offset_v"),
    "reference": ("decoupling_f",),
    "sarcomp_noise": ("sarcomp_noise_v",),
}
TONES = (41, 67, 101)     # one record's SNDR moves by about 1 dB with the tone alone


def without(params, source):
    """params with one source's parameters back at their ideal values."""
    ideal = Parameters(weights=ideal_weights(params.bits), bits=params.bits)
    return replace(params, **{name: getattr(ideal, name) for name in SOURCES[source]})


def mean_sndr(params, amplitude_dbfs=-6.0, tones=TONES, words=WORDS):
    """SNDR of the mean error power over several coherent tones."""
    errors = [error_v2(sndr_at(params, amplitude_dbfs, words, tone), amplitude_dbfs) for tone in tones]
    return 10.0 * math.log10(signal_v2(amplitude_dbfs) / float(np.mean(errors)))


def error_lines(params, amplitude_dbfs=-6.0, tones=(SIGNAL_BIN,), words=WORDS):
    """In-band error power (differential V^2 at the input) that each source adds, mean over the tones.

    Quantization is the ideal loop's. The noise of both integrators is the folded-noise estimate from
    .noise: the per-sample power over the OSR, the first integrator's flicker in band, the second's
    shaped once. Every other line is what the full model loses against the full model without that
    source, with the same tones and noise seed. The loop does not repeat its pattern when a parameter
    moves, so a line smaller than about 0.1e-9 V^2 is within the spread of the records and can come out
    negative.
    """
    ideal = Parameters(weights=ideal_weights(params.bits), bits=params.bits)

    def mean_error(chosen):
        return float(np.mean([error_v2(sndr_at(chosen, amplitude_dbfs, words, tone), amplitude_dbfs)
                              for tone in tones]))

    full = mean_error(params)
    lines = {"full": full, "quantization": mean_error(ideal),
             "int1_noise": in_band_v2(params.int1_noise_v2, 0.0, params.int1_flicker_v2),
             "int2_noise": first_order_in_band_v2(params.int2_noise_v2, params.a1)}
    for source in SOURCES:
        lines[source] = full - mean_error(without(params, source))
    return lines
