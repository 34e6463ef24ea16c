"""Table of the crossed-corner runs of make cross: chosen figures of each bench at each corner."""

import re
import sys
from pathlib import Path

FIGURES = {
    "startup": ["startup_ns", "loop_gain"],
    "trim": ["step_error_pct", "range_low_lsb", "range_high_lsb", "switch_drop_mv"],
    "comparator": ["offset_mv", "noise_mv", "decision_ns"],
    "decoder": ["dec_spread_ps", "ck_swing", "ck_rise_ps", "window_offset_ps", "ff_errors"],
    "settle": ["settle_ps", "step_error_rise_lsb", "step_error_fall_lsb"],
}
NUMBER = r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)"
FIRST_LINE = re.compile(r"(\w+)=" + NUMBER + r"(?:,|$)")
LOG_LINE = re.compile(r"^(\w+)\s*=\s*" + NUMBER + r"\s*$", re.M)


def first_line_figures(line):
    """Figures of the first line that signoff sim prints for a run, as text by name."""
    return dict(FIRST_LINE.findall(line.partition(": ")[2]))


def figures_of(folder, corner, bench, first_line):
    """Figures from the first line that signoff sim printed, then from the run's own logs; none if that line has none."""
    figures = first_line_figures(first_line)
    if not figures:
        return figures
    run = Path(folder) / f"{corner}-{bench}" / "spec" / bench / corner
    for name in ("run.log", "post.log"):
        if (run / name).is_file():
            figures.update(LOG_LINE.findall((run / name).read_text()))
    return figures


def main(folder):
    rows = []
    failed = False
    for log in sorted(Path(folder).glob("*.log")):
        corner, _, bench = log.stem.partition("-")
        lines = log.read_text().splitlines()
        first = lines[0] if lines else "no output"
        figures = figures_of(folder, corner, bench, first)
        wanted = [name for name in FIGURES.get(bench, []) if name in figures]
        if not wanted:
            failed = True
            rows.append((corner, bench, "not measured: " + first.partition(": ")[2].strip()))
            continue
        rows.append((corner, bench, ", ".join(f"{name} {float(figures[name]):.4g}" for name in wanted)))
    if not rows:
        raise SystemExit(f"error: no runs in {folder}")
    print("| Corner | Bench | Figures |\n|---|---|---|")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/cross"))
