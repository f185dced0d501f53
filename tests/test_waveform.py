import numpy as np
import pytest

from ravix import ideal
from ravix.recombine import recombine
from ravix.waveform import WaveformError, extract_frames, read_wrdata, sample_digital, words_from_file

PERIOD = 50e-9
FIRST_RISE = 10e-9
EDGE = 0.5e-9
NAMES = ["clk", "v1", "frame", "code5", "code4", "code3", "code2", "code1", "code0"]


def step_signal(changes, initial, end):
    points = [(0.0, initial)]
    level = initial
    for time, value in changes:
        if value != level:
            points += [(time, level), (time + EDGE, value)]
            level = value
    points.append((end, level))
    return np.array(points)


def converter_signals(run, vdd, skip=0, slow_cycles=()):
    """Logic waveforms of the converter as the deck records them, from cycle skip of the model run."""
    cycles = len(run.v1) - skip
    end = FIRST_RISE + cycles * PERIOD
    rises = FIRST_RISE + np.arange(cycles) * PERIOD

    clock = []
    for rise in rises:
        clock += [(rise, vdd), (rise + PERIOD / 2, 0.0)]

    # The quantizer latch settles 1.5 ns after p1 rise, or 20 ns after it in a slow cycle
    decisions = []
    for m, rise in enumerate(rises):
        delay = 20e-9 if m in slow_cycles else 1.5e-9
        decisions.append((rise + delay, vdd if run.v1[m + skip] > 0 else 0.0))

    # Marker high in cycle 7, code updated at its start
    marker, code_changes = [], {bit: [] for bit in range(6)}
    for m, rise in enumerate(rises):
        n = m + skip
        marker.append((rise + 0.3e-9, vdd if n % 8 == 7 else 0.0))
        if n % 8 == 7:
            code = run.codes[n // 8]
            for bit in range(6):
                code_changes[bit].append((rise + 0.3e-9, vdd if (code >> bit) & 1 else 0.0))

    signals = {
        "clk": step_signal(clock, 0.0, end),
        "v1": step_signal(decisions, 0.0, end),
        "frame": step_signal(marker, 0.0, end),
    }
    for bit in range(6):
        signals[f"code{bit}"] = step_signal(code_changes[bit], 0.0, end)
    times = np.unique(np.concatenate([s[:, 0] for s in signals.values()]))
    return times, {name: np.interp(times, s[:, 0], s[:, 1]) for name, s in signals.items()}


def write_wrdata(path, times, signals, header=True, paired=False, names=NAMES):
    rows = []
    if header:
        labels = []
        for name in names:
            labels += ["time", f"v({name})"] if paired else [f"v({name})"]
        rows.append(" ".join(labels if paired else ["time"] + labels))
    for i, time in enumerate(times):
        values = []
        for name in names:
            values += [time, signals[name][i]] if paired else [signals[name][i]]
        rows.append(" ".join(f"{v: .8e}" for v in ([] if paired else [time]) + values))
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture(scope="module")
def model_run():
    cycles = 8 * 20
    u = 0.25 * np.sin(2 * np.pi * np.arange(cycles) / 97.0)
    return ideal.run_loop(u, x1_start=1e-3)


# ROUND TRIP
@pytest.mark.parametrize("header, paired", [(True, False), (False, False), (True, True), (False, True)])
def test_frames_round_trip(tmp_path, model_run, header, paired):
    times, signals = converter_signals(model_run, 1.2, skip=4)
    path = tmp_path / "logic.txt"
    write_wrdata(path, times, signals, header=header, paired=paired)
    wave = read_wrdata(path, names=None if header else NAMES)
    frames = extract_frames(wave, 1.2)

    # Frame 0 has its cycle 0 before the record, so it is left out
    assert np.array_equal(frames.v1, model_run.v1[4:])
    assert np.array_equal(frames.codes, model_run.codes[1:])
    assert np.array_equal(frames.cycle0, model_run.cycle0[1:] - 4)

    words = recombine(frames.v1, frames.codes, frames.cycle0)
    reference = recombine(model_run.v1, model_run.codes, model_run.cycle0)
    assert words[2:] == pytest.approx(reference[3:], abs=1e-15)


def test_words_from_file(tmp_path, model_run):
    times, signals = converter_signals(model_run, 1.2)
    renamed = dict(signals, q=signals["v1"], marker=signals["frame"])
    path = tmp_path / "logic.txt"
    write_wrdata(path, times, renamed, names=["clk", "q", "marker"] + NAMES[3:])
    words, frames = words_from_file(path, 1.2, v1="q", frame="marker")
    assert len(words) == 20
    assert words == pytest.approx(recombine(model_run.v1, model_run.codes, model_run.cycle0), abs=1e-15)


def test_low_supply_threshold(tmp_path, model_run):
    times, signals = converter_signals(model_run, 1.08)
    path = tmp_path / "logic.txt"
    write_wrdata(path, times, signals)
    frames = extract_frames(read_wrdata(path), 1.08)
    assert np.array_equal(frames.v1, model_run.v1)
    assert np.array_equal(frames.codes, model_run.codes)
    assert frames.cycle0.tolist() == list(range(0, 160, 8))


def test_v1_read_in_p2(tmp_path, model_run):
    changes = [m for m in range(1, 150) if model_run.v1[m] != model_run.v1[m - 1]][:6]
    times, signals = converter_signals(model_run, 1.2, slow_cycles=changes)
    path = tmp_path / "logic.txt"
    write_wrdata(path, times, signals)
    frames = extract_frames(read_wrdata(path), 1.2)
    assert np.array_equal(frames.v1, model_run.v1)


def test_sample_known_levels(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("time v(a)\n0 0\n1 1.2\n")
    wave = read_wrdata(path)
    assert sample_digital(wave, "a", [0.4, 0.49, 0.51, 0.6, 1.0], 0.6).tolist() == [0, 0, 1, 1, 1]
    assert sample_digital(wave, "a", [0.4, 0.6], 0.54).tolist() == [0, 1]
    with pytest.raises(WaveformError):
        sample_digital(wave, "a", [1.5], 0.6)
    with pytest.raises(WaveformError):
        sample_digital(wave, "b", [0.5], 0.6)


# BAD FILES
@pytest.mark.parametrize("content", [
    "",
    "\n\n",
    "time v(clk) v(v1)\n",
    "time v(clk)\n0 0\n1e-9 abc\n",
    "0 0 0\n1e-9 1.2\n2e-9 0 0\n",
    "time v(clk) v(v1)\n0 0 nan\n1e-9 1.2 0\n",
    "time v(clk) v(v1)\n2e-9 0 0\n1e-9 1.2 0\n",
    "time v(clk)\n0 0 0\n1e-9 1.2 0\n",
])
def test_garbled_file_raises(tmp_path, content):
    path = tmp_path / "bad.txt"
    path.write_text(content)
    with pytest.raises(WaveformError):
        read_wrdata(path, names=["clk", "v1"] if not content.startswith("time") else None)


def test_binary_file_raises(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(WaveformError):
        read_wrdata(path, names=["clk", "v1"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        read_wrdata(tmp_path / "none.txt", names=["clk"])


def test_names_required_without_header(tmp_path):
    path = tmp_path / "plain.txt"
    path.write_text("0 0 0\n1e-9 1.2 0\n")
    with pytest.raises(WaveformError):
        read_wrdata(path)
    with pytest.raises(WaveformError):
        read_wrdata(path, names=["clk"])
    assert read_wrdata(path, names=["clk", "v(v1)"])["v1"].tolist() == [0.0, 0.0]


def test_missing_signal_raises(tmp_path, model_run):
    times, signals = converter_signals(model_run, 1.2)
    path = tmp_path / "logic.txt"
    write_wrdata(path, times, signals, names=NAMES[:-1])
    with pytest.raises(WaveformError):
        read_wrdata(path, names=NAMES)
    with pytest.raises(WaveformError):
        extract_frames(read_wrdata(path), 1.2)


def test_marker_faults_raise(tmp_path, model_run):
    times, signals = converter_signals(model_run, 1.2)
    path = tmp_path / "logic.txt"

    silent = dict(signals, frame=np.zeros_like(times))
    write_wrdata(path, times, silent)
    with pytest.raises(WaveformError, match="never high"):
        extract_frames(read_wrdata(path), 1.2)

    # A marker stuck high for two cycles
    stuck = signals["frame"].copy()
    stuck[(times > FIRST_RISE + 8 * PERIOD) & (times < FIRST_RISE + 9 * PERIOD)] = 1.2
    write_wrdata(path, times, dict(signals, frame=stuck))
    with pytest.raises(WaveformError, match="once every"):
        extract_frames(read_wrdata(path), 1.2)


def test_short_record_raises(tmp_path, model_run):
    times, signals = converter_signals(model_run, 1.2)
    keep = times < FIRST_RISE + 10 * PERIOD
    path = tmp_path / "logic.txt"
    write_wrdata(path, times[keep], {name: s[keep] for name, s in signals.items()})
    with pytest.raises(WaveformError):
        extract_frames(read_wrdata(path), 1.2)
