from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ravix.recombine import FRAME, recombine

MID_P2 = 0.75             # fraction of the cycle after clk rise
CODE_BITS = ("code5", "code4", "code3", "code2", "code1", "code0")


class WaveformError(ValueError):
    pass


@dataclass
class Waveform:
    time: np.ndarray
    signals: dict

    def __getitem__(self, name):
        try:
            return self.signals[name]
        except KeyError:
            raise WaveformError(f"signal {name!r} not in the waveform (has {sorted(self.signals)})") from None


@dataclass
class Frames:
    v1: np.ndarray        # one decision per cycle, +-0.5
    codes: np.ndarray     # one SAR code per frame
    cycle0: np.ndarray    # cycle index of each frame's cycle 0
    instants: np.ndarray  # mid-p2 instant of each cycle, s


def _plain_name(name):
    name = name.strip()
    if name.lower().startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None):
    """Reads an ngspice wrdata ASCII table into a Waveform.

    The deck should set wr_singlescale (one time column) and wr_vecnames (a first line of
    names). A file without the names line needs names from the caller. A file written
    without wr_singlescale, with the time column repeated before every value, is read too.
    Names such as v(frame) are stored as frame.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform file not found: {path}")
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except UnicodeDecodeError as error:
        raise WaveformError(f"waveform file is not text: {path}") from error
    if not lines:
        raise WaveformError(f"waveform file is empty: {path}")

    header = None
    if not all(_is_number(token) for token in lines[0]):
        header = [_plain_name(token) for token in lines[0]]
        lines = lines[1:]
    if not lines:
        raise WaveformError(f"waveform file holds no data rows: {path}")

    width = len(lines[0])
    for number, row in enumerate(lines, start=2 if header else 1):
        if len(row) != width:
            raise WaveformError(f"{path}: row {number} has {len(row)} columns, expected {width}")
    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: non-numeric data ({error})") from None
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite values in the data")

    # Repeated time columns from wrdata without wr_singlescale
    paired = False
    if header is not None and width >= 4 and width % 2 == 0:
        paired = all(header[i] == header[0] for i in range(0, width, 2))
    elif header is None and names is not None and width == 2 * len(names) and width >= 4:
        paired = all(np.array_equal(table[:, i], table[:, 0]) for i in range(0, width, 2))
    if paired:
        if not all(np.array_equal(table[:, i], table[:, 0]) for i in range(0, width, 2)):
            raise WaveformError(f"{path}: repeated time columns differ")
        table = np.column_stack([table[:, 0], table[:, 1::2]])
        if header is not None:
            header = [header[0]] + header[1::2]
        width = table.shape[1]

    if header is not None:
        columns = header[1:]
        if len(header) != width:
            raise WaveformError(f"{path}: {len(header)} names for {width} columns")
        if names is not None:
            missing = [name for name in names if _plain_name(name) not in columns]
            if missing:
                raise WaveformError(f"{path}: signals {missing} not in the header {columns}")
    else:
        if names is None:
            raise WaveformError(f"{path}: no names line, so the signal names must be given")
        columns = [_plain_name(name) for name in names]
        if len(columns) != width - 1:
            raise WaveformError(f"{path}: {len(columns)} names for {width - 1} value columns")

    time = table[:, 0]
    if len(time) < 2 or np.any(np.diff(time) < 0.0):
        raise WaveformError(f"{path}: time column is not increasing")
    return Waveform(time=time, signals={name: table[:, i + 1] for i, name in enumerate(columns)})


def sample_digital(wave, name, instants, threshold):
    """Logic level (0 or 1) of a signal at each instant, against the threshold."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < wave.time[0] or instants.max() > wave.time[-1]):
        raise WaveformError(f"sampling instants leave the record {wave.time[0]:g}..{wave.time[-1]:g} s")
    return (np.interp(instants, wave.time, wave[name]) > threshold).astype(int)


def clock_rises(wave, clock, threshold):
    """Instants at which the clock crosses the threshold upwards, interpolated."""
    values = wave[clock] - threshold
    index = np.nonzero((values[:-1] <= 0.0) & (values[1:] > 0.0))[0]
    t0, t1 = wave.time[index], wave.time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def extract_frames(wave, vdd, clock="clk", v1="v1", frame="frame", code=CODE_BITS):
    """Per-cycle 1-bit decisions and per-frame SAR codes, aligned by the frame marker.

    Every signal is read at mid-p2 (3/4 of the cycle after clk rise) against vdd/2. The
    frame marker is high during cycle 7, when the code of the residue sampled in cycle 0
    of the same frame is valid, so that frame's cycle 0 is 7 cycles earlier. Frames whose
    cycle 0 precedes the first recorded clock rise are left out.
    """
    threshold = 0.5 * vdd
    rises = clock_rises(wave, clock, threshold)
    if len(rises) < 2 * FRAME:
        raise WaveformError(f"only {len(rises)} clock rises in the record")
    periods = np.diff(rises)
    period = np.median(periods)
    if np.any(np.abs(periods - period) > 0.1 * period):
        raise WaveformError("clock period varies by more than 10%")

    instants = rises + MID_P2 * period
    instants = instants[instants <= wave.time[-1]]
    bits = sample_digital(wave, v1, instants, threshold)
    marker = sample_digital(wave, frame, instants, threshold)
    code_bits = [sample_digital(wave, name, instants, threshold) for name in code]

    marked = np.nonzero(marker)[0]
    if len(marked) == 0:
        raise WaveformError("frame marker never high")
    if np.any(np.diff(marked) != FRAME):
        raise WaveformError(f"frame marker not high once every {FRAME} cycles (cycles {marked[:10]}...)")
    marked = marked[marked >= FRAME - 1]
    if len(marked) == 0:
        raise WaveformError("no frame with its cycle 0 inside the record")

    weights = 1 << np.arange(len(code) - 1, -1, -1)
    codes = np.array([sum(int(w) * int(b[m]) for w, b in zip(weights, code_bits)) for m in marked])
    return Frames(v1=bits - 0.5, codes=codes, cycle0=marked - (FRAME - 1), instants=instants)


def words_from_file(path, vdd, names=None, **signals):
    """Output words (loop units) and the frames behind them, from a converter's wrdata file."""
    frames = extract_frames(read_wrdata(path, names), vdd, **signals)
    return recombine(frames.v1, frames.codes, frames.cycle0), frames
