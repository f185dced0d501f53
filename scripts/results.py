#!/usr/bin/env python3
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("ravix", "crossings", "int1")
CORNERS = ("tt", "ss_1p08v_m40c", "ff_1p32v_125c")
README_MARKS = ("<!-- BEGIN RESULTS -->", "<!-- END RESULTS -->")
SHEET_MARKS = (".. BEGIN RESULTS", ".. END RESULTS")
OFFSET_MARKS = (".. BEGIN OFFSETS", ".. END OFFSETS")
OFFSET_ROWS = ("int1_offset", "quantizer_offset", "sarcomp_offset")
CORE_BENCHES = ("ota1_ac", "int1_step", "int1_noise", "cm_recovery")


class ResultsError(Exception):
    pass


# ROWS AND LIMITS
def load_rows(config):
    """Spec rows of a configuration and its includes, in file order: name -> dict."""
    path = ROOT / "signoff" / f"{config}.toml"
    data = tomllib.loads(path.read_text())
    rows = {}
    include = data.get("include")
    if include:
        rows.update(rows_of(tomllib.loads((ROOT / include).read_text())))
    rows.update(rows_of(data))
    return rows, data


def rows_of(data):
    return {spec["name"]: spec for spec in data.get("spec", [])}


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise ResultsError(f"row {spec['name']} has no limit")


def margin(spec, value):
    """Distance to the nearest limit, negative when the limit is missed."""
    distances = []
    if spec.get("min") is not None:
        distances.append(value - spec["min"])
    if spec.get("max") is not None:
        distances.append(spec["max"] - value)
    return min(distances)


# VALUES
def read_values(path):
    """values.csv of a signoff run: list of (row, where, value, unit). Every line must parse."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no values file {path}")
    entries = []
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: not a signoff values file")
        for line in reader:
            if line["value"] in ("", None):
                entries.append((line["row"], line["where"], None, line["unit"]))
                continue
            try:
                value = float(line["value"])
            except ValueError as fault:
                raise ResultsError(f"{path}: row {line['row']}: unreadable value {line['value']!r}") from fault
            entries.append((line["row"], line["where"], value, line["unit"]))
    return entries


def corner_of(where):
    return where.split()[0] if where else ""


def worst(spec, entries):
    """(value, where) of the entry with the least margin, or None when nothing was measured."""
    measured = [(value, where) for _, where, value, _ in entries if value is not None]
    if not measured:
        return None
    return min(measured, key=lambda item: margin(spec, item[0]))


def format_value(value):
    if value is None:
        return "not measured"
    if value == 0 or 0.01 <= abs(value) < 1e4:
        return f"{value:.3g}" if abs(value) < 100 else f"{value:.1f}"
    return f"{value:.3g}"


# SOURCE OF EACH ROW
def drawn_benches(config_data):
    """Benches of a configuration that place the drawn first integrator, so run on its extraction."""
    drawn = set()
    for bench in config_data.get("bench", []):
        if "ravix_int1" in bench.get("cell", []):
            drawn.add(bench["name"])
        deck = bench.get("deck")
        if deck:
            text = (ROOT / deck).read_text()
            if re.search(r"ravix_int1|ravix_modulator|ravix_ota1", text):
                drawn.add(bench["name"])
    return drawn


def source(spec, drawn, config):
    bench = spec["figure"].split(".")[0]
    if bench in ("model", "model_ideal"):
        return "model"
    if bench in ("sar_logic",):
        return "RTL"
    if bench in ("sar_flow",):
        return "routed netlist"
    if config == "int1":
        return "extracted"
    if config == "ravix" and bench in drawn:
        return "schematic, first integrator extracted"
    return "schematic"


# TABLES
def summary_rows(values):
    """One line per row of every configuration: (config, spec, worst, status, source)."""
    lines = []
    for config in CONFIGS:
        if config not in values:
            continue
        rows, data = load_rows(config)
        drawn = drawn_benches(data)
        by_row = {}
        for row, where, value, unit in values[config]:
            by_row.setdefault(row, []).append((row, where, value, unit))
        for name, spec in rows.items():
            found = worst(spec, by_row.get(name, []))
            if found is None:
                status = "not measured"
            else:
                status = "met" if margin(spec, found[0]) >= 0 else "missed"
            if spec.get("stretch"):
                status += " (stretch)"
            lines.append((config, spec, found, status, source(spec, drawn, config)))
    return lines


def markdown_table(values, run):
    out = [f"Generated by `scripts/results.py` from the values of {run}.", "",
           "| Row | Limit | Worst | Unit | Where | Status | Source |", "|---|---|---|---|---|---|---|"]
    for config, spec, found, status, origin in summary_rows(values):
        name = spec["name"] if config == "ravix" else f"{config}: {spec['name']}"
        value, where = (found if found else (None, ""))
        out.append(f"| `{name}` | {limit_text(spec)} | {format_value(value)} | {spec.get('unit', '')} | "
                   f"{where} | {status} | {origin} |")
    return "\n".join(out)


def rst_corner_table(values, run):
    """Worst figure of every row of the main configuration at each of its corners."""
    rows, data = load_rows("ravix")
    drawn = drawn_benches(data)
    by_row = {}
    for row, where, value, unit in values["ravix"]:
        by_row.setdefault(row, []).append((row, where, value, unit))
    out = [f"Generated by ``scripts/results.py`` from the values of {run}.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Row", "     - Limit", "     - Unit"] + [f"     - {corner}" for corner in CORNERS] + ["     - Source"]
    for name, spec in rows.items():
        cells = []
        for corner in CORNERS:
            found = worst(spec, [entry for entry in by_row.get(name, []) if corner_of(entry[1]) == corner])
            cells.append("" if found is None else format_value(found[0]))
        if not any(cells):
            cells = ["not measured"] + [""] * (len(CORNERS) - 1)
        out += [f"   * - ``{name}``", f"     - {limit_text(spec)}", f"     - {spec.get('unit', '')}"]
        out += [f"     - {cell}" for cell in cells]
        out.append(f"     - {source(spec, drawn, 'ravix')}")
    return "\n".join(out)


def rst_core_table(values, schematic, run, schematic_run):
    """Rows of the drawn core's benches on the schematic and on the extraction, worst over the corners."""
    rows, _ = load_rows("ravix")
    out = [f"Extracted figures from {run}; schematic figures from {schematic_run}.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Row", "     - Limit", "     - Unit", "     - Schematic", "     - Extracted"]
    extracted = {}
    for row, where, value, unit in values["ravix"]:
        extracted.setdefault(row, []).append((row, where, value, unit))
    drawn = {}
    for row, where, value, unit in schematic:
        drawn.setdefault(row, []).append((row, where, value, unit))
    for name, spec in rows.items():
        if spec["figure"].split(".")[0] not in CORE_BENCHES:
            continue
        pair = []
        for table in (drawn, extracted):
            found = worst(spec, table.get(name, []))
            pair.append("not measured" if found is None else f"{format_value(found[0])} ({found[1]})")
        out += [f"   * - ``{name}``", f"     - {limit_text(spec)}", f"     - {spec.get('unit', '')}",
                f"     - {pair[0]}", f"     - {pair[1]}"]
    return "\n".join(out)


def rst_offsets(values, run):
    """Mean and standard deviation of each offset row over its mismatch samples, at each corner."""
    rows, _ = load_rows("ravix")
    out = [f"Generated by ``scripts/results.py`` from the values of {run}.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Offset", "     - Limit", "     - Unit"] + [f"     - {corner}" for corner in CORNERS]
    for name in OFFSET_ROWS:
        spec = rows[name]
        cells = []
        for corner in CORNERS:
            samples = [value for row, where, value, _ in values["ravix"]
                       if row == name and corner_of(where) == corner and "sample" in where and value is not None]
            if not samples:
                cells.append("not measured")
                continue
            mean = sum(samples) / len(samples)
            sigma = (sum((value - mean) ** 2 for value in samples) / (len(samples) - 1)) ** 0.5 if len(samples) > 1 else 0.0
            cells.append(f"{mean:+.3g} mean, {sigma:.3g} sigma ({len(samples)} seeds)")
        out += [f"   * - ``{name}``", f"     - {limit_text(spec)}", f"     - {spec.get('unit', '')}"]
        out += [f"     - {cell}" for cell in cells]
    return "\n".join(out)


# FILES
def replace_between(text, marks, body, path):
    begin, end = marks
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ResultsError(f"{path}: needs one '{begin}' and one '{end}' line")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n\n{body}\n\n{end}{tail}"


def main(arguments):
    parser = argparse.ArgumentParser(description="Results tables of the README and the datasheet")
    parser.add_argument("--build", default="build/signoff", help="folder holding CONFIG/spec/values.csv")
    parser.add_argument("--run", required=True, help="the run that made the values, as the tables name it")
    parser.add_argument("--schematic", help="values.csv of the design run of the core's benches on the schematic")
    parser.add_argument("--schematic-run", default="", help="the run that made the schematic values")
    parser.add_argument("--check", action="store_true", help="print the tables, write nothing")
    options = parser.parse_args(arguments)

    values = {config: read_values(Path(options.build) / config / "spec" / "values.csv") for config in CONFIGS}
    readme_body = markdown_table(values, options.run)
    sheet_body = rst_corner_table(values, options.run)
    if options.schematic:
        sheet_body += "\n\nDrawn core, schematic against extraction (worst over the three corners):\n\n"
        sheet_body += rst_core_table(values, read_values(options.schematic), options.run, options.schematic_run)
    if options.check:
        print(readme_body)
        print(sheet_body)
        print(rst_offsets(values, options.run))
        return
    offsets_body = rst_offsets(values, options.run)
    readme = ROOT / "README.md"
    readme.write_text(replace_between(readme.read_text(), README_MARKS, readme_body, readme))
    sheet = ROOT / "doc" / "datasheet.rst"
    text = replace_between(sheet.read_text(), SHEET_MARKS, sheet_body, sheet)
    sheet.write_text(replace_between(text, OFFSET_MARKS, offsets_body, sheet))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as fault:
        print(f"results: {fault}", file=sys.stderr)
        sys.exit(1)
