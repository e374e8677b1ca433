import os
import sys
from pathlib import Path


def run_log():
    """The deck's output, run.log in $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(folder) / "run.log"


def report(name, arguments, figures_of):
    """Print the figures that figures_of makes from a log, the one named or run.log, or exit with the error."""
    try:
        path = Path(arguments[0]) if arguments else run_log()
        figures = figures_of(path)
    except (ValueError, OSError) as error:
        sys.exit(f"{name}: {error}")
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
