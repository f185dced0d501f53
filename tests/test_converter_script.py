import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ravix import ideal

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import converter as converter_script  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "converter.py"
PERIOD = 50e-9
FIRST_RISE = 25e-9
EDGE = 0.3e-9
VDD = 1.2
VR = 0.30
SKIP = 4                  # the record starts in cycle 4 of frame 0, so frame 0 is left out
NAMES = ["clk", "v1", "frame", "code5", "code4", "code3", "code2", "code1", "code0", "p1", "en0",
         "v(xmod.x2p)", "v(xmod.x2n)"]
LOG = """Note: Transient op finished successfully
No. of Data Rows : 24001
window_start        =  1.225750e-06
window_end          =  5.225750e-06
supply_w            =  1.500000e-03 from=  1.225750e-06 to=  5.225750e-06
refp_w              =  2.000000e-04 from=  1.225750e-06 to=  5.225750e-06
refn_w              = -5.000000e-05 from=  1.225750e-06 to=  5.225750e-06
refcm_w             =  1.000000e-05 from=  1.225750e-06 to=  5.225750e-06
vocm_w              =  2.000000e-05 from=  1.225750e-06 to=  5.225750e-06
"""

FAKE_NGSPICE = """#!/usr/bin/env python3
import os, re, shutil, sys
source = os.environ["FAKE_SOURCE"]
stem = os.path.splitext(os.path.basename(sys.argv[-1]))[0]
if stem.startswith("model_"):
    cases = os.environ["FAKE_MODEL"]
    for name in os.listdir(cases):
        if name.endswith(".txt"):
            shutil.copy(os.path.join(cases, name), name)
    shutil.copy(os.environ["FAKE_FLICKER"], "model_int1_devices.raw")
    sys.stdout.write(open(os.path.join(cases, stem + ".log")).read())
    sys.exit(0)
stop = os.environ.get("FAKE_STOP_AT_XTRTOL")
deck = open(sys.argv[-1]).read()
xtrtol = re.findall(r"^set xtrtol=(\\S+)$", deck, re.M)
reltol = re.findall(r"^\\.option reltol=(\\S+)$", deck, re.M)
if stop and xtrtol and reltol and f"{xtrtol[-1]}/{reltol[-1]}" in stop.split():
    print("doAnalyses: TRAN:  Timestep too small; time = 1.18e-06, timestep = 3.125e-22: cause unrecorded.")
    sys.exit(1)
if os.path.exists(os.path.join(source, "converter.txt")):
    shutil.copy(os.path.join(source, "converter.txt"), "converter.txt")
sys.stdout.write(open(os.path.join(source, "log.txt")).read())
"""


def ramp_steps(times, changes, initial):
    level = np.full_like(times, initial)
    for time, value in changes:
        level = np.where(times >= time, value, level)
    return level


def synthetic_run(vin_fs, frames=15):
    """Waveforms of an ideal converter at a DC input, as the deck records them."""
    cycles = 8 * frames
    run = ideal.run_loop(np.full(cycles, vin_fs * 0.5), x1_start=1e-3)
    times = np.arange(0.0, FIRST_RISE + (cycles - SKIP) * PERIOD, 0.1e-9)
    rises = FIRST_RISE + np.arange(cycles - SKIP) * PERIOD

    def pulses(offset, width):
        level = np.zeros_like(times)
        for rise in rises:
            level = np.maximum(level, np.clip((times - rise - offset) / EDGE, 0, 1)
                               - np.clip((times - rise - offset - width) / EDGE, 0, 1))
        return VDD * level

    signals = {"clk": pulses(0.0, 25e-9), "p1": pulses(1.5e-9, 22e-9)}
    cycle = np.arange(SKIP, cycles)
    signals["v1"] = ramp_steps(times, [(r + 1e-9, VDD * (run.v1[n] > 0)) for r, n in zip(rises, cycle)], 0.0)
    signals["frame"] = ramp_steps(times, [(r + 0.3e-9, VDD * (n % 8 == 7)) for r, n in zip(rises, cycle)], 0.0)
    signals["en0"] = ramp_steps(times, [(r + 0.3e-9, VDD * (n % 8 == 0)) for r, n in zip(rises, cycle)], 0.0)
    for bit in range(6):
        changes = [(r + 0.3e-9, VDD * ((run.codes[n // 8] >> bit) & 1)) for r, n in zip(rises, cycle) if n % 8 == 7]
        signals[f"code{bit}"] = ramp_steps(times, changes, 0.0)

    # x2 holds its cycle's value through p1, then moves to the next one in p2
    next_x2 = np.append(run.x2[1:], run.x2[-1])
    changes = []
    for r, n in zip(rises, cycle):
        changes += [(r, run.x2[n]), (r + 26e-9, next_x2[n])]
    diff = 2 * VR * ramp_steps(times, changes, run.x2[SKIP])
    signals["v(xmod.x2p)"] = 0.3 + diff / 2
    signals["v(xmod.x2n)"] = 0.3 - diff / 2
    return times, signals, run


def write_wave(path, times, signals, rows=None):
    table = np.column_stack([times] + [signals[name] for name in NAMES])
    if rows is not None:
        table = table[:rows]
    np.savetxt(path, table, fmt="%.9e", header=" ".join(["time"] + NAMES), comments="")


@pytest.fixture
def bench(tmp_path):
    if not (ROOT / "build" / "cosim" / "ravix_sar.so").is_file():
        pytest.skip("SAR logic library not built")
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(FAKE_NGSPICE)
    (fake / "ngspice").chmod(0o755)
    source = tmp_path / "source"
    source.mkdir()
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=1.2\n.include /kit/sg13g2_stdcell.spice\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt ravix_bias vdd vss vbn vbp\n.ends\n")
    model_cases = tmp_path / "model"
    shutil.copytree(ROOT / "tests" / "cases" / "model", model_cases)
    environ = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}", FAKE_SOURCE=str(source),
                   FAKE_MODEL=str(model_cases), FAKE_FLICKER=str(ROOT / "tests" / "cases" / "noise_summary.txt"),
                   SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"),
                   SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27", SIGNOFF_VIN_FS="0.5")

    def run(log=LOG, wave=True, rows=None, vin_fs=0.5, frames=15, corrupt=False, stop_at=None, model_log=None,
            environ_extra=None):
        environ.pop("FAKE_STOP_AT_XTRTOL", None)
        environ.pop("SIGNOFF_FRAMES", None)
        environ.update(environ_extra or {})
        if model_log:
            name, old, new = model_log
            path = model_cases / name
            path.write_text(path.read_text().replace(old, new))
        if stop_at:
            environ["FAKE_STOP_AT_XTRTOL"] = stop_at
        (source / "log.txt").write_text(log)
        (source / "converter.txt").unlink(missing_ok=True)
        if wave:
            times, signals, _ = synthetic_run(vin_fs, frames)
            write_wave(source / "converter.txt", times, signals, rows)
        if corrupt:
            lines = (source / "converter.txt").read_text().splitlines()
            lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
            (source / "converter.txt").write_text("\n".join(lines) + "\n")
        return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environ, capture_output=True, text=True)

    return run


def figures(output):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in output.splitlines()}


def test_ideal_converter(bench, tmp_path):
    result = bench()
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert abs(values["dc_error_pct_fs"]) < 1.0
    assert values["sar_code_error_lsb"] <= 0.5 + 1e-6
    assert values["words"] == 14
    assert values["supply_power_mw"] == pytest.approx(1.5 + 0.2 - 0.05 + 0.01 + 0.02)
    assert "error" not in result.stdout.replace("_error_", "_")
    deck = (tmp_path / "run" / "converter.sp").read_text().splitlines()
    assert deck[0].startswith("Ravix converter")
    assert deck[-4:] == [".param vin_fs=0.5", ".param step_bound=0.25n", ".param frames=12", ".end"]
    assert ".option rshunt=1e12 method=gear" in deck and "set xtrtol=7" in deck
    assert ".option reltol=1e-3" in deck
    assert values["attempts"] == 1
    assert abs(values["edge_term_pct_fs"]) < 0.2
    assert 0.0 <= values["model_agreement_pct_fs"] < 0.5
    assert ".param temp_c=27" in (tmp_path / "run" / "model_gain.sp").read_text().splitlines()
    assert values["model_word"] == pytest.approx(0.25, abs=0.005)


def test_stopped_run_repeats_at_the_next_setting(bench, tmp_path):
    result = bench(stop_at="7/1e-3")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["attempts"] == 2
    deck = (tmp_path / "run" / "converter.sp").read_text().splitlines()
    assert ".option rshunt=1e12 method=gear" in deck and "set xtrtol=35" in deck and ".option reltol=1e-3" in deck
    assert ".param step_bound=0.25n" in deck
    assert list((tmp_path / "run").glob("*.attempt1.log"))

    result = bench(stop_at="7/1e-3 35/1e-3")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["attempts"] == 3
    deck = (tmp_path / "run" / "converter.sp").read_text().splitlines()
    assert "set xtrtol=20" in deck and ".param step_bound=0.2n" in deck

    result = bench(stop_at="7/1e-3 35/1e-3 20/1e-3")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["attempts"] == 4
    deck = (tmp_path / "run" / "converter.sp").read_text().splitlines()
    assert "set xtrtol=35" in deck and ".option reltol=1e-4" in deck and ".param step_bound=0.25n" in deck


def test_run_fails_when_every_setting_stops(bench):
    result = bench(stop_at="7/1e-3 35/1e-3 20/1e-3 35/1e-4")
    assert result.returncode != 0
    assert "Timestep too small" in result.stderr
    assert result.stdout == ""


def test_frame_count_and_late_window(bench, tmp_path):
    result = bench(frames=19, environ_extra={"SIGNOFF_FRAMES": "16"})
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    deck = (tmp_path / "run" / "converter.sp").read_text().splitlines()
    assert deck[-2] == ".param frames=16"
    assert values["words"] == 18
    assert abs(values["dc_error_late_pct_fs"]) < 1.0
    assert abs(values["edge_term_late_pct_fs"]) < 0.2

    result = bench()
    assert result.returncode == 0, result.stderr
    assert "dc_error_late_pct_fs" not in figures(result.stdout)
    assert (tmp_path / "run" / "converter.sp").read_text().splitlines()[-2] == ".param frames=12"

    for garbled in ("11", "12.5", "x"):
        result = bench(environ_extra={"SIGNOFF_FRAMES": garbled})
        assert result.returncode != 0
        assert "SIGNOFF_FRAMES" in result.stderr
        assert result.stdout == ""


@pytest.mark.parametrize("case", ["timestep", "measure", "window", "no wave", "short wave", "cut", "garbled",
                                  "model"])
def test_faults_fail(bench, case):
    if case == "timestep":
        result = bench(log=LOG + "doAnalyses: TRAN:  Timestep too small; time = 7.79e-07\n")
    elif case == "measure":
        result = bench(log=LOG.replace("vocm_w", "vocm_x"))
    elif case == "window":
        result = bench(log=LOG.replace("5.225750e-06", "4.825750e-06"))
    elif case == "no wave":
        result = bench(wave=False)
    elif case == "short wave":
        result = bench(frames=12)
    elif case == "cut":
        result = bench(rows=20000)
    elif case == "model":
        result = bench(model_log=("model_ratios.log", "b3p =", "b3p :"))
    else:
        result = bench(corrupt=True)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stdout == ""


# LEVEL TABLE
def level_record(folder, text):
    record = folder / "spec" / "converter" / "tt_run"
    record.mkdir(parents=True)
    (record / "command.log").write_text(text)


def test_level_table_rows_and_failures(tmp_path):
    level_record(tmp_path / "a", "dc_error_pct_fs = -0.125\nsar_code_error_lsb = 0.61\ncode_min = 12\n"
                                 "code_max = 47\ncpu_seconds = 540\n")
    level_record(tmp_path / "b", "converter: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.18e-06\n")
    level_record(tmp_path / "c", "dc_error_pct_fs = 0.5\ncpu_seconds = 60\n")
    (tmp_path / "d").mkdir()
    runs = [("-0.375", tmp_path / "a"), ("-0.25", tmp_path / "b"), ("0.125", tmp_path / "c"), ("0.25", tmp_path / "d")]
    rows = converter_script.level_table(runs).split("   * - ")[2:]
    assert len(rows) == 4
    assert rows[0].strip().split("\n     - ") == ["-0.375", "-0.125", "12 to 47", "0.61", "9.0"]
    assert "failed: ngspice: doAnalyses: TRAN:  Timestep too small" in rows[1]
    assert "failed: no figures" in rows[2]
    assert "failed: 0 run records" in rows[3]


def test_level_table_command_rejects_garbled_arguments(tmp_path):
    for arguments in ([], ["0.25"], ["x=" + str(tmp_path)]):
        result = subprocess.run([sys.executable, str(SCRIPT), "table"] + arguments, capture_output=True, text=True)
        assert result.returncode != 0
        assert result.stdout == ""
