"""The tile model's band map and gains, generated from the ring and model benches' runs."""

import subprocess
import time

from . import sim


def run_record(bench):
    """Bench, corner, time begun and commit, which every results file that the tile reads carries."""
    return {"bench": bench, "corner": sim.corner_name(), "begun": time.strftime("%Y-%m-%d %H:%M"),
            **commit()}


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=sim.ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=sim.ROOT,
                                 capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return {"commit": None, "modified": None}
    return {"commit": head, "modified": sorted(line[3:] for line in changed if line.strip())}
