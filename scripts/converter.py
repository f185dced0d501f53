#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ravix.bench import (MEASURE, ROOT, BenchError, build_deck, check_log, float_setting, format_figures,
                         merge_fingers, read_measures, run_through, set_control, set_method, set_option,
                         settings_from_environment)
from ravix.blocks import agreement_pct_fs, model_dc_word
from ravix.recombine import FRAME, FULL_SCALE, dc_error_pct_fs, edge_term_pct_fs, recombine
from ravix.sar_check import frame_residues, ideal_codes, worst_code_error
from ravix.waveform import WaveformError, extract_frames, read_wrdata

TEMPLATE = ROOT / "benches" / "converter.sp"
COSIM = ROOT / "build" / "cosim" / "ravix_sar.so"
COUNTED = slice(2, 12)    # words 3 to 12
LATE = slice(6, 16)       # words 7 to 16
PERIOD = 50e-9
POWER = ("supply_w", "refp_w", "refn_w", "refcm_w", "vocm_w")

# Integration method, truncation tolerance (xtrtol), step bound and reltol of each run, in turn until one
# gets through. The first setting is the bench's own. With the comparators' wire loads most runs get through at
# it, but a run can still stop with "timestep too small" at a place that moves with the steps, so a stopped run
# is repeated at the next setting, four runs at most (design failures, Converter stop with one setting).
SETTINGS = (("gear", "7", "0.25n", "1e-3"), ("gear", "35", "0.25n", "1e-3"), ("gear", "20", "0.2n", "1e-3"),
            ("gear", "35", "0.25n", "1e-4"))


def main():
    settings = settings_from_environment()
    vin_fs = float_setting(settings, "vin_fs")
    frame_count = float_setting(settings, "frames", 12)
    if frame_count != int(frame_count) or frame_count < COUNTED.stop:
        raise BenchError(f"SIGNOFF_FRAMES must be a whole number of at least 12, got {frame_count:g}")
    if not COSIM.is_file():
        raise BenchError(f"SAR logic library missing: {COSIM} (make build)")

    deck = settings.folder / "converter.sp"
    waveform = settings.folder / "converter.txt"

    # The extracted first integrator's fingers, merged (ravix.bench, Parallel fingers)
    netlist = settings.folder / "cells_merged.spice"
    text, fingers, devices = merge_fingers(settings.netlist.read_text(), settings.header.read_text())
    netlist.write_text(text)

    def write_deck(setting):
        method, xtrtol, bound, reltol = setting
        params = [("vin_fs", f"{vin_fs:g}"), ("step_bound", bound), ("frames", f"{int(frame_count)}")]
        text = build_deck(TEMPLATE, settings, params=params, netlist=netlist)
        deck.write_text(set_option(set_method(set_control(text, "xtrtol", xtrtol), method), "reltol", reltol))
        waveform.unlink(missing_ok=True)

    run, attempts, cpu = run_through(write_deck, deck, settings.folder / "converter.log", SETTINGS)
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
    model_word, model_cpu = model_dc_word(settings, vin_fs)

    # SAR CODES
    residue = frame_residues(wave, frames, settings.vdd, x2p="xmod.x2p", x2n="xmod.x2n")
    code_error = worst_code_error(frames.codes[COUNTED], ideal_codes(residue[COUNTED]))

    figures = {
        "dc_error_pct_fs": dc_error,
        "edge_term_pct_fs": edge_term_pct_fs(frames.codes),
        "supply_power_mw": sum(parts.values()),
        "sar_code_error_lsb": code_error,
        "model_agreement_pct_fs": agreement_pct_fs(model_word, words),
        "model_word": model_word,
        "model_cpu_seconds": model_cpu,
        "words": len(words),
        "mean_word": float(np.mean(words[COUNTED])),
        "vdd_power_mw": parts["supply_w"],
        "refp_power_uw": 1e3 * parts["refp_w"],
        "refn_power_uw": 1e3 * parts["refn_w"],
        "refcm_power_uw": 1e3 * parts["refcm_w"],
        "vocm_power_uw": 1e3 * parts["vocm_w"],
        "code_min": int(frames.codes[COUNTED].min()),
        "code_max": int(frames.codes[COUNTED].max()),
        "mos_instances": fingers,
        "mos_instances_merged": devices,
        "attempts": attempts,
        "run_seconds": run.seconds,
        "cpu_seconds": cpu,
    }

    # LATE WINDOW
    # The same ten-word mean four frames on, once the record holds it, to show that the start has settled
    if len(words) >= LATE.stop:
        figures["dc_error_late_pct_fs"] = 100.0 * (float(np.mean(words[LATE])) / FULL_SCALE - vin_fs)
        figures["edge_term_late_pct_fs"] = edge_term_pct_fs(frames.codes, LATE.start + 1, LATE.stop)
    print(format_figures(figures))


# LEVEL TABLE
def level_result(folder):
    """One row of the level table from a run folder: figures, or the reason the run gave none."""
    logs = sorted(Path(folder).rglob("command.log"))
    if len(logs) != 1:
        return {"failure": f"{len(logs)} run records in {folder}"}
    text = logs[0].read_text(errors="replace")
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    needed = ("dc_error_pct_fs", "sar_code_error_lsb", "code_min", "code_max", "cpu_seconds")
    if all(name in found for name in needed):
        return {name: found[name] for name in needed}
    faults = [line.strip() for line in text.splitlines() if line.startswith("converter:")]
    return {"failure": faults[-1][len("converter:"):].strip() if faults else "no figures in the run record"}


def level_table(runs):
    """reStructuredText table of (level, folder) runs, one row each, failures included."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - vin_fs", "     - DC error (%FS)", "     - SAR codes", "     - code error (LSB)",
             "     - CPU (min)"]
    for level, folder in runs:
        result = level_result(folder)
        lines.append(f"   * - {float(level):+.3f}")
        if "failure" in result:
            lines += [f"     - failed: {result['failure']}", "     -", "     -", "     -"]
        else:
            lines += [f"     - {result['dc_error_pct_fs']:.3f}",
                      f"     - {int(result['code_min'])} to {int(result['code_max'])}",
                      f"     - {result['sar_code_error_lsb']:.2f}",
                      f"     - {result['cpu_seconds'] / 60:.1f}"]
    return "\n".join(lines) + "\n"


def table_main(arguments):
    runs = []
    for argument in arguments:
        level, separator, folder = argument.partition("=")
        if not separator:
            raise ValueError(f"expected LEVEL=FOLDER, got {argument!r}")
        float(level)
        runs.append((level, folder))
    if not runs:
        raise ValueError("no runs given")
    print(level_table(runs), end="")


if __name__ == "__main__":
    if sys.argv[1:2] == ["table"]:
        try:
            table_main(sys.argv[2:])
        except (ValueError, OSError) as fault:
            print(f"converter table: {fault}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    try:
        main()
    except (BenchError, WaveformError, ValueError, OSError) as fault:
        print(f"converter: {fault}", file=sys.stderr)
        sys.exit(1)
