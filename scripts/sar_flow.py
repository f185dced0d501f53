#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ravix.bench import ROOT, BenchError, format_figures

CONFIG = ROOT / "flow" / "sar" / "config.mk"
SDC = ROOT / "flow" / "sar" / "constraint.sdc"
REPORT = ROOT / "flow" / "sar" / "report.tcl"
DESIGN = "ravix_sar_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
CORES = 2
FLOW_TIMEOUT = 1200
STEP_TIMEOUT = 300

SLACK = re.compile(r"^worst slack (max|min) ([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$")
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) ")
DRC_DONE = re.compile(r"^Number of DRC errors: \d+\s*$", re.M)


def run(command, log_path, environment=None, timeout=STEP_TIMEOUT):
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    env=environment, timeout=timeout)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} ran past {timeout} s, log {log_path}") from None
    text = Path(log_path).read_text(errors="replace")
    if result.returncode != 0:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise BenchError(f"{Path(command[0]).name} exit {result.returncode}: {tail}")
    return text


def corner_timing(corner, liberty, results, folder):
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_LIBERTY=str(liberty), FLOW_SDC=str(SDC))
    log = run(["openroad", "-no_init", "-no_splash", "-exit", str(REPORT)], folder / f"timing_{corner}.log",
              environment)
    slack = {}
    warnings = 0
    for line in log.splitlines():
        match = SLACK.match(line)
        if match:
            if match.group(1) in slack:
                raise BenchError(f"{corner}: two worst {match.group(1)} slacks")
            slack[match.group(1)] = float(match.group(2))
        match = SETUP_WARNING.match(line)
        if match:
            warnings += int(match.group(1))
        if "[ERROR" in line:
            raise BenchError(f"{corner}: {line.strip()}")

        # A net or pin of the SPEF that the database lacks keeps no parasitics
        if "[WARNING STA-16" in line:
            raise BenchError(f"{corner}: {line.strip()}")
    if set(slack) != {"max", "min"}:
        raise BenchError(f"{corner}: worst slack lines missing from {folder / f'timing_{corner}.log'}")
    return slack["max"], slack["min"], warnings


def route_violations(logs):
    """Design-rule and antenna violations left by the detailed router, from its metrics."""
    path = logs / "5_2_route.json"
    if not path.is_file():
        raise BenchError(f"router metrics missing: {path}")
    metrics = json.loads(path.read_text())
    names = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    missing = [name for name in names if name not in metrics]
    if missing:
        raise BenchError(f"router metrics lack {', '.join(missing)}")
    return int(metrics[names[0]]), int(metrics[names[1]])


def klayout_drc(gds, deck, report, log_path, density):
    """Markers that the kit's DRC deck finds in the GDS, by rule."""
    report.unlink(missing_ok=True)
    log = run(["klayout", "-zz", "-rd", f"in_gds={gds}", "-rd", f"report_file={report}", "-rd", "threads=1",
               "-rd", f"densityRules={'true' if density else 'false'}", "-r", str(deck)], log_path)
    if not report.is_file():
        raise BenchError(f"DRC report missing: {report}")
    if not DRC_DONE.search(log):
        raise BenchError(f"DRC deck did not finish, log {log_path}")
    markers = {}
    for item in ElementTree.parse(report).getroot().iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        markers[rule] = markers.get(rule, 0) + 1
    return markers


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sar_flow")
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("make", "openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} not found")
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "platforms" / PLATFORM).is_dir():
        raise BenchError(f"FLOW_HOME has no platform {PLATFORM}: {flow_home}")
    platform = flow_home / "platforms" / PLATFORM
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # FLOW
    # The flow's own LVS target fails as installed, so the run stops at finish and no LVS is made.
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"RAVIX_ROOT={ROOT}",
         f"NUM_CORES={CORES}", "finish"], folder / "flow.log", timeout=FLOW_TIMEOUT)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise BenchError(f"flow output missing: {results / name}")

    # TIMING
    figures = {}
    setups, holds, warnings = [], [], 0
    for corner, liberty in CORNERS.items():
        setup, hold, count = corner_timing(corner, platform / "lib" / liberty, results, folder)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
        setups.append(setup)
        holds.append(hold)
        warnings += count

    # VIOLATIONS
    # The global density rules hold for a whole chip, where fill is added around the blocks, so the
    # judged run leaves them out and a second run prints them.
    route_drc, antenna = route_violations(logs)
    deck = Path(os.environ.get("KLAYOUT_DRC_FILE") or platform / "drc" / "sg13g2_minimal.lydrc")
    drc = klayout_drc(results / "6_final.gds", deck, folder / "drc.lyrdb", folder / "drc.log", density=False)
    density = klayout_drc(results / "6_final.gds", deck, folder / "density.lyrdb", folder / "density.log",
                          density=True)
    for rule, count in sorted(drc.items()):
        print(f"DRC {rule}: {count}", file=sys.stderr)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "setup_slack_ns": min(setups),
        "hold_slack_ns": min(holds),
        "violations": route_drc + antenna + sum(drc.values()),
        **figures,
        "route_drc": route_drc,
        "antenna_nets": antenna,
        "drc_markers": sum(drc.values()),
        "density_markers": sum(density.values()) - sum(drc.values()),
        "timing_warnings": warnings,
        "cpu_seconds": (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
    }
    print(format_figures(figures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, ElementTree.ParseError) as fault:
        print(f"sar_flow: {fault}", file=sys.stderr)
        sys.exit(1)
