import os
import subprocess
import sys
from pathlib import Path

import pytest

from ravix.bench import BenchError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import sar_flow  # noqa: E402
import sar_logic  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NAMES = ("checks", "failures", "frames", "codes", "resets")
CLEAN = "FAIL 10 ns: early\nSUMMARY checks=1880 failures=3 frames=101 codes=64 resets=16\n"


# SAR LOGIC BENCH
def test_summary_counts():
    counts = sar_logic.with_shown(sar_logic.summary(CLEAN, NAMES, "bench"), CLEAN)
    assert counts["failures"] == 3 and counts["shown"] == 1
    sar_logic.check_coverage(counts, "bench")


@pytest.mark.parametrize("log", [
    "",                                                                   # no summary
    CLEAN + CLEAN,                                                        # two summaries
    "SUMMARY checks=1880 failures=none frames=101 codes=64 resets=16\n",  # unparsed
    "SUMMARY checks=1880 frames=101 codes=64 resets=16\n",                # a count missing
    "ERROR: out of memory\n" + CLEAN,                                     # simulator fault
])
def test_summary_refuses(log):
    with pytest.raises(BenchError):
        sar_logic.summary(log, NAMES, "bench")


@pytest.mark.parametrize("counts", [
    {"checks": 10, "failures": 0, "frames": 60, "codes": 60, "resets": 16, "shown": 0},
    {"checks": 10, "failures": 0, "frames": 101, "codes": 64, "resets": 15, "shown": 0},
    {"checks": 10, "failures": 0, "frames": 101, "codes": 64, "resets": 16, "shown": 2},
])
def test_coverage_refuses(counts):
    with pytest.raises(BenchError):
        sar_logic.check_coverage(counts, "bench")


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "sar_logic.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert "failures" not in result.stdout


# SAR FLOW
def fake_openroad(folder, text):
    script = folder / "openroad"
    script.write_text("#!/bin/sh\ncat <<'EOF'\n" + text + "EOF\n")
    script.chmod(0o755)


def test_corner_timing(tmp_path, monkeypatch):
    fake_openroad(tmp_path, "worst slack max 8.1194\nworst slack min -0.0213\n"
                            "Warning: There is 1 unconstrained endpoint.\n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    assert sar_flow.corner_timing("slow", "x.lib", tmp_path, tmp_path) == (8.1194, -0.0213, 1)


@pytest.mark.parametrize("text", [
    "worst slack max 8.1\n",
    "worst slack max 8.1\nworst slack min 0.2\n[ERROR STA-0562] bad flag\n",
    "worst slack max 8.1\nworst slack max 7.0\nworst slack min 0.2\n",
    "[WARNING STA-1650] 6_final.spef line 753, net clkbuf_0 not found.\nworst slack max 8.1\nworst slack min 0.2\n",
])
def test_corner_timing_refuses(tmp_path, monkeypatch, text):
    fake_openroad(tmp_path, text)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BenchError):
        sar_flow.corner_timing("fast", "x.lib", tmp_path, tmp_path)


def test_route_metrics_missing(tmp_path):
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(BenchError):
        sar_flow.route_violations(tmp_path)
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 2, '
                                             '"detailedroute__antenna__violating__nets": 1}')
    assert sar_flow.route_violations(tmp_path) == (2, 1)
