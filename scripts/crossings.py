"""The crossings table (doc/crossings.md) from the logs of `make crossings`.

Usage (from the project's root):
  crossings.py stamp STAMP                          before the runs: date and commit into STAMP
  crossings.py table CONFIG LOG_DIR STAMP OUT CASE [CASE ...]

CONFIG is signoff/crossings.toml: the project's configuration (followed through its includes) plus
one [[corner]] per crossing, named xing_CASE. For each CASE, LOG_DIR holds what `signoff sim` printed
for the block benches (xing-CASE.log) and for hbwidth's mismatch seeds (xing-CASE-hbwidth.log),
each ended by the line "signoff sim exit status: N" that the make target appends.

signoff judges; this script only gathers. For every row of the configuration that a block bench's
figure feeds, it takes signoff's own line for that row in each case ("row NAME, met on the
schematic: VALUE UNIT (LIMIT) at WHERE", or "row NAME, not measured: WHY") and writes one table: a
row a line, a case a column. A row with its own settings (`at`: duty, or vdd and temp for a project
row kept at a crossing) ran at the case's corner with those settings, which its cell shows. A row of a block bench with no line in a case is a failure of the run
(written as such), except a mismatch row when its bench ran without seeds. A missing log, a log
without its exit status or a row line that can't be read stops the script (exit 1).
"""
import re
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

# The block benches of the crossings run (whole-driver benches are not part of it)
BLOCK_BENCHES = ("int1", "int2", "trimdac", "trigen", "pwmcmp", "hbridge", "hbwidth", "startup",
                 "signcmp", "lsup", "bgr", "trimref", "pgood")
# Benches run with mismatch seeds in the crossings run (the others run at --samples 0)
SEEDED_BENCHES = ("hbwidth",)

# signoff names the netlist ("met on the schematic: ...") except for a command bench that simulates a
# netlist of its own making (int1's bench on its cut extraction prints "met: ...")
_MEASURED = re.compile(r"^row (\w+), (met|missed)(?: on the (\w+))?: (\S+)(?: ([^\s(]+))? \(([^)]*)\) at (.*)$")
_NOT_MEASURED = re.compile(r"^row (\w+), not measured: (.*)$")
_EXIT = re.compile(r"^signoff sim exit status: (\d+)$")


class CrossingsError(Exception):
    """A log or a configuration that can't be read."""


def load_config(path, root, seen=None):
    """(rows, corners) of a signoff configuration and every file that it includes (an include's
    path is relative to the project's root, as signoff reads it)."""
    path = Path(root) / path
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise CrossingsError(f"{path}: included twice")
    seen.add(path.resolve())
    if not path.is_file():
        raise CrossingsError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows, corners = [], []
    include = data.get("include")
    if include:
        more_rows, more_corners = load_config(include, root, seen)
        rows += more_rows
        corners += more_corners
    rows += data.get("spec", [])
    corners += data.get("corner", [])
    return rows, corners


def parse_log(path):
    """{row name: (status, value, unit, limit, where)} and the exit status of one signoff sim log.

    status is 'met', 'missed' or 'not measured' (value then holds signoff's reason)."""
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path}: no such log")
    found, status = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.rstrip()
        exit_match = _EXIT.match(line)
        if exit_match:
            status = int(exit_match.group(1))
            continue
        if not line.startswith("row "):
            continue
        measured = _MEASURED.match(line)
        if measured:
            name, verdict, _netlist, value, unit, limit, where = measured.groups()
            try:
                float(value)
            except ValueError:
                raise CrossingsError(f"{path}:{number}: value {value!r} is not a number") from None
            entry = (verdict, value, unit or "", limit, where)
        else:
            missing = _NOT_MEASURED.match(line)
            if not missing:
                raise CrossingsError(f"{path}:{number}: a row line that can't be read: {line!r}")
            name, why = missing.groups()
            entry = ("not measured", why, "", "", "")
        if name in found:
            raise CrossingsError(f"{path}:{number}: row {name} twice")
        found[name] = entry
    if status is None:
        raise CrossingsError(f"{path}: no exit status line (the run did not finish)")
    return found, status


def block_rows(rows):
    """The rows that a block bench's figure feeds, in the configuration's order."""
    return [row for row in rows if row["figure"].split(".")[0] in BLOCK_BENCHES]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f">= {row['min']}{unit}"
    return f"<= {row['max']}{unit}"


def cell(row, entry, case):
    """One table cell: signoff's value and verdict for a row in a case."""
    bench = row["figure"].split(".")[0]
    if entry is None:
        if row.get("samples") and bench not in SEEDED_BENCHES:
            return "not run (mismatch row; the bench ran without seeds)", "not run"
        return f"**no line for this row in the {case} log**", "failed"
    verdict, value, unit, _limit, where = entry
    if verdict == "not measured":
        return f"**not measured**: {value.split('; see ')[0]}", "failed"
    notes = []
    head, _, spread = where.partition(";")
    head, _, statistic = head.partition(",")
    settings = head.split()[1:]
    if not head.split() or head.split()[0] != f"xing_{case}":
        raise CrossingsError(f"row {row['name']}: its line is for {head!r}, not for xing_{case}")
    if settings:
        notes.append("at " + " ".join(settings))
    for more in (statistic, spread):
        if more.strip():
            notes.append(more.strip())
    extra = f" ({'; '.join(notes)})" if notes else ""
    text = f"{value}{' ' + unit if unit else ''}{extra}"
    return (text, "met") if verdict == "met" else (f"**{text} missed**", "missed")


def pending_rows(path):
    """The keys of signoff/pending (first word of each line that is not a comment)."""
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path}: no such file")
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def corner_text(corner):
    dvdd = corner.get("params", {}).get("dvdd")
    return (f"{corner['process']}, VDD {corner['vdd']} V, {corner['temp']} C, res/cap {corner['res']}"
            + (f", DVDD {dvdd} V" if dvdd is not None else ""))


def build(root, config, log_dir, cases, made, pending=None):
    """The text of doc/crossings.md, and the list of (row, case, status, text) that were not met.
    config and log_dir are relative to root, the project's folder."""
    rows, corners = load_config(config, root)
    by_name = {corner["name"]: corner for corner in corners}
    logs = {}
    for case in cases:
        name = f"xing_{case}"
        if name not in by_name:
            raise CrossingsError(f"{config}: no corner {name}")
        found, status_blocks = parse_log(Path(root) / log_dir / f"xing-{case}.log")
        seeded, status_seeds = parse_log(Path(root) / log_dir / f"xing-{case}-hbwidth.log")
        for key in seeded:
            if key in found:
                raise CrossingsError(f"row {key} in both logs of {case}")
        logs[case] = ({**found, **seeded}, (status_blocks, status_seeds))
    table = block_rows(rows)
    if not table:
        raise CrossingsError(f"{config}: no row reads a block bench")
    pending = pending or set()
    lines = [
        "# Crossings of the block benches",
        "",
        f"Made by `make crossings` on the schematic, int1 on its merged extraction ({made}).",
        "Every block bench ran once at each crossing that the specification's ranges allow and no",
        "locked corner pairs, by `signoff sim` with",
        "signoff/crossings.toml (the project's configuration plus the corners below). Values and",
        "verdicts are signoff's own lines, gathered by scripts/crossings.py. hbwidth ran on 2 mismatch",
        "seeds (signoff sim takes no fewer), so its 3 sigma is a check that the halves switch and",
        "match, not a statistic; the other mismatch rows were not run. Whole-driver benches (cal, tone,",
        "psrr, trim) are not part of this run. A cell with \"at ...\" is a row with settings of its own",
        "(DR5's duty, or a project row kept at one crossing), run at that case's corner with them.",
        "Causes and fixes: design notes, \"Session 4: crossings\".",
        "",
        "| case | corner |",
        "|---|---|",
    ]
    for case in cases:
        lines.append(f"| {case} | {corner_text(by_name['xing_' + case])} |")
    lines += ["", "| row | figure | limit | " + " | ".join(cases) + " |",
              "|---|---|---|" + "---|" * len(cases)]
    misses = []
    for row in table:
        cells = []
        for case in cases:
            text, status = cell(row, logs[case][0].get(row["name"]), case)
            cells.append(text)
            if status in ("missed", "failed"):
                misses.append((row, case, status, text))
        lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells) + " |")
    lines += ["", "Exit status of each `signoff sim` (0: every row met; 1: a row missed or not measured):", ""]
    for case in cases:
        blocks, seeds = logs[case][1]
        lines.append(f"- {case}: block benches {blocks}, hbwidth {seeds}")
    lines += ["", "## Rows not met in this run", ""]
    if not misses:
        lines.append("None.")
    for row, case, status, text in misses:
        key = f"achene:spec:{row['name']}"
        where = f"listed in signoff/pending ({key})" if key in pending else "not in signoff/pending"
        lines.append(f"- {row['name']} at {case}: {text.replace('**', '')} ({status}); {where}")
    return "\n".join(lines) + "\n", misses


def made_by(root):
    """'DATE, commit HASH' of the tree in root, noting uncommitted blocks, benches or configuration."""
    def git(*args):
        result = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
        if result.returncode:
            raise CrossingsError(f"git {' '.join(args)}: {result.stderr.strip()}")
        return result.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--", "blocks", "benches", "signoff")
    return f"{date.today().isoformat()}, commit {commit}" + (
        " with uncommitted changes to blocks, benches or signoff" if dirty else "")


def main(argv):
    root = Path.cwd()
    try:
        if len(argv) == 3 and argv[1] == "stamp":
            Path(argv[2]).write_text(made_by(root) + "\n")
            return 0
        if len(argv) < 7 or argv[1] != "table":
            print(__doc__)
            return 2
        config, log_dir, stamp, out, cases = argv[2], argv[3], Path(argv[4]), argv[5], argv[6:]
        if not stamp.is_file() or not stamp.read_text().strip():
            raise CrossingsError(f"{stamp}: no date and commit of the runs")
        text, misses = build(root, config, log_dir, cases, stamp.read_text().strip(),
                             pending_rows(root / "signoff" / "pending"))
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(out).write_text(text)
    print(f"crossings: {out} written, {len(misses)} rows not met")
    for row, case, status, text in misses:
        print(f"  {row['name']} at {case}: {text.replace('**', '')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
