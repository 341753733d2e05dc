#!/usr/bin/env python3
"""sequencer_flow bench: the stock ORFS flow on rtl/sequencer.sv, then its figures."""

import os
import subprocess
import sys
import time

import flow_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build"))
    work = os.path.join(os.path.abspath(run_dir), "flow")
    env = dict(os.environ, SEQUENCER_FLOW_WORK=work, NUM_CORES=os.environ.get("NUM_CORES", "2"))

    start = time.monotonic()
    status = subprocess.run(["bash", os.path.join(ROOT, "flow", "run.sh")], env=env).returncode
    if status != 0:
        print(f"sequencer_flow: flow/run.sh exited with {status}", file=sys.stderr)
        return 1
    print(f"flow_seconds = {time.monotonic() - start:.0f}")

    return flow_figures.main([work])


if __name__ == "__main__":
    sys.exit(main())
