#!/usr/bin/env python3
"""Run a command and print its wall time and the CPU time that it and its children spent."""

import resource
import subprocess
import sys
import time


def main():
    if len(sys.argv) < 3:
        print("usage: timed.py LABEL COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    label, command = sys.argv[1], sys.argv[2:]
    start = time.monotonic()
    try:
        status = subprocess.call(command)
    except OSError as error:
        print(f"timed.py: {error}", file=sys.stderr)
        return 127
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"time {label}: {wall:.0f} s wall, {cpu:.0f} s CPU ({cpu / 60:.1f} CPU-minutes)", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
