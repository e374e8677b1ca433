import os
from pathlib import Path


def run_log():
    """The deck's output, run.log in $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(folder) / "run.log"
