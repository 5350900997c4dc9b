#!/usr/bin/env python3
"""Run one command and append it, its exit status and its output to a results file."""
import subprocess
import sys
from pathlib import Path

USAGE = "usage: record.py RESULTS.md -- COMMAND [ARGUMENT ...]"


def record(results, command):
    run = subprocess.run(command, capture_output=True, text=True)
    output = (run.stdout + run.stderr).rstrip()
    status = "passed" if run.returncode == 0 else f"FAILED, exit status {run.returncode}"
    with open(results, "a") as handle:
        handle.write(f"`{' '.join(command)}`: {status}\n\n```\n{output}\n```\n\n")
    return run.returncode


def main(argv):
    if len(argv) < 4 or argv[2] != "--":
        sys.exit(USAGE)
    results = Path(argv[1])
    if not results.parent.is_dir():
        sys.exit(f"record.py: no folder {results.parent}")
    try:
        return record(results, argv[3:])
    except OSError as error:
        with open(results, "a") as handle:
            handle.write(f"`{' '.join(argv[3:])}`: FAILED, {error}\n\n")
        print(f"record.py: {error}", file=sys.stderr)
        return 127


if __name__ == "__main__":
    sys.exit(main(sys.argv))
