#!/usr/bin/env python3
"""Figures of the access bench from its raw file: errors, t_access_ns, bl_diff_mv, i_active_ua and each block's draw."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import stimulus  # noqa: E402

SUPPLIES = ["i(vvdd)", "i(vvddarray)", "i(vvladder)"]
# Printed name and the instances whose supply pins it sums
BLOCKS = [("i_sense_ua", r"xsense\d+"), ("i_write_ua", r"xwrite\d+"), ("i_decoder_ua", r"xdecoder"),
          ("i_control_ua", r"xcontrol"), ("i_clamp_ua", r"xclamp"), ("i_precharge_ua", r"xprecharge\d+"),
          ("i_array_ua", r"xarray"), ("i_core_ua", r"xcore")]
# The parts must add up to the supplies within this much, beyond the few nA that rshunt draws
SUM_TOLERANCE_UA = 0.05


def figures(vectors, reads, vdd, window, macro="xmacro."):
    """Errors, access time, bitline differential and supply draws; macro is the prefix of the macro's inner nets."""
    found = {"errors": measure.read_errors(vectors, reads, vdd)}
    nodes = {"enable": f"v({macro}sae)", "bitline": f"v({macro}bl{{bit}})", "complement": f"v({macro}blb{{bit}})"}
    for name, work in (("t_access_ns", lambda: measure.access_time(vectors, reads, vdd) * 1e9),
                       ("bl_diff_mv", lambda: measure.bitline_differential(vectors, reads, vdd, **nodes) * 1e3)):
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


def block_currents(vectors, window, total_ua):
    """Average draw of each block group from its probed supply pins, in uA.

    A probe reports current into the block, so a draw is positive. Every probe must belong to exactly one group,
    and the groups must add up to total_ua, or a supply pin went unprobed."""
    # ngspice writes a probe's current as i(instance:port), or instance:port#branch before the run
    probes = {name: match[1] or match[2] for name in vectors
              if (match := re.fullmatch(r"i\((x\w+):\w+\)|(x\w+):\w+#branch", name))}
    found, claimed = {}, set()
    for label, pattern in BLOCKS:
        names = [name for name, instance in probes.items() if re.fullmatch(pattern, instance)]
        if not names:
            raise measure.MeasureError(f"no supply probe for {label}")
        found[label] = sum(measure.average(vectors, name, *window) for name in names) * 1e6
        claimed.update(names)
    stray = sorted(set(probes) - claimed)
    if stray:
        raise measure.MeasureError(f"probes in no block group: {', '.join(stray)}")
    parts = sum(found.values())
    if not math.isfinite(parts) or abs(parts - total_ua) > SUM_TOLERANCE_UA:
        raise measure.MeasureError(f"the blocks draw {parts:.4f} uA in all, the supplies {total_ua:.4f} uA")
    return found


def report(raw, vdd):
    vectors = measure.read_raw(raw)
    reads = measure.read_expected(ROOT / "benches" / "access_expected.csv")
    window = stimulus.access_program().marks["alternating"]
    found = figures(vectors, reads, vdd, window, macro="")
    found.update(block_currents(vectors, window, found["i_active_ua"]))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def main():
    report(Path(os.environ["SIGNOFF_DIR"]) / "access.raw", float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    main()
