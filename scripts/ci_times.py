#!/usr/bin/env python3
"""CI run times from sign-off run folders."""
import argparse
import pathlib
import re
import sys


COMMAND_LINES = ("run.log.cmd", "command.log.cmd")   # a deck's run, a command bench's run
CPU_LINE = re.compile(r"ngspice took ([0-9.]+) s of CPU in all")


def run_folders(top):
    """Every folder under top that holds a run's command line, but for those
    that hold other runs below them (a planted fault's whole sign-off run)."""
    found = {p.parent for name in COMMAND_LINES for p in pathlib.Path(top).rglob(name)}
    return sorted(f for f in found if not any(g != f and f in g.parents for g in found))


def run_minutes(folder):
    """Core-minutes of a run: from its command line to the newest file in its
    folder, or the CPU time that a command bench's log reports for its own
    ngspice runs where that is more (they run side by side)."""
    start = min((folder / n).stat().st_mtime for n in COMMAND_LINES if (folder / n).is_file())
    end = max(p.stat().st_mtime for p in folder.rglob("*") if p.is_file())
    minutes = (end - start) / 60.0
    log = folder / "command.log"
    if log.is_file():
        cpu = CPU_LINE.search(log.read_text())
        if cpu:
            minutes = max(minutes, float(cpu.group(1)) / 60.0)
    return minutes


def table(tops):
    """(group, runs, slowest minutes, core-minutes) for each bench and fault,
    where a group is the run folder's parent path below its sign-off folder."""
    groups = {}
    for top in tops:
        top = pathlib.Path(top)
        for folder in run_folders(top):
            group = f"{top.name}/{folder.parent.relative_to(top)}"
            groups.setdefault(group, []).append(run_minutes(folder))
    return [(g, len(m), max(m), sum(m)) for g, m in sorted(groups.items())]


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("folders", nargs="+", help="sign-off output folders, e.g. build/signoff/miyo")
    args = p.parse_args(argv)
    rows = table(args.folders)
    if not rows:
        print("ci_times: no run folders found", file=sys.stderr)
        return 1
    print(f"{'bench':<48} {'runs':>5} {'slowest':>8} {'core-min':>9}")
    for group, runs, slowest, total in rows:
        print(f"{group:<48} {runs:>5} {slowest:>8.1f} {total:>9.1f}")
    print(f"{'whole':<48} {sum(r[1] for r in rows):>5} {max(r[2] for r in rows):>8.1f} "
          f"{sum(r[3] for r in rows):>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
