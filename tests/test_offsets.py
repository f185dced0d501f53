import importlib.util
from pathlib import Path

import pytest

from ravix.bench import BenchError

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "offsets.py"
spec = importlib.util.spec_from_file_location("offsets_script", SCRIPT)
offsets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offsets)

INTEGRATOR_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
x1cm_mv = 3.0071e+02
int1_offset_mv = -1.2000e+00
int1_offset_pct_fs = -4.0000e-01
"""
COMPARATOR_LOG = """No. of Data Rows : 61
quantizer_offset_mv = 3.2812500000e+00
sarcomp_offset_mv = -7.656250000e+00
"""


def test_figures_from_logs():
    figures = offsets.offsets_from_logs(INTEGRATOR_LOG, COMPARATOR_LOG)
    assert figures["int1_offset_pct_fs"] == pytest.approx(-0.4)
    assert figures["quantizer_offset_mv"] == pytest.approx(3.28125)
    assert figures["sarcomp_offset_mv"] == pytest.approx(-7.65625)


def test_search_step():
    assert offsets.STEP_MV == pytest.approx(0.3125)


@pytest.mark.parametrize("value", ["3.984375e+01", "-3.984375e+01"])
def test_offset_at_the_search_edge_fails(value):
    log = COMPARATOR_LOG.replace("-7.656250000e+00", value)
    with pytest.raises(BenchError):
        offsets.offsets_from_logs(INTEGRATOR_LOG, log)


def test_missing_figure_fails():
    with pytest.raises(BenchError):
        offsets.offsets_from_logs(INTEGRATOR_LOG, COMPARATOR_LOG.splitlines()[0])
    with pytest.raises(BenchError):
        offsets.offsets_from_logs("", COMPARATOR_LOG)


def test_simulator_fault_fails():
    with pytest.raises(BenchError):
        offsets.offsets_from_logs(INTEGRATOR_LOG + "Error: no such vector x1p\n", COMPARATOR_LOG)
    with pytest.raises(BenchError):
        offsets.offsets_from_logs(INTEGRATOR_LOG, "doAnalyses: TRAN: Timestep too small\n" + COMPARATOR_LOG)
