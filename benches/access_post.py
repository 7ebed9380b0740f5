#!/usr/bin/env python3
"""Figures of the access bench from its raw file: errors, t_access_ns, bl_diff_mv, i_active_ua."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import stimulus  # noqa: E402

SUPPLIES = ["i(vvdd)", "i(vvddarray)", "i(vvladder)"]


def figures(vectors, reads, vdd, window):
    found = {"errors": measure.read_errors(vectors, reads, vdd)}
    for name, work in (("t_access_ns", lambda: measure.access_time(vectors, reads, vdd) * 1e9),
                       ("bl_diff_mv", lambda: measure.bitline_differential(vectors, reads, vdd) * 1e3)):
        try:
            found[name] = work()
        except measure.MeasureError as error:
            print(f"{name}: {error}", file=sys.stderr)
            found[name] = math.nan
    # Sources report current into their positive node, so a supply's draw is negative
    draws = {name: -measure.average(vectors, name, *window) * 1e6 for name in SUPPLIES}
    found["i_active_ua"] = sum(draws.values())
    found["i_vdd_ua"] = draws["i(vvdd)"]
    found["i_vddarray_ua"] = draws["i(vvddarray)"]
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vectors = measure.read_raw(folder / "access.raw")
    reads = measure.read_expected(ROOT / "benches" / "access_expected.csv")
    window = stimulus.access_program().marks["alternating"]
    for name, value in figures(vectors, reads, vdd, window).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
