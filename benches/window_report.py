import sys
from pathlib import Path

import numpy as np

from benches import runlog
from model.measure import crossings
from model.figures import read_figures

PATTERN = "timing_*.txt"
COLUMNS = ("v(vddd)", "v(ref)", "v(lead)", "v(wide)")
OUTPUTS = ("lead", "wide")


def read_waveforms(path):
    """Time and the bench's columns from one wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text(errors="replace").split("\n")
    header = lines[0].split()
    missing = [name for name in ("time",) + COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: rows differ in length from the header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: fewer than two points or a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: data[:, header.index(name)] for name in ("time",) + COLUMNS}


def margins(edges, changes):
    """Shortest time from a change to the next edge, and from an edge to the next change.

    A change with no edge after it has no setup time, and one with no edge before
    it no hold time. None stands for no such change.
    """
    edges = np.sort(edges)
    changes = np.asarray(changes, dtype=float)
    after = np.searchsorted(edges, changes, side="right")
    setup = edges[after[after < edges.size]] - changes[after < edges.size]
    hold = changes[after > 0] - edges[after[after > 0] - 1]
    return (float(setup.min()) if setup.size else None, float(hold.min()) if hold.size else None)


def timing(waveforms):
    """REF rising edges and the changes of each output, at half the VDDD level."""
    level = waveforms["v(vddd)"][-1] / 2
    if not level > 0:
        raise ValueError("VDDD is not up at the end of the run")
    time = waveforms["time"]
    edges = crossings(time, waveforms["v(ref)"], level=level)
    if edges.size < 2:
        raise ValueError("fewer than two REF rising edges")
    changes = {name: crossings(time, waveforms[f"v({name})"], level=level, edge="both") for name in OUTPUTS}
    return edges, changes


def report(folder, runs):
    paths = sorted(Path(folder).glob(PATTERN))
    if len(paths) != runs:
        raise ValueError(f"{folder}: {len(paths)} files {PATTERN}, the deck wrote {runs}")
    figures = {}
    for name in OUTPUTS:
        setups, holds, count = [], [], 0
        for path in paths:
            try:
                edges, changes = timing(read_waveforms(path))
            except ValueError as problem:
                raise ValueError(f"{path.name}: {problem}") from None
            setup, hold = margins(edges, changes[name])
            count += changes[name].size
            setups += [] if setup is None else [setup]
            holds += [] if hold is None else [hold]
        if not setups or not holds:
            raise ValueError(f"{name.upper()} never changes between two REF edges")
        figures[f"{name}_setup_ns"] = min(setups) * 1e9
        figures[f"{name}_hold_ns"] = min(holds) * 1e9
        figures[f"{name}_changes"] = count
    return figures


def figures_of(path):
    (runs,) = read_figures(path, "timing_runs").require(["timing_runs"])
    return report(path.parent, int(runs))


def main(arguments):
    runlog.report("window_report", arguments, figures_of)


if __name__ == "__main__":
    main(sys.argv[1:])
