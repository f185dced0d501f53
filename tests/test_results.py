import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("results", ROOT / "scripts" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_worst_takes_least_margin():
    row = {"name": "r", "min": -18, "max": 18}
    entries = [("r", "tt sample 1", 3.0, "mV"), ("r", "tt sample 2", -17.0, "mV"), ("r", "tt sample 3", 10.0, "mV")]
    assert results.worst(row, entries) == (-17.0, "tt sample 2")
    low = {"name": "g", "min": 60}
    assert results.worst(low, [("g", "tt", 71.0, "dB"), ("g", "ff", 65.7, "dB")]) == (65.7, "ff")


def test_missed_row_is_reported(tmp_path):
    values = {"ravix": results.read_values(write_values(tmp_path / "v.csv", [
        "ota1_dc_gain,tt,71.4,dB,schematic", "ota1_dc_gain,ff_1p32v_125c,59.0,dB,schematic"]))}
    lines = {spec["name"]: (found, status) for _, spec, found, status, _ in results.summary_rows(values)}
    assert lines["ota1_dc_gain"] == ((59.0, "ff_1p32v_125c"), "missed")
    assert lines["sndr"][1] == "not measured"


def test_garbled_value_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(write_values(tmp_path / "v.csv", ["ota1_dc_gain,tt,sixty,dB,schematic"]))


def test_missing_file_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "absent.csv")


def test_markers_must_be_single():
    with pytest.raises(results.ResultsError):
        results.replace_between("no markers here", results.README_MARKS, "body", "README.md")
    text = "a\n<!-- BEGIN RESULTS -->\nold\n<!-- END RESULTS -->\nb"
    assert "new" in results.replace_between(text, results.README_MARKS, "new", "README.md")
