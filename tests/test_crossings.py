import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings_script", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

LOG = """Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
dc_gain_db          =  6.430146e+01
dc_gain_db = 6.4301460000e+01
pm_deg = 7.6519600000e+01
tdb[0] = 7.0e+01 db
step_mv = -1.7875e+02
"""


def test_figures_from_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    figures = crossings.parse_figures(log)
    assert figures == {"dc_gain_db": "6.4301460000e+01", "pm_deg": "7.6519600000e+01", "step_mv": "-1.7875e+02"}


def test_missing_or_empty_log_has_no_figures(tmp_path):
    assert crossings.parse_figures(tmp_path / "absent.log") is None
    log = tmp_path / "run.log"
    log.write_text("Error: no such vector\n")
    assert crossings.parse_figures(log) is None


def test_judge_names_each_missed_bound():
    bounds = [("gain", 60.0, None), ("swing", None, 70.0)]
    assert crossings.judge(59.0, bounds) == "gain: below 60.0"
    assert crossings.judge(71.0, bounds) == "swing: above 70.0"
    assert crossings.judge(65.0, bounds) == ""
    assert crossings.judge(5.0, [("band", 10.0, 1.0)]) == "band: below 10.0; band: above 1.0"
    assert crossings.judge(61.0, [("gain", 60.0, None)]) == ""
    assert crossings.judge(61.0, [("gain", None, 60.0)]) == "gain: above 60.0"


def test_limits_read_the_rows():
    rules = crossings.limits(Path(__file__).resolve().parents[1])
    assert ("ota1_dc_gain", 60, None) in rules["ota1_ac.dc_gain_db"]
    assert ("int1_settling", None, 0.1) in rules["int1_step.settle_error_pct"]


def result(corner, figures, rc=0):
    return {"bench": "ota1_ac", "corner": corner, "figures": figures, "rc": rc, "cpu_min": 0.5,
            "log": f"build/crossings/ota1_ac_{corner}.log", "rows": [], "command": "", "tail": []}


def test_table_marks_each_miss_in_either_order():
    rules = {"ota1_ac.dc_gain_db": [("ota1_dc_gain", 60, None)], "ota1_ac.cm_pm_deg": [("ota1_cm_pm", 45, None)]}
    runs = [result("hot", {"dc_gain_db": "59.5", "cm_pm_deg": "50"}),
            result("cold", {"dc_gain_db": "65", "cm_pm_deg": "44.9"})]
    for order in (runs, runs[::-1]):
        text = crossings.table(order, rules, "Run")
        hot = text.split("* - hot")[1].split("* -")[0]
        cold = text.split("* - cold")[1].split("* -")[0]
        assert "59.5 (missed)" in hot and "- 50\n" in hot
        assert "44.9 (missed)" in cold and "- 65\n" in cold


def test_table_says_when_a_run_or_a_figure_is_missing():
    rules = {"ota1_ac.dc_gain_db": [("ota1_dc_gain", 60, None)], "ota1_ac.cm_pm_deg": [("ota1_cm_pm", 45, None)]}
    text = crossings.table([result("hot", None, rc=1), result("cold", {"dc_gain_db": "65"}),
                            result("warm", {"dc_gain_db": "six", "cm_pm_deg": "50"})], rules, "Run")
    assert text.count("run failed") == 2
    assert "gave no figures (exit 1)" in text
    assert "not printed" in text
    assert "unreadable: six" in text
