#!/usr/bin/env python3
"""usage: cpu_time.py FILE COMMAND... runs COMMAND and writes its wall and CPU minutes to FILE."""
import ctypes
import os
import resource
import subprocess
import sys
import time

PR_SET_CHILD_SUBREAPER = 36


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    out, command = sys.argv[1], sys.argv[2:]

    # Processes that a bench leaves running or detaches are handed to this one when their parents
    # end, so their CPU time is counted too.
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_CHILD_SUBREAPER, 1, 0, 0, 0) != 0:
        sys.exit(f"cpu_time: prctl failed: {os.strerror(ctypes.get_errno())}")

    start = time.monotonic()
    try:
        status = subprocess.call(command)
    except OSError as error:
        sys.exit(f"cpu_time: {command[0]} did not start: {error}")
    while True:
        try:
            os.wait()
        except ChildProcessError:
            break
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(out, "w") as stream:
        stream.write(f"ci_minutes = {wall / 60:.2f}\n")
        stream.write(f"ci_cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}\n")
    sys.exit(status)


if __name__ == "__main__":
    main()
