"""Run times of a signoff run, for README's CPU table. Usage: run_times.py SPEC_DIR

SPEC_DIR is the spec folder of a whole run (build/signoff/achene/spec). Each bench has a folder
there, and each of its runs (a corner, a mismatch sample, an `at` point) a folder of its own directly
below it, in which the deck, its log and its records are written (a command bench's own work
folders below that belong to the run). A run's time is the span from the first file
written in its folder to the last; a command bench's decks (psrr) run one after another in one
folder, so their span is theirs together. Each run is one ngspice process on one core, so on a
machine with at least as many cores as runs at once the span is the run's CPU time; on fewer cores
it is longer. Prints, a bench a line: runs, minutes in all, the longest run; then the total.
"""
import sys
from pathlib import Path


class RunTimesError(Exception):
    """The run folders can't be read."""


def run_span(folder):
    """Seconds from the first file written in folder to the last (files and links at any depth)."""
    # lstat: a run folder links the logic's compiled model, whose own time is the build's
    times = [path.lstat().st_mtime for path in Path(folder).rglob("*")
             if path.is_file() or path.is_symlink()]
    if len(times) < 2:
        raise RunTimesError(f"{folder}: {len(times)} files, too few to time a run")
    return max(times) - min(times)


def run_folders(bench_dir):
    """The run folders of a bench: the folders directly below it (signoff writes one a corner,
    sample or `at` point). A command bench's own subfolders (psrr's and the model's Icarus runs,
    the flow's work folder) belong to the run that made them, and run_span counts their files."""
    return [folder for folder in sorted(Path(bench_dir).iterdir()) if folder.is_dir()]


def table(spec_dir):
    """{bench: (runs, seconds in all, longest seconds)} for every bench folder in spec_dir."""
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise RunTimesError(f"{spec_dir}: no such folder")
    out = {}
    for bench in sorted(p for p in spec_dir.iterdir() if p.is_dir()):
        spans = [run_span(folder) for folder in run_folders(bench)]
        if not spans:
            raise RunTimesError(f"{bench}: no run folders")
        out[bench.name] = (len(spans), sum(spans), max(spans))
    if not out:
        raise RunTimesError(f"{spec_dir}: no bench folders")
    return out


def main(argv):
    if len(argv) != 2:
        print(__doc__)
        return 2
    try:
        rows = table(argv[1])
    except (RunTimesError, OSError) as error:
        print(f"Error: run_times: {error}")
        return 1
    print(f"{'bench':<10} {'runs':>5} {'minutes':>9} {'longest':>9}")
    for bench, (runs, total, longest) in sorted(rows.items(), key=lambda kv: -kv[1][1]):
        print(f"{bench:<10} {runs:>5} {total / 60:>9.1f} {longest / 60:>9.1f}")
    print(f"{'total':<10} {sum(r[0] for r in rows.values()):>5} {sum(r[1] for r in rows.values()) / 60:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
