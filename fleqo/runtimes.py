"""Run time of every bench run under a signoff output folder."""

import sys
from pathlib import Path


def runs(top):
    """(run folder, seconds) for every folder that holds a deck or a command and its log.

    A deck's run lasts from the deck's writing to the last write of its ngspice
    log or its post script's log, and a command's from the writing of its
    command line to the last write of its log.
    """
    found = []
    for command in sorted(Path(top).rglob("command.log.cmd")):
        log = command.with_name("command.log")
        if not log.exists():
            raise FileNotFoundError(f"{command.parent} has a command and no log")
        found.append((command.parent, log.stat().st_mtime - command.stat().st_mtime))
    for deck in sorted(Path(top).rglob("run.sp")):
        log = deck.with_name("run.log")
        if not log.exists():
            raise FileNotFoundError(f"{deck.parent} has a deck and no log")
        post = deck.with_name("post.log")
        end = max(log.stat().st_mtime, post.stat().st_mtime if post.exists() else 0.0)
        found.append((deck.parent, end - deck.stat().st_mtime))
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m fleqo.runtimes SIGNOFF_OUTPUT_FOLDER", file=sys.stderr)
        return 2
    top = Path(argv[1])
    found = runs(top)
    if not found:
        print(f"no bench run under {top}", file=sys.stderr)
        return 1

    # one line a run, then the total per bench
    totals = {}
    for folder, seconds in found:
        name = folder.relative_to(top)
        print(f"{seconds:8.1f} s  {name}")
        bench = name.parts[1] if len(name.parts) > 1 else name.parts[0]
        totals[bench] = totals.get(bench, 0.0) + seconds
    for bench, seconds in sorted(totals.items()):
        print(f"{seconds:8.1f} s  all runs of {bench}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
