"""Table of the crossed-corner runs of make cross, from the first line that signoff sim prints for each run."""

import re
import sys
from pathlib import Path

FIGURES = {
    "startup": ["startup_ns"],
    "trim": ["step_error_pct", "range_low_lsb", "range_high_lsb", "switch_drop_mv"],
    "comparator": ["offset_mv", "noise_mv", "decision_ns"],
    "decoder": ["dec_spread_ps", "ck_swing", "ck_rise_ps", "window_offset_ps", "ff_errors"],
    "settle": ["settle_ps", "step_error_rise_lsb", "step_error_fall_lsb"],
}


def parse(line):
    """The figures of one 'BENCH CORNER: name=value, ...' line, or the reason the run gave none."""
    head, _, rest = line.partition(": ")
    if "=" not in rest:
        return None, rest.strip()
    return dict(re.findall(r"(\w+)=([-+\d.eE]+)", rest)), ""


def main(folder):
    rows = []
    failed = False
    for log in sorted(Path(folder).glob("*.log")):
        corner, _, bench = log.stem.partition("-")
        lines = log.read_text().splitlines()
        figures, reason = parse(lines[0]) if lines else (None, "no output")
        if figures is None:
            failed = True
            rows.append((corner, bench, "not measured: " + reason))
            continue
        wanted = [name for name in FIGURES.get(bench, []) if name in figures] or sorted(figures)[:4]
        rows.append((corner, bench, ", ".join(f"{name} {figures[name]}" for name in wanted)))
    if not rows:
        raise SystemExit(f"error: no runs in {folder}")
    print("| Corner | Bench | Figures |\n|---|---|---|")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/cross"))
