#!/usr/bin/env python3
"""Runs one bench command and writes its wall and CPU time, children included, to usage.txt in its run folder.

usage: python3 tools/usage.py SCRIPT [ARGUMENTS...]
"""
import os
import pathlib
import resource
import signal
import subprocess
import sys
import time


def main(argv):
    if not argv:
        print("usage: python3 tools/usage.py SCRIPT [ARGUMENTS...]", file=sys.stderr)
        return 2
    began = time.monotonic()
    child = subprocess.Popen([sys.executable, *argv])

    # a time-out kills this process first, so pass it on
    def forward(number, frame):
        child.send_signal(number)
    for number in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP):
        signal.signal(number, forward)
    code = child.wait()

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ".")
    (folder / "usage.txt").write_text(f"wall_s {time.monotonic() - began:.3f}\n"
                                      f"cpu_s {used.ru_utime + used.ru_stime:.3f}\n"
                                      f"exit {code}\n")
    return code if code >= 0 else 128 - code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
