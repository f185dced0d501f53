#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

BENCHES = ["switches", "ota1_ac", "ota2_ac", "int1_step", "cm_recovery", "bias_startup", "quantizer", "sarcomp", "clkgen", "residue"]
RULES = ["signoff/ravix.limits.toml", "signoff/ravix.toml"]
START = ".. crossings-table-start"
END = ".. crossings-table-end"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ROW = re.compile(r"^row (\S+), (missed|met)[^:]*: (.*)$")


def corners_of(config):
    with open(config, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def limits(root):
    """min/max of the locked and project rows, keyed by bench.figure, for reading the table."""
    found = {}
    for name in RULES:
        with open(root / name, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if row.get("stretch") or row.get("samples"):
                    continue
                found.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max")))
    return found


def parse_figures(log):
    """Every 'name = number' line of the ngspice log, the last one of a name winning, as signoff reads them."""
    if not log.exists():
        return None
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures or None


def run_one(config, bench, corner, out_root, signoff):
    out = out_root / f"{bench}_{corner}"
    command = [signoff, "sim", config, bench, "--corner", corner, "--out", str(out)]
    log = out_root / f"{bench}_{corner}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu_min = (usage.ru_utime + usage.ru_stime) / 60.0
    return collect(bench, corner, out_root, " ".join(command), process.returncode, cpu_min)


def collect(bench, corner, out_root, command, rc, cpu_min):
    out = out_root / f"{bench}_{corner}"
    log = out_root / f"{bench}_{corner}.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    figures = parse_figures(out / "spec" / bench / corner / "run.log")
    rows = [f"{m.group(1)} {m.group(2)}: {m.group(3)}" for m in map(ROW.match, text.splitlines()) if m]
    result = {"bench": bench, "corner": corner, "command": command, "rc": rc,
            "figures": figures, "rows": rows, "cpu_min": cpu_min, "log": str(log), "tail": text.strip().splitlines()[-3:] or ["no log"]}
    (out_root / f"{bench}_{corner}.json").write_text(json.dumps(result, indent=1))
    return result


def judge(value, bounds):
    notes = []
    for row, low, high in bounds:
        if low is not None and value < low:
            notes.append(f"{row}: below {low}")
        if high is not None and value > high:
            notes.append(f"{row}: above {high}")
    return "; ".join(notes)


def cell(result, key, bounds):
    """One figure of one run as the table shows it: the value, and the rows that it misses."""
    if result["figures"] is None:
        return "run failed"
    text = result["figures"].get(key)
    if text is None:
        return "not printed"
    try:
        value = float(text)
    except ValueError:
        return f"unreadable: {text}"
    note = judge(value, bounds)
    return f"{value:.4g} (missed)" if note else f"{value:.4g}"


def limit_text(bounds):
    parts = []
    for row, low, high in bounds:
        if low is not None and high is not None:
            parts.append(f"{row} {low:g} to {high:g}")
        elif low is not None:
            parts.append(f"{row} at least {low:g}")
        else:
            parts.append(f"{row} at most {high:g}")
    return ", ".join(parts)


def table(results, rules, label):
    """One table a bench: a row for each corner, a column for each figure that a locked or project row judges."""
    lines = [label, "~" * len(label), ""]
    benches = list(dict.fromkeys(result["bench"] for result in results))
    for bench in benches:
        runs = [result for result in results if result["bench"] == bench]
        keys = sorted(key.split(".", 1)[1] for key in rules if key.startswith(bench + "."))
        lines += [f"``{bench}``: " + "; ".join(f"``{key}`` ({limit_text(rules[bench + '.' + key])})" for key in keys),
                  "", ".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
        lines += [f"     - ``{key}``" for key in keys] + ["     - CPU (min)"]
        for result in runs:
            lines.append(f"   * - {result['corner']}")
            lines += [f"     - {cell(result, key, rules[bench + '.' + key])}" for key in keys]
            cpu = result["cpu_min"]
            lines.append(f"     - {cpu:.2f}" if cpu == cpu else "     - not recorded")
        failed = [result for result in runs if result["figures"] is None]
        for result in failed:
            lines += ["", f"The run at {result['corner']} gave no figures (exit {result['rc']}); its record is "
                      f"``{result['log']}``."]
        lines.append("")
    lines += ["Each run was made by ``signoff sim signoff/crossings.toml BENCH --corner CORNER --out "
              "build/crossings/BENCH_CORNER`` (schematic with estimated wire loads). A figure marked missed is outside "
              "the limit of the locked or project row of the same figure, whatever corners that row names."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/crossings.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--bench", action="append", help="run only these benches")
    parser.add_argument("--corner", action="append", help="run only these corners")
    parser.add_argument("--label", help="heading of the table, in place of the date and commit")
    parser.add_argument("--table-only", action="store_true", help="table the runs already in --out")
    parser.add_argument("--progress", help="with --table-only: CPU times from an earlier run's progress lines")
    args = parser.parse_args()

    root = Path.cwd()
    out_root = Path(args.out)
    out_root.mkdir(parents=True, exist_ok=True)
    benches = args.bench or BENCHES
    corners = corners_of(args.config)
    if not corners:
        sys.exit(f"no corners in {args.config}")
    run_corners = args.corner or corners
    jobs = [(bench, corner) for bench in benches for corner in corners if corner in run_corners]

    lock = threading.Lock()

    def work(job):
        result = run_one(args.config, job[0], job[1], out_root, args.signoff)
        with lock:
            state = "ran" if result["figures"] is not None else "FAILED"
            print(f"{result['bench']} {result['corner']}: {state}, {result['cpu_min']:.2f} core-min", flush=True)
        return result

    if args.table_only:
        cpu = {}
        if args.progress:
            for line in Path(args.progress).read_text().splitlines():
                match = re.match(r"^(\w+) (\S+): \w+, ([0-9.]+) core-min", line)
                if match:
                    cpu[(match.group(1), match.group(2))] = float(match.group(3))
        results = []
        for bench, corner in jobs:
            saved = out_root / f"{bench}_{corner}.json"
            if saved.exists():
                earlier = json.loads(saved.read_text())
                results.append(collect(bench, corner, out_root, earlier["command"], earlier["rc"], earlier["cpu_min"]))
            else:
                command = f"{args.signoff} sim {args.config} {bench} --corner {corner} --out {out_root / (bench + '_' + corner)}"
                results.append(collect(bench, corner, out_root, command, None, cpu.get((bench, corner), float("nan"))))
    else:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(work, jobs))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    label = args.label or f"Latest run ({stamp}, commit {commit or 'unknown'}, working tree as it stood)"
    text = table(results, limits(root), label)
    (out_root / "table.rst").write_text(text)

    doc = root / args.doc
    if doc.exists() and START in doc.read_text():
        head, rest = doc.read_text().split(START, 1)
        tail = rest.split(END, 1)[1] if END in rest else ""
        doc.write_text(f"{head}{START}\n\n{text}\n{END}{tail}")
    else:
        print(f"{args.doc} has no table markers; table left in {out_root / 'table.rst'}")

    failures = sum(1 for result in results if result["figures"] is None)
    print(f"{len(results)} runs, {failures} without figures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
