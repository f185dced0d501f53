#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ravix.bench import (ROOT, BenchError, build_deck, check_log, format_figures, run_through,
                         set_control, set_method, settings_from_environment)
from ravix.sar_check import code_errors, frame_residues, ideal_codes, ramp_fit
from ravix.waveform import WaveformError, extract_frames, read_wrdata

TEMPLATE = ROOT / "benches" / "sar_ramp.sp"
COSIM = ROOT / "build" / "cosim" / "ravix_sar.so"
STEPS = 8

# Integration method, truncation tolerance (xtrtol) and step bound of each run, in turn until one gets
# through: Gear at 35, then at trtol = 1, which ngspice takes with XSPICE devices when xtrtol is not set.
SETTINGS = (("gear", "35", "0.5n"), ("gear", "1", "0.5n"))


def main():
    settings = settings_from_environment()
    if not COSIM.is_file():
        raise BenchError(f"SAR logic library missing: {COSIM} (make build)")

    deck = settings.folder / "sar_ramp.sp"
    waveform = settings.folder / "sar_ramp.txt"

    def write_deck(setting):
        method, xtrtol, bound = setting
        text = build_deck(TEMPLATE, settings, params=[("step_bound", bound)])
        deck.write_text(set_method(set_control(text, "xtrtol", xtrtol), method))
        waveform.unlink(missing_ok=True)

    run, attempts, cpu = run_through(write_deck, deck, settings.folder / "sar_ramp.log", SETTINGS)
    check_log(run.log)

    wave = read_wrdata(waveform)
    frames = extract_frames(wave, settings.vdd)
    if len(frames.codes) < STEPS:
        raise BenchError(f"only {len(frames.codes)} frames in the record, {STEPS} steps expected")
    ideal = ideal_codes(frame_residues(wave, frames, settings.vdd))
    if ideal.min() > 1.0 or ideal.max() < 63.0:
        raise BenchError(f"the ramp spans {ideal.min():.2f} to {ideal.max():.2f} LSB, not the whole range")
    fit = ramp_fit(frames.codes, ideal)

    figures = {
        "sar_ramp_error_lsb": fit.error,
        "sar_ramp_gain": fit.gain,
        "sar_ramp_offset_lsb": fit.offset,
        "sar_ramp_worst_lsb": fit.worst,
        "sar_ramp_missed_codes": fit.missed,
        "sar_ramp_unfitted_worst_lsb": float(np.max(np.abs(code_errors(frames.codes, ideal)))),
        "frames": len(frames.codes),
        "attempts": attempts,
        "run_seconds": run.seconds,
        "cpu_seconds": cpu,
    }
    print(format_figures(figures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, ValueError, OSError) as fault:
        print(f"sar_ramp: {fault}", file=sys.stderr)
        sys.exit(1)
