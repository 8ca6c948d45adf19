#!/usr/bin/env python3
# hatsense conversion at typical, with its progress

import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = "build/conversion"
LOG = os.path.join(OUT, "spec", "mod_run", "tt", "command.log")
POLL_SECONDS = 5
SHOWN = ("macro: mod_run part", "fit: wrote", "mod_run: took")


def main():
    os.chdir(ROOT)
    print("conversion: 200 cycles of the macro at tt, with the model fitted beside it", flush=True)
    started = time.monotonic()
    command = ["signoff", "sim", "signoff/hatsense.toml", "mod_run", "--corner", "tt", "--out", OUT]
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as run:
        # Echo the progress lines of the bench's log while it runs
        seen = 0
        while True:
            finished = run.poll() is not None
            if os.path.isfile(LOG):
                with open(LOG) as handle:
                    lines = handle.read().splitlines()
                for line in lines[seen:]:
                    if line.startswith(SHOWN):
                        print(f"conversion: {line}", flush=True)
                seen = len(lines)
            if finished:
                break
            time.sleep(POLL_SECONDS)
        output = run.stdout.read()
    print(output, end="")
    print(f"conversion: took {(time.monotonic() - started) / 60:.1f} min", flush=True)
    return run.returncode


if __name__ == "__main__":
    sys.exit(main())
