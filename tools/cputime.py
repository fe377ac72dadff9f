#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cputime.py  CPU and wall time of one command
# ----------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import os
import resource
import shlex
import signal
import subprocess
import sys
import time

NOT_FOUND      = 127
NOT_EXECUTABLE = 126
SIGNALLED      = 128


def target_seconds(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number of seconds: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"not a positive number of seconds: {text!r}")
    return value


# counts only descendants that were waited for; a process left running
# in the background or orphaned to init is missing from the sum
def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="cputime.py",
                                     usage="%(prog)s [--label LABEL] --target SECONDS -- COMMAND ...",
                                     description="Run a command and report the CPU seconds "
                                                 "of it and its descendants against a target.")
    parser.add_argument("--label", help="name of the run in the report (default: the command)")
    parser.add_argument("--target", type=target_seconds, required=True,
                        help="target in CPU seconds")

    # split at the first --
    if "--" not in argv:
        parser.error("no command after --")
    split = argv.index("--")
    args = parser.parse_args(argv[:split])
    command = argv[split + 1:]
    if not command:
        parser.error("no command after --")

    # label on one line
    label = " ".join((args.label or shlex.join(command)).split())

    # run
    cpu_start, wall_start = children_cpu(), time.monotonic()
    try:
        child = subprocess.Popen(command)
    except OSError as error:
        print(f"cputime: cannot start {command[0]}: {error.strerror}", file=sys.stderr)
        return NOT_FOUND if isinstance(error, FileNotFoundError) else NOT_EXECUTABLE

    # Ctrl-C reaches the child as well; wait for it so that the line is
    # still printed and the child's own exit code comes back
    previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        code = child.wait()
    finally:
        signal.signal(signal.SIGINT, previous)
    cpu, wall = children_cpu() - cpu_start, time.monotonic() - wall_start

    # report
    cores   = os.cpu_count() or "unknown"
    verdict = "within" if cpu <= args.target else "over"
    print(f"cputime: {label}: {cpu:.2f} s CPU, {wall:.2f} s wall, {cores} cores, "
          f"target {args.target:g} s CPU, {verdict}", flush=True)
    return SIGNALLED - code if code < 0 else code


if __name__ == "__main__":
    sys.exit(main())
