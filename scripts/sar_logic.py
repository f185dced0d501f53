#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ravix.bench import ROOT, BenchError, format_figures

RTL = ROOT / "rtl" / "ravix_sar.sv"
BENCH = ROOT / "benches" / "sar_logic_tb.sv"
RESET = ROOT / "benches" / "sar_reset_tb.sv"
CODES = 64
RESETS = 16               # every cycle of the frame, in each half of the clock
RESET_SAMPLES = 500
TIMEOUT = 600

SUMMARY = re.compile(r"^SUMMARY((?:\s+[a-z_]+=\d+)+)\s*$")
LOG_FAULTS = re.compile(r"\b(error|sorry|fatal|assert\w*)\b", re.I)


def run(command, folder, log_name):
    log_path = folder / log_name
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIMEOUT} s") from None
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        tail = " | ".join(result.stdout.strip().splitlines()[-3:])
        raise BenchError(f"{command[0]} exit {result.returncode}: {tail}")
    unsupported = [line for line in result.stdout.splitlines() if "sorry" in line.lower()]
    if unsupported:
        raise BenchError(f"{command[0]}: {unsupported[0].strip()}")
    return result.stdout


def summary(log, names, source):
    """Counts of the one SUMMARY line of a testbench log, which must hold every name."""
    lines = [line for line in log.splitlines() if line.startswith("SUMMARY")]
    if len(lines) != 1:
        raise BenchError(f"{source}: {len(lines)} SUMMARY lines")
    match = SUMMARY.match(lines[0])
    if not match:
        raise BenchError(f"{source}: unparsed line {lines[0]!r}")
    counts = dict((name, int(value)) for name, value in
                  (item.split("=") for item in match.group(1).split()))
    missing = [name for name in names if name not in counts]
    if missing:
        raise BenchError(f"{source}: SUMMARY lacks {', '.join(missing)}")
    for line in log.splitlines():
        if LOG_FAULTS.search(line):
            raise BenchError(f"{source}: {line.strip()}")
    return counts


def check_coverage(counts, source):
    """The sweep must have reached every code and every reset case, or its count of failures means nothing."""
    if counts["codes"] != CODES or counts["resets"] != RESETS:
        raise BenchError(f"{source}: {counts['codes']} codes and {counts['resets']} resets, "
                         f"not {CODES} and {RESETS}")
    shown = counts["shown"]
    if counts["failures"] < shown:
        raise BenchError(f"{source}: {shown} FAIL lines but {counts['failures']} failures counted")


def with_shown(counts, log):
    counts["shown"] = sum(line.startswith("FAIL") for line in log.splitlines())
    return counts


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sar_logic")
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp", "verilator"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} not found")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # SELF-CHECKING BENCH, ICARUS
    run(["iverilog", "-g2012", "-o", "sar_logic.vvp", str(BENCH), str(RTL)], folder, "iverilog_bench.log")
    log = run(["vvp", "-n", "sar_logic.vvp"], folder, "icarus_bench.log")
    icarus = with_shown(summary(log, ("checks", "failures", "frames", "codes", "resets"), "Icarus bench"), log)
    check_coverage(icarus, "Icarus bench")

    # SELF-CHECKING BENCH, VERILATOR
    # The converter runs this RTL through Verilator, whose two-state scheduling can differ from Icarus.
    verilated = folder / "verilated"
    shutil.rmtree(verilated, ignore_errors=True)
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module",
         "sar_logic_tb", "-Mdir", str(verilated), "-o", "sar_logic", str(BENCH), str(RTL)],
        folder, "verilator_build.log")
    log = run([str(verilated / "sar_logic")], folder, "verilator_bench.log")
    verilator = with_shown(summary(log, ("checks", "failures", "frames", "codes", "resets"),
                                   "Verilator bench"), log)
    check_coverage(verilator, "Verilator bench")

    # RESET TEST, ICARUS
    run(["iverilog", "-g2012", "-o", "sar_reset.vvp", str(RESET), str(RTL)], folder, "iverilog_reset.log")
    log = run(["vvp", "-n", "sar_reset.vvp"], folder, "icarus_reset.log")
    reset = summary(log, ("samples", "unknown_outputs"), "reset test")
    if reset["samples"] < RESET_SAMPLES:
        raise BenchError(f"reset test: {reset['samples']} samples, fewer than {RESET_SAMPLES}")

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "failures": icarus["failures"] + verilator["failures"],
        "icarus_failures": icarus["failures"],
        "verilator_failures": verilator["failures"],
        "checks": icarus["checks"],
        "frames": icarus["frames"],
        "codes": icarus["codes"],
        "resets": icarus["resets"],
        "unknown_outputs": reset["unknown_outputs"],
        "reset_samples": reset["samples"],
        "cpu_seconds": (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
    }
    print(format_figures(figures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as fault:
        print(f"sar_logic: {fault}", file=sys.stderr)
        sys.exit(1)
