"""Running a measurement as a signoff post script."""

import os
import sys
from pathlib import Path

from limora import MeasurementError


def run(measure):
    """Call measure(run_folder), print its figures as `name = number` and return an exit code."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(Path(folder))
    except MeasurementError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
