#!/usr/bin/env python3
"""Run a bench command and print its wall and CPU time as its last line."""

import resource
import subprocess
import sys
import time


def main(command):
    if not command:
        print("usage: timed.py COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    start = time.monotonic()
    code = subprocess.call(command)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench time: {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU, exit {code}",
          file=sys.stderr)
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
