#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# steptime.py : run one build step and log its wall and CPU time
# ---------------------------------------------------------------------------

import resource
import subprocess
import sys
import time
from pathlib import Path

LOG = Path("build/steptimes.tsv")


def main(argv):
    if len(argv) < 3 or argv[1] != "--":
        print("usage: steptime.py STEP -- COMMAND ...", file=sys.stderr)
        return 2
    step, command = argv[0], argv[2:]

    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    code = subprocess.call(command)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    LOG.parent.mkdir(parents=True, exist_ok=True)
    with LOG.open("a") as log:
        log.write(f"{step}\t{wall:.1f}\t{cpu:.1f}\t{code}\n")
    print(f"step {step}: wall {wall:.1f} s, CPU {cpu:.1f} s, exit {code}", flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
