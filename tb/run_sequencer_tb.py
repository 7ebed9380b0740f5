#!/usr/bin/env python3
"""Compile and run the sequencer testbench in Icarus, and print its two figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/baril_sequencer.sv", ROOT / "tb/baril_sequencer_tb.sv"]
SUMMARY = re.compile(r"^SEQUENCER_TB failures=(\d+) reset_unknowns=(\d+)$", re.M)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/sequencer")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "baril_sequencer_tb.vvp"
    image.unlink(missing_ok=True)

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *map(str, SOURCES)],
                              capture_output=True, text=True)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        print("run_sequencer_tb: compilation failed", file=sys.stderr)
        return 1

    # vvp returns 0 after $finish even when checks failed, so the summary line is what counts.
    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=240)
    except subprocess.TimeoutExpired:
        print("run_sequencer_tb: simulation timed out", file=sys.stderr)
        return 1
    (folder / "baril_sequencer_tb.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.split("\n"):
        if line.startswith("FAIL"):
            print(line)
    if run.returncode != 0:
        print(f"run_sequencer_tb: vvp exited with {run.returncode}", file=sys.stderr)
        sys.stderr.write(run.stderr)
        return 1

    summaries = SUMMARY.findall(run.stdout)
    if len(summaries) != 1:
        print(f"run_sequencer_tb: expected one summary line, found {len(summaries)}", file=sys.stderr)
        return 1
    failures, reset_unknowns = summaries[0]
    print(f"failures = {failures}")
    print(f"reset_unknowns = {reset_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
