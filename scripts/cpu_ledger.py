#!/usr/bin/env python3
"""Print the CPU ledger of a sign-off run by bench and by fault, as Markdown."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

# signoff writes run.log.cmd (a deck) or command.log.cmd (a command bench) when a run starts,
# and every file of the run folder before it ends
STARTED = ("run.log.cmd", "command.log.cmd")


class LedgerError(Exception):
    pass


def run_folders(top):
    """Every folder under top where signoff started a simulation, without the folders that only hold such runs (a fault's
    copy); a command bench's own simulations write no start file, so they stay inside its run."""
    found = sorted({path.parent for name in STARTED for path in top.rglob(name)})
    return [folder for folder in found if not any(other != folder and other.is_relative_to(folder) for other in found)]


def seconds(folder):
    """Time from the run's start to the last file written in its folder, which is its CPU time on one thread."""
    start = min((folder / name).stat().st_mtime for name in STARTED if (folder / name).is_file())
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    if end < start:
        raise LedgerError(f"{folder}: a file is older than the run's start")
    return end - start


def owner(config, folder):
    """The ledger line of a run folder: config and bench, or config and the fault that reran it."""
    parts = folder.relative_to(config).parts
    if parts[:1] == ("faults",) and len(parts) > 1:
        return config.name, f"fault {parts[1]}"
    if parts[:1] == ("spec",) and len(parts) > 2:
        return config.name, parts[1]
    raise LedgerError(f"{folder}: not a bench or fault run of {config.name}")


def ledger(top):
    """{(config, bench or fault): (runs, seconds)} over the configuration folders under top."""
    if not top.is_dir():
        raise LedgerError(f"{top}: no sign-off folder")
    lines = defaultdict(lambda: [0, 0.0])
    for config in sorted(path for path in top.iterdir() if path.is_dir()):
        for folder in run_folders(config):
            entry = lines[owner(config, folder)]
            entry[0] += 1
            entry[1] += seconds(folder)
    if not lines:
        raise LedgerError(f"{top}: no run folders")
    return {key: tuple(value) for key, value in lines.items()}


def table(lines, total=None):
    """The ledger as Markdown, largest first, with its sum and the whole run's CPU where it is given."""
    summed = sum(value for _, value in lines.values())
    rows = ["| Configuration | Bench or fault | Runs | CPU minutes | Share |", "|---|---|---|---|---|"]
    for (config, name), (runs, value) in sorted(lines.items(), key=lambda item: (-item[1][1], item[0])):
        rows.append(f"| {config} | {name} | {runs} | {value / 60:.1f} | {100 * value / summed:.0f}% |")
    rows.append(f"| all | simulations | {sum(runs for runs, _ in lines.values())} | {summed / 60:.1f} | 100% |")
    if total is not None:
        rows.append(f"| all | CI as `times` gives it | | {total / 60:.1f} | |")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff", help="the folder that holds each configuration's run")
    parser.add_argument("--total", type=float, help="CI's CPU seconds, user and system, to print beside the sum")
    args = parser.parse_args()
    print(f"cpu ledger: reading {args.folder}", file=sys.stderr)
    try:
        lines = ledger(Path(args.folder))
    except (LedgerError, OSError) as error:
        print(f"cpu ledger: {error}", file=sys.stderr)
        return 1
    print(table(lines, args.total))
    return 0


if __name__ == "__main__":
    sys.exit(main())
