"""Post step of the startup bench: time for VBN and VBC to come within 1% of their final values."""

import numpy as np

from common import main, run_folder
from dac import MeasureError, load_wrdata, settling_time

BAND = 0.01
FLAT = 0.001
ROW_LINES = ("vbn", "vbc")
# VBT is printed beside the row, because the retimer, clock and comparator tails hang on it
LINES = ROW_LINES + ("vbt",)


def operating_point(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the simulation run?)")
    words = path.read_text().split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path}: not a list of numbers") from None
    if len(values) != len(LINES) or min(values) <= 0:
        raise MeasureError(f"{path}: expected VBN, VBC and VBT of the operating point")
    return dict(zip(LINES, values))


def startup(time, value, reference):
    """Settling time to within BAND of the record's last value, which must be flat and lie on the reference."""
    final = float(value[-1])
    late = float(np.interp(0.9 * time[-1], time, value))
    if abs(final - late) > FLAT * abs(final):
        raise MeasureError(f"still moving at the end of the record ({late:.4f} V to {final:.4f} V)")
    if abs(final - reference) > BAND * reference:
        raise MeasureError(f"settles at {final:.4f} V, away from the operating point at {reference:.4f} V")
    return settling_time(time, value, 0.0, final, BAND * abs(final)), final


def measure():
    folder = run_folder()
    reference = operating_point(folder / "startup_op.dat")
    data = load_wrdata(folder / "startup.dat", [f"v(xdut.{line})" for line in LINES])
    figures = {}
    for line in LINES:
        settle, final = startup(data["time"], data[f"v(xdut.{line})"], reference[line])
        figures[f"{line}_startup_ns"] = settle * 1e9
        figures[f"{line}_final_v"] = final
    figures["startup_ns"] = max(figures[f"{line}_startup_ns"] for line in ROW_LINES)
    return figures


if __name__ == "__main__":
    main(measure)
