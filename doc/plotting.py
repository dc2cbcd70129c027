# Shared helpers of the plot scripts
import subprocess
import sys
from datetime import datetime, timezone


def run_name():
    """make plots at the checked-out commit, today."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if commit.returncode != 0:
        sys.exit("error: git rev-parse failed, so the plot cannot name its run")
    return f"make plots at {commit.stdout.strip()}, {datetime.now(timezone.utc):%Y-%m-%d}"
