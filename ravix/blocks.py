import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from ravix.bench import ROOT, BenchError, build_deck, check_log, float_setting, read_measures, run_ngspice
from ravix.loop import GainCurve
from ravix.model import Parameters, dc_output
from ravix.noise import (SAMPLED_LOW_HZ, flicker_density, flicker_in_band_v2, integrate_density, read_raw_point,
                         read_spectrum)
from ravix.recombine import FULL_SCALE

GAIN = ROOT / "benches" / "model_gain.sp"
RATIOS = ROOT / "benches" / "model_ratios.sp"
NOISE = ROOT / "benches" / "model_noise.sp"
COMPARATORS = ROOT / "benches" / "model_comparators.sp"
MODULATOR = ROOT / "levels" / "ravix_modulator.spice"

SEARCH_MV = 40.0          # bisection range of model_comparators.sp, each way
STEP_MV = 2 * SEARCH_MV / 2 ** 8
SARCOMP_NOISE_V = 0.6e-3  # estimate, not simulated: no run gives a latch's noise in ngspice
GROUPS = ("b5", "b4", "b3", "b2", "b1", "b0")
GAIN_NAME = re.compile(r"^(ota[12])_(gain_vod_[mp]\d{3}_db)$")

BLOCK_FIGURES = (["cs1p_in", "cs1n_in", "cs1p_dac", "cs1n_dac", "ci1p", "ci1n", "cs2p_in", "cs2n_in", "cd2p", "cd2n",
                  "ci2p", "ci2n", "cx2p", "cx2n", "array_p", "array_n", "gammap", "gamman", "top_p", "top_n",
                  "decoupling"]
                 + [f"{group}{side}" for group in GROUPS for side in "pn"])
OFFSET_FIGURES = ["int1_offset_mv", "int1_offset_pct_fs", "x1cm_mv"]
COMPARATOR_FIGURES = ["quantizer_offset_mv", "sarcomp_offset_mv"]
NOISE_FILES = ("model_int1_p1.txt", "model_int1_p2.txt", "model_int2_p1.txt", "model_int2_p2.txt")
FLICKER_FILE = "model_int1_devices.raw"


def decoupling_lines():
    """The modulator's decoupling of refp, placed alone on the bench's node dec."""
    lines = []
    for line in MODULATOR.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper().startswith("XDRP") and fields[1:3] == ["refp", "vss"]:
            lines.append(" ".join(["XDEC" + fields[0][4:], "dec", "0"] + fields[3:]))
    if not lines:
        raise BenchError(f"no refp decoupling (XDrp) found in {MODULATOR}")
    return ["* REFP DECOUPLING OF THE MODULATOR LEVEL"] + lines


# RUNS
def run_decks(settings, decks):
    """Runs each template in the run folder; returns the logs and the CPU seconds, by template name."""
    logs = {}
    cpu = {}
    for template in decks:
        extra = decoupling_lines() if template == RATIOS else ()
        params = [("temp_c", f"{float_setting(settings, 'temp'):g}")] if template == GAIN else []
        deck = settings.folder / template.name
        deck.write_text(build_deck(template, settings, params=params, extra=extra))
        run = run_ngspice(deck, deck.with_suffix(".log"))
        check_log(run.log)
        logs[template.name] = run.log
        cpu[template.name] = run.cpu_seconds
    return logs, cpu


# FIGURES
def block_figures(gain_log, ratio_log):
    check_log(gain_log)
    check_log(ratio_log)
    figures = read_measures(ratio_log, BLOCK_FIGURES)
    curves = {"ota1": {}, "ota2": {}}
    for line in gain_log.splitlines():
        name, _, value = line.partition("=")
        match = GAIN_NAME.match(name.strip())
        if match:
            curves[match.group(1)][match.group(2)] = float(value.split()[0])
    for name, points in curves.items():
        if len(points) != 5:
            raise BenchError(f"{name}: {len(points)} gain points in the log, expected 5")
        figures[name] = GainCurve.from_figures(points)
    return figures


def comparator_figures(log):
    check_log(log)
    figures = read_measures(log, COMPARATOR_FIGURES)
    for name in COMPARATOR_FIGURES:
        if abs(figures[name]) > SEARCH_MV - STEP_MV:
            raise BenchError(f"{name} = {figures[name]:g} lies at the edge of the +-{SEARCH_MV:g} mV search")
    return figures


def noise_figures(log, folder):
    check_log(log)
    figures = read_measures(log, OFFSET_FIGURES)
    folder = Path(folder)
    for name in NOISE_FILES:
        figures[name[len("model_"):-len(".txt")] + "_v2"] = integrate_density(*read_spectrum(folder / name),
                                                                             low=SAMPLED_LOW_HZ)
    figures["int1_flicker_v2"] = flicker_in_band_v2(flicker_density(read_raw_point(folder / FLICKER_FILE)), 1e6)
    return figures


def _positive(figures, names):
    for name in names:
        value = figures[name]
        if not (math.isfinite(value) and value > 0.0):
            raise BenchError(f"{name} = {value}: not a capacitance or share")


def parameters(blocks, noise=None, comparators=None):
    """Model parameters from the figures of the block runs. Without noise or comparator figures those
    sources, and without noise figures the first integrator's offset, stay ideal."""
    _positive(blocks, BLOCK_FIGURES)
    mean = lambda first, second: (first + second) / 2.0  # noqa: E731

    # INTEGRATORS
    a1 = mean(blocks["cs1p_dac"] / blocks["ci1p"], blocks["cs1n_dac"] / blocks["ci1n"])
    a1_in = mean(blocks["cs1p_in"] / blocks["ci1p"], blocks["cs1n_in"] / blocks["ci1n"])
    a2 = mean(blocks["cs2p_in"] / blocks["ci2p"], blocks["cs2n_in"] / blocks["ci2n"])
    b2 = mean(blocks["cd2p"] / blocks["ci2p"], blocks["cd2n"] / blocks["ci2n"])

    # ARRAY
    # A code bit moves its p-side group onto refp and takes its n-side group off it.
    array_p, array_n = blocks["array_p"], blocks["array_n"]
    weights = []
    for group in GROUPS:
        weights.append(mean(blocks[group + "p"] / array_p, (array_n - blocks[group + "n"]) / array_n))
    weights.append(1.0 - sum(weights))
    if weights[-1] <= 0.0:
        raise BenchError(f"array groups exceed the whole array: {weights}")
    gamma = mean(blocks["gammap"] / array_p, blocks["gamman"] / array_n)
    beta = mean(blocks["cx2p"] / array_p, blocks["cx2n"] / array_n)
    share = mean(array_p / blocks["top_p"], array_n / blocks["top_n"])

    values = dict(a1=a1, a1_in=a1_in, a2=a2, b2=b2, gamma=gamma, beta=beta, weights=tuple(weights),
                  array_share=share, gain1=blocks["ota1"],
                  gain2=blocks["ota2"], cs1_f=mean(blocks["cs1p_dac"], blocks["cs1n_dac"]),
                  cd2_f=mean(blocks["cd2p"], blocks["cd2n"]), decoupling_f=blocks["decoupling"])

    if noise is not None:
        values.update(int1_offset_v=noise["int1_offset_mv"] * 1e-3,
                      int1_noise_v2=noise["int1_p1_v2"] + noise["int1_p2_v2"],
                      int1_flicker_v2=noise["int1_flicker_v2"],
                      int2_noise_v2=noise["int2_p1_v2"] + noise["int2_p2_v2"])
    if comparators is not None:
        values.update(quantizer_offset_v=comparators["quantizer_offset_mv"] * 1e-3,
                      sarcomp_offset_v=comparators["sarcomp_offset_mv"] * 1e-3, sarcomp_noise_v=SARCOMP_NOISE_V)
    try:
        return Parameters(**values)
    except ValueError as fault:
        raise BenchError(f"block figures give no model: {fault}") from None


def measure(settings, with_noise=True, with_comparators=True):
    """Block runs at the settings' corner and sample; returns the figures, the parameters and CPU seconds."""
    decks = [GAIN, RATIOS] + ([NOISE] if with_noise else []) + ([COMPARATORS] if with_comparators else [])
    logs, cpu = run_decks(settings, decks)
    figures = block_figures(logs[GAIN.name], logs[RATIOS.name])
    for name, seconds in cpu.items():
        figures[name[len("model_"):-len(".sp")] + "_cpu_seconds"] = seconds
    noise = noise_figures(logs[NOISE.name], settings.folder) if with_noise else None
    comparators = comparator_figures(logs[COMPARATORS.name]) if with_comparators else None
    for extra in (noise, comparators):
        if extra:
            figures.update(extra)
    return figures, parameters(figures, noise, comparators), sum(cpu.values())


def model_dc_word(settings, vin_fs):
    """The model's mean output word (loop units) at a DC input of vin_fs, and the CPU seconds it took.

    It carries the leak, capacitor ratios, array weights, reference kick and first-integrator offset of the
    blocks at the settings' corner. The noise deck runs for the offset alone. Noise and the comparators are
    left out: the mean of a long record averages the noise away, and the loop shapes the comparators' offsets.
    """
    figures, params, cpu = measure(settings, with_comparators=False)
    params = replace(params, int1_noise_v2=0.0, int1_flicker_v2=0.0, int2_noise_v2=0.0)
    return dc_output(params, vin_fs), cpu


def agreement_pct_fs(model_word, words, counted=slice(2, 12)):
    """Distance of the model's mean word from the mean of the transistor words 3 to 12, in %FS."""
    words = np.asarray(words, dtype=float)
    if words.ndim != 1 or len(words) < counted.stop or not np.all(np.isfinite(words[counted])):
        raise ValueError(f"need {counted.stop} finite words for the model agreement")
    if not math.isfinite(model_word):
        raise ValueError("the model's word is not finite")
    return 100.0 * abs(model_word - float(words[counted].mean())) / FULL_SCALE
