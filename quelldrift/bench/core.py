# ============================================================================
# core.py      Swing of the oscillator core over the bands
# ============================================================================

import os
import sys
from pathlib import Path

from quelldrift import measure
from quelldrift.bench import vco
from quelldrift.measure import MeasureError

SWEEP_COLUMNS = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(vtune)", "v(vosc)", "v(code)", "v(select)"]


def swing(folder):
    """Lowest and highest cell amplitude over pi*vosc across the band sweep."""
    sweep = measure.read_wrdata(Path(folder) / "core_sweep.txt", SWEEP_COLUMNS)
    points = [vco.sweep_point(sweep, j) for j in range(2 * vco.BANDS)]
    return vco.swing_extremes(points)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("core: SIGNOFF_DIR is not set")
    try:
        lowest, highest = swing(folder)
        # Both go out under the same name, so that one row holds the lowest
        # against its min and the highest against its max.
        measure.print_figures({"swing_ratio": lowest})
        measure.print_figures({"swing_ratio": highest})
    except MeasureError as error:
        sys.exit(f"core: {error}")


if __name__ == "__main__":
    main()
