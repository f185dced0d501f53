#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ravix.bench import (ROOT, BenchError, build_deck, check_log, float_setting, format_figures,
                         read_measures, run_ngspice, settings_from_environment)
from ravix.recombine import FRAME, dc_error_pct_fs, recombine
from ravix.sar_check import frame_residues, ideal_codes, worst_code_error
from ravix.waveform import WaveformError, extract_frames, read_wrdata

TEMPLATE = ROOT / "benches" / "converter.sp"
COSIM = ROOT / "build" / "cosim" / "ravix_sar.so"
COUNTED = slice(2, 12)    # words 3 to 12
PERIOD = 50e-9
POWER = ("supply_w", "refp_w", "refn_w", "refcm_w", "vocm_w")


def main():
    settings = settings_from_environment()
    vin_fs = float_setting(settings, "vin_fs")
    if not COSIM.is_file():
        raise BenchError(f"SAR logic library missing: {COSIM} (make build)")

    deck = settings.folder / "converter.sp"
    deck.write_text(build_deck(TEMPLATE, settings, params=[("vin_fs", f"{vin_fs:g}")]))
    waveform = settings.folder / "converter.txt"
    waveform.unlink(missing_ok=True)
    run = run_ngspice(deck, settings.folder / "converter.log")
    check_log(run.log)

    # POWER
    measures = read_measures(run.log, ("window_start", "window_end") + POWER)
    window = measures["window_end"] - measures["window_start"]
    if abs(window - 10 * FRAME * PERIOD) > 0.01 * 10 * FRAME * PERIOD:
        raise BenchError(f"power window is {window * 1e9:.1f} ns, not 10 frames")
    parts = {name: 1e3 * measures[name] for name in POWER}

    # WORDS
    wave = read_wrdata(waveform)
    frames = extract_frames(wave, settings.vdd)
    words = recombine(frames.v1, frames.codes, frames.cycle0)
    if len(words) < COUNTED.stop:
        raise BenchError(f"only {len(words)} frames in the record")
    dc_error = dc_error_pct_fs(words, vin_fs)

    # SAR CODES
    residue = frame_residues(wave, frames, settings.vdd, x2p="xmod.x2p", x2n="xmod.x2n")
    code_error = worst_code_error(frames.codes[COUNTED], ideal_codes(residue[COUNTED]))

    figures = {
        "dc_error_pct_fs": dc_error,
        "supply_power_mw": sum(parts.values()),
        "sar_code_error_lsb": code_error,
        "words": len(words),
        "mean_word": float(np.mean(words[COUNTED])),
        "vdd_power_mw": parts["supply_w"],
        "refp_power_uw": 1e3 * parts["refp_w"],
        "refn_power_uw": 1e3 * parts["refn_w"],
        "refcm_power_uw": 1e3 * parts["refcm_w"],
        "vocm_power_uw": 1e3 * parts["vocm_w"],
        "code_min": int(frames.codes[COUNTED].min()),
        "code_max": int(frames.codes[COUNTED].max()),
        "run_seconds": run.seconds,
        "cpu_seconds": run.cpu_seconds,
    }
    print(format_figures(figures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, ValueError, OSError) as fault:
        print(f"converter: {fault}", file=sys.stderr)
        sys.exit(1)
