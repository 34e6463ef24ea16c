"""Tables of the launch sweep of make launch: every convert run, the passing window of each corner and their overlap."""

import re
import sys
from pathlib import Path

from cross_table import first_line_figures

POST_ERROR = re.compile(r"the post of bench \w+ exited with \d+: error: ([^;]*)")
CORNERS = ["typical", "slow", "fast"]


def runs_of(folder):
    """Figures of the first line of every run log, by corner and launch in ps; none where the run measured nothing."""
    runs = {}
    for log in Path(folder).glob("*-*.log"):
        corner, _, launch = log.stem.rpartition("-")
        if not launch.isdigit():
            continue
        lines = log.read_text().splitlines()
        first = lines[0] if lines else ""
        figures = {name: float(value) for name, value in first_line_figures(first).items()}
        # the simulation ran but its output cannot be read as the codes launched, which fails the launch
        error = POST_ERROR.search(first)
        if error and not figures:
            figures["error"] = error.group(1).strip()
        runs.setdefault(corner, {})[int(launch)] = figures
    return runs


def passes(figures):
    return figures.get("wrong_codes") == 0


def window(launches):
    """Earliest and latest passing launch and the failing launch beyond each, or the reason the sweep brackets none."""
    steps = sorted(launches)
    blank = [launch for launch in steps if not {"wrong_codes", "error"} & set(launches[launch])]
    if blank:
        return f"the run at {blank[0]} ps measured nothing"
    good = [launch for launch in steps if passes(launches[launch])]
    if not good:
        return "no launch passes"
    earliest, latest = good[0], good[-1]
    inside = [launch for launch in steps if earliest <= launch <= latest]
    if inside != good:
        return "the passing launches are split by a failing one"
    before = [launch for launch in steps if launch < earliest]
    after = [launch for launch in steps if launch > latest]
    if not before or not after:
        return "no failing launch on the " + ("early" if not before else "late") + " side"
    return before[-1], earliest, latest, after[0]


def cell(figures, name, form):
    return form.format(figures[name]) if name in figures else "not measured"


def main(folder):
    runs = runs_of(folder)
    if not runs:
        raise SystemExit(f"error: no runs in {folder}")
    corners = [corner for corner in CORNERS if corner in runs] + sorted(set(runs) - set(CORNERS))

    print("| Launch (ps) | Corner | Wrong codes | Worst error (LSB) | Full scale (mA) |\n|---|---|---|---|---|")
    for corner in corners:
        for launch, figures in sorted(runs[corner].items()):
            if "error" in figures:
                print(f"| {launch} | {corner} | not read: {figures['error']} | | |")
                continue
            print(f"| {launch} | {corner} | {cell(figures, 'wrong_codes', '{:.0f}')} | "
                  f"{cell(figures, 'max_error_lsb', '{:.2f}')} | {cell(figures, 'fullscale_ma', '{:.2f}')} |")

    print("\n| Corner | Failing, early (ps) | Earliest passing (ps) | Latest passing (ps) | Failing, late (ps) |\n"
          "|---|---|---|---|---|")
    windows, failed = {}, False
    for corner in corners:
        found = window(runs[corner])
        if isinstance(found, str):
            failed = True
            print(f"| {corner} | {found} | | | |")
            continue
        windows[corner] = found
        print("| " + " | ".join([corner, *map(str, found)]) + " |")
    if failed:
        return 1

    earliest = max(found[1] for found in windows.values())
    latest = min(found[2] for found in windows.values())
    if earliest > latest:
        print("\nThe corners share no passing launch.")
        return 1
    centre = (earliest + latest) / 2
    print(f"\nCommon window {earliest} to {latest} ps, centre {centre:g} ps, {centre - earliest:g} ps to spare either way.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/launch"))
