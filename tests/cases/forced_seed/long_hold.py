#!/usr/bin/env python3
"""Trim search bench with its hold stretched to SIGNOFF_HOLD_US microseconds, for the forced-seed case."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "benches"))
import retention_search  # noqa: E402


def stretch(hold):
    """Move the wake so that the cells are held for hold seconds after the start-up bound, as the search's own
    2 us hold is; hold = 2e-6 gives the search bench unchanged."""
    if not hold > 0:
        raise ValueError(f"hold {hold!r} s is not positive")
    retention_search.WAKE = retention_search.FOOT_FALL + retention_search.retention.STARTUP_BOUND + hold
    retention_search.STOP = (retention_search.WAKE
                             + retention_search.stimulus.WAKE_CYCLES * retention_search.stimulus.PERIOD)


if __name__ == "__main__":
    if "SIGNOFF_HOLD_US" not in os.environ:
        raise SystemExit("long_hold: no hold_us given (--at hold_us=N)")
    stretch(float(os.environ["SIGNOFF_HOLD_US"]) * 1e-6)
    retention_search.main()
