#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ravix.bench import (ROOT, BenchError, build_deck, check_log, format_figures, read_measures,  # noqa: E402
                         run_ngspice, settings_from_environment)

INTEGRATOR = ROOT / "benches" / "offsets_int1.sp"
COMPARATORS = ROOT / "benches" / "offsets_comparators.sp"
SEARCH_MV = 40.0          # bisection range of offsets_comparators.sp, each way
STEP_MV = 2 * SEARCH_MV / 2 ** 8


def offsets_from_logs(integrator_log, comparator_log):
    """The three offsets from the two decks' logs; an offset at the edge of the search fails."""
    check_log(integrator_log)
    check_log(comparator_log)
    figures = read_measures(integrator_log, ["int1_offset_pct_fs", "int1_offset_mv", "x1cm_mv"])
    figures.update(read_measures(comparator_log, ["quantizer_offset_mv", "sarcomp_offset_mv"]))
    for name in ("quantizer_offset_mv", "sarcomp_offset_mv"):
        if abs(figures[name]) > SEARCH_MV - STEP_MV:
            raise BenchError(f"{name} = {figures[name]:g} lies at the edge of the +-{SEARCH_MV:g} mV search")
    return figures


def main():
    settings = settings_from_environment()
    logs = []
    for template in (INTEGRATOR, COMPARATORS):
        deck = settings.folder / template.name
        deck.write_text(build_deck(template, settings))
        logs.append(run_ngspice(deck, deck.with_suffix(".log")))
    figures = offsets_from_logs(logs[0].log, logs[1].log)
    figures["cpu_seconds"] = sum(run.cpu_seconds for run in logs)
    print(format_figures(figures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as fault:
        print(f"offsets: {fault}", file=sys.stderr)
        sys.exit(1)
