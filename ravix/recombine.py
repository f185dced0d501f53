import numpy as np

FRAME = 8                 # modulator cycles per SAR word
SAR_LEVELS = 64
FULL_SCALE = 0.5          # loop units, +-VR differential
FS_OUT = 20e6 / FRAME
BAND = 312.5e3


def f1_taps():
    """(1/64) ((1 - z^-8) / (1 - z^-1))^2 as 15 taps, tap 0 at the current cycle."""
    box = np.ones(FRAME)
    return np.convolve(box, box) / FRAME**2


def residue_from_code(codes, levels=SAR_LEVELS):
    """Residue in loop units at the middle of each code's interval.

    The SAR sets code = floor(64 r + 32), so code 32 covers r in [0, 1/64). The half-LSB
    offset is a constant, which F2 removes anyway.
    """
    codes = np.asarray(codes)
    if codes.size and (codes.min() < 0 or codes.max() >= levels):
        raise ValueError(f"SAR code out of range 0..{levels - 1}: {codes.min()}..{codes.max()}")
    return (codes - (levels - 1) / 2) / levels


def recombine(v1, codes, cycle0, levels=SAR_LEVELS):
    """Output words y[k] in loop units, one for each frame.

    v1 holds one +-0.5 decision per modulator cycle. Frame k sampled its residue in cycle
    cycle0[k], with the bit decided in that same cycle, and codes[k] is its SAR result.
    The F1 window therefore ends on v1[cycle0[k]], and F2 = (1/16)(1 - z^-8)^2 acts on the
    codes at the word rate. Then y = z^-2 u through F1, and e1 cancels exactly. Cycles
    before the record count as zero, so the first two words are start-up values.
    """
    v1 = np.asarray(v1, dtype=float)
    cycle0 = np.asarray(cycle0, dtype=int)
    residue = residue_from_code(codes, levels)
    if len(cycle0) != len(residue):
        raise ValueError(f"{len(cycle0)} frame starts for {len(residue)} codes")
    if len(cycle0) == 0:
        raise ValueError("no complete frame to recombine")
    if cycle0.min() < 0 or cycle0.max() >= len(v1):
        raise ValueError("a frame starts outside the 1-bit stream")
    if np.any(np.diff(cycle0) != FRAME):
        raise ValueError("frame starts are not 8 cycles apart")

    # F1 on the 1-bit stream, sampled at each frame's cycle 0
    taps = f1_taps()
    padded = np.concatenate([np.zeros(len(taps) - 1), v1])
    first = np.array([np.dot(taps[::-1], padded[n:n + len(taps)]) for n in cycle0])

    # F2 on the residues at the word rate
    history = np.concatenate([np.zeros(2), residue])
    second = (history[2:] - 2.0 * history[1:-1] + history[:-2]) / 16.0

    return first + second


def dc_error_pct_fs(words, vin_fs):
    """Error of the mean of words 3 to 12 in % of FS, for a DC input of vin_fs * VR.

    Words are in loop units, where FS (+-VR differential) is 0.5.
    """
    words = np.asarray(words, dtype=float)
    if words.ndim != 1 or len(words) < 12:
        raise ValueError(f"need at least 12 words for the DC error, got {words.size}")
    if not np.all(np.isfinite(words[2:12])):
        raise ValueError("non-finite word among words 3 to 12")
    return 100.0 * (words[2:12].mean() / FULL_SCALE - vin_fs)


def edge_term_pct_fs(codes, first=3, last=12, levels=SAR_LEVELS):
    """F2's share of the mean of words first to last (counted from 1), in % of FS.

    F2 telescopes over a run of words, so that mean is the F1 mean plus
    (r[last] - r[last-1] - r[first-1] + r[first-2]) / (16 * count), which depends only on the
    residues at the two ends of the window.
    """
    if first < 3 or last < first:
        raise ValueError(f"word window {first} to {last} needs the two residues before it")
    codes = np.asarray(codes)
    if codes.ndim != 1 or len(codes) < last:
        raise ValueError(f"need {last} SAR codes for words {first} to {last}, got {codes.size}")
    if not np.all(codes == np.round(codes)):
        raise ValueError("SAR codes are not whole numbers")
    residue = residue_from_code(codes, levels)
    count = last - first + 1
    ends = residue[last - 1] - residue[last - 2] - residue[first - 2] + residue[first - 3]
    return 100.0 * ends / (16.0 * count) / FULL_SCALE


def _blackman_harris(size):
    n = np.arange(size)
    coeffs = (0.35875, 0.48829, 0.14128, 0.01168)
    phase = 2.0 * np.pi * n / size
    return coeffs[0] - coeffs[1] * np.cos(phase) + coeffs[2] * np.cos(2 * phase) - coeffs[3] * np.cos(3 * phase)


def sndr_db(words, fs=FS_OUT, band=BAND, lobe=4):
    """SNDR of a sine in the band 0..band, harmonics counted as noise.

    A 4-term Blackman-Harris window is used. The signal is the largest bin in the band
    with lobe bins each side, and the lobe bins around DC are left out.
    """
    words = np.asarray(words, dtype=float)
    if words.ndim != 1 or len(words) < 64:
        raise ValueError(f"need at least 64 words for an SNDR, got {words.size}")
    if not np.all(np.isfinite(words)):
        raise ValueError("non-finite word in the record")

    size = len(words)
    spectrum = np.abs(np.fft.rfft((words - words.mean()) * _blackman_harris(size))) ** 2
    band_bins = int(np.floor(band / fs * size))
    if band_bins <= 2 * lobe + 2:
        raise ValueError("record too short to resolve the band")

    in_band = spectrum[:band_bins + 1].copy()
    in_band[:lobe + 1] = 0.0
    peak = int(np.argmax(in_band))
    if in_band[peak] <= 0.0:
        raise ValueError("no signal in the band")

    signal_slice = slice(max(peak - lobe, lobe + 1), peak + lobe + 1)
    signal = in_band[signal_slice].sum()
    in_band[signal_slice] = 0.0
    noise = in_band.sum()
    if noise <= 0.0:
        return float("inf")
    return 10.0 * np.log10(signal / noise)
