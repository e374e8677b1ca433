import sys
from pathlib import Path

from benches.runlog import run_log
from model.measure import PHASES, phase_spacing
from model.figures import read_figures


def main(arguments):
    try:
        path = Path(arguments[0]) if arguments else run_log()
        figures = read_figures(path, r"tcross_\d|tperiod")
        *crossing, period = figures.require([f"tcross_{phase}" for phase in range(PHASES)] + ["tperiod"])
        result = phase_spacing(crossing, period)
    except (ValueError, OSError) as error:
        sys.exit(f"spacing_report: {error}")

    print(f"error_deg = {result.error_deg:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
