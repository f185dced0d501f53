#!/usr/bin/env python3
import argparse
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ravix import model  # noqa: E402
from ravix.bench import BenchError, format_figures, settings_from_environment  # noqa: E402
from ravix.blocks import measure  # noqa: E402

LEVELS_DBFS = (-12.0, -9.0, -6.0, -5.0, -4.0, -3.0, -2.0)
IDEAL_LEVELS_DBFS = (-10.0, -8.0, -6.0, -5.0, -4.5, -4.0, -3.5, -3.0, -2.0)
CURVE_LEVELS_DBFS = (-60.0, -50.0, -40.0, -30.0, -20.0, -15.0, -12.0, -9.0, -6.0, -5.0, -4.0, -3.0, -2.0, -1.0)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def model_figures(params):
    """The model's figures at one corner and sample: SNDR at -6 dBFS over three tones, its peak over level,
    and the in-band line of each error source."""
    sndr = model.mean_sndr(params, -6.0)
    figures = {"sndr_db": sndr, "error_v2": model.error_v2(sndr, -6.0)}
    curve = model.sndr_curve(params, LEVELS_DBFS)
    level, peak = max(curve, key=lambda point: point[1])
    figures.update(peak_sndr_db=peak, peak_level_dbfs=level)
    figures.update({f"{source}_v2": value for source, value in model.error_lines(params, -6.0).items()})
    return figures


def parameter_figures(params, figures):
    gain1, gain2 = params.gain1, params.gain2
    return {
        "a1": params.a1, "a1_in": params.a1_in, "a2": params.a2, "b2": params.b2,
        "gamma": params.gamma, "beta": params.beta, "array_share": params.array_share,
        "msb_weight": params.weights[0], "lsb_weight": params.weights[params.bits - 1],
        "ota1_gain_min_db": float(gain1.gain_db.min()), "ota2_gain_min_db": float(gain2.gain_db.min()),
        "decoupling_pf": params.decoupling_f * 1e12, "reference_level_loss_pct": 100.0 * params.reference_kick()
        * (params.cs1_f + params.cd2_f) / 2.0,
        "int1_offset_pct_fs": figures["int1_offset_pct_fs"],
        "quantizer_offset_mv": figures["quantizer_offset_mv"],
        "sarcomp_offset_mv": figures["sarcomp_offset_mv"],
        "int1_sampled_v2": params.int1_noise_v2, "int1_flicker_in_band_v2": params.int1_flicker_v2,
        "int2_sampled_v2": params.int2_noise_v2,
    }


def main_blocks():
    settings = settings_from_environment()
    figures, params, ngspice_cpu = measure(settings)
    result = parameter_figures(params, figures)
    result.update(model_figures(params))
    for deck in ("gain", "ratios", "noise", "comparators"):
        result[f"{deck}_cpu_seconds"] = figures[f"{deck}_cpu_seconds"]
    result["ngspice_cpu_seconds"] = ngspice_cpu
    result["cpu_seconds"] = cpu_seconds()
    print(format_figures(result))

    # The datasheet's curves, only when asked for (make plots), so that sign-off runs don't pay for them
    curves = os.environ.get("RAVIX_MODEL_CURVES")
    if curves:
        write_curves(Path(curves), params)


def write_curves(path, params):
    lines = ["# sndr against level: level_dbfs sndr_db"]
    lines += [f"{level:g} {sndr:.3f}" for level, sndr in model.sndr_curve(params, CURVE_LEVELS_DBFS)]
    frequency, power = model.output_spectrum(params, -6.0)
    lines.append("# spectrum at -6 dBFS: frequency_hz power_dbfs")
    lines += [f"{f:.1f} {p:.2f}" for f, p in zip(frequency, power)]
    path.write_text("\n".join(lines) + "\n")


def main_ideal():
    params = model.published(bits=8)
    curve = []
    for level in IDEAL_LEVELS_DBFS:
        words, _ = model.sine_words(params, level)
        curve.append((level, model.snr_db(words, model.SIGNAL_BIN)))
    level, peak = max(curve, key=lambda point: point[1])
    print(format_figures({"peak_snr_db": peak, "peak_level_dbfs": level, "cpu_seconds": cpu_seconds()}))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--ideal", action="store_true", help="ideal blocks, 8 bits, published coefficients")
    ideal = parser.parse_args().ideal
    try:
        main_ideal() if ideal else main_blocks()
    except (BenchError, ValueError, OSError) as fault:
        print(f"model: {fault}", file=sys.stderr)
        sys.exit(1)
