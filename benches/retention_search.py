#!/usr/bin/env python3
"""Trim search bench: the retention path alone, one code and one pattern a run, judged cell by cell."""

import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import access  # noqa: E402
import measure  # noqa: E402
import retention  # noqa: E402
import stimulus  # noqa: E402
import trim_search  # noqa: E402

WORDS = BITS = stimulus.BITS
REG_RISE = 50e-9
FOOT_FALL = REG_RISE + stimulus.BIAS_CYCLES * stimulus.PERIOD
WAKE = FOOT_FALL + retention.HOLD
STOP = WAKE + stimulus.WAKE_CYCLES * stimulus.PERIOD
# VVSS is judged from the start-up bound after REG_EN to the wake
VVSS_FROM = REG_RISE + retention.STARTUP_BOUND
VVSS_BAND = 15e-3
CODE_STEP = 40e-3
POINT_HEADER = "corner,seed,code,pattern,errors,netlist_sha256"
# integration methods tried in turn after a stall
METHODS = ("trap", "gear")
PATTERNS = {"checkerboard": False, "inverse": True}

# The search holds with VDD on. The retention sweep holds with VDD off, as the datasheet allows once retention is
# reported: VDD falls at the start-up bound and comes back at the hold's end, and the wake waits a microsecond
# for it, as in the retention bench.
Timing = namedtuple("Timing", "wake stop vdd_fall vdd_return")
VDD_SETTLE = 1e-6


def vdd_on():
    return Timing(WAKE, STOP, None, None)


def vdd_off():
    return Timing(WAKE + VDD_SETTLE, STOP + VDD_SETTLE, VVSS_FROM, WAKE)


class BenchError(RuntimeError):
    """The bench, not the cells, failed: the run says nothing about the die."""


def stored(inverse):
    """{(row, column): bit} as the write of the pattern leaves the array."""
    return {(row, column): (stimulus.checkerboard(row, inverse) >> column) & 1
            for row in range(WORDS) for column in range(BITS)}


def node(row, column, side):
    return f"v(xarray.xc{row}_{column}.{side})"


def deck(code, inverse, header, netlist, method=METHODS[0], timing=None):
    timing = timing or vdd_on()
    nets = (["clk", "cen_n", "wen_n", "a0", "a1", "a2", "a3"] + [f"d{bit}" for bit in range(BITS)]
            + [f"q{bit}" for bit in range(BITS)]
            + ["foot_en", "reg_en", "trim0", "trim1", "trim2", "trim3", "vdd", "vddarray", "vladder", "0"])
    body = [line for line in retention.macro_body(nets) if not line.lower().startswith("xcontrol ")]
    if len(body) == len(retention.macro_body(nets)):
        raise measure.MeasureError("baril_macro holds no xcontrol to take out")
    last_word = stimulus.checkerboard(WORDS - 1, inverse)
    edge = stimulus.EDGE

    lines = [f"* BARIL retention path at code {code}, {'inverse' if inverse else 'checkerboard'}",
             f".include {header}", f".include {netlist}", f".include {retention.STDCELLS}"]
    lines += [f".include {ROOT / level}" for level in retention.LEVELS]
    lines += [f"v{name} {name} 0 {{{level}}}" for name, level in
              (("vddarray", "vdd"), ("vladder", "vladder"), ("vio", "vdd"))]
    if timing.vdd_fall is None:
        lines.append("vvdd vdd 0 {vdd}")
    else:
        lines.append(retention.vdd_source([(0, "{vdd}")] + retention.vdd_edge(timing.vdd_fall, False)
                                          + retention.vdd_edge(timing.vdd_return, True)))

    # entry and wake in the sequencer's order
    wake = timing.wake
    lines += [f"vreg_src reg_src 0 pwl(0 0 {REG_RISE:.10g} 0 {REG_RISE + edge:.10g} {{vdd}} "
              f"{wake:.10g} {{vdd}} {wake + edge:.10g} 0)",
              f"vfoot_src foot_src 0 pwl(0 {{vdd}} {FOOT_FALL:.10g} {{vdd}} {FOOT_FALL + edge:.10g} 0 "
              f"{wake:.10g} 0 {wake + edge:.10g} {{vdd}})",
              "xreg_buffer reg_en reg_src vio 0 sg13g2_buf_1",
              "xfoot_buffer foot_en foot_src vio 0 sg13g2_buf_1"]
    for bit in range(4):
        lines.append(f"xtrim{bit} trim{bit} vio 0 sg13g2_{'tiehi' if (code >> bit) & 1 else 'tielo'}")

    # The control block is idle with CLK stopped low: precharge on, word lines, write pulse, write clock and
    # sense enable low. Its outputs are held by kit cells, with the data of the last write on D.
    for net in ("pcb", "wlen", "wp", "dclk", "sae", "al0", "al1", "al2", "al3"):
        lines.append(f"x{net}_tie {net} vio 0 sg13g2_tielo")
    for bit in range(BITS):
        lines.append(f"xd{bit}_tie d{bit} vio 0 sg13g2_{'tiehi' if (last_word >> bit) & 1 else 'tielo'}")
    lines += body
    lines += [f"xload{bit} qn{bit} q{bit} vio 0 sg13g2_inv_1" for bit in range(BITS)]

    # the written pattern, and precharged bitlines
    for (row, column), bit in stored(inverse).items():
        high, low = ("q", "qb") if bit else ("qb", "q")
        lines.append(f".ic {node(row, column, high)}={{vdd}} {node(row, column, low)}=0")
    lines.append(".ic " + " ".join(f"v(bl{bit})={{vdd}} v(blb{bit})={{vdd}}" for bit in range(BITS)))
    # The run starts in active mode, so the footer's gate and the rail start where the sequencer left them.
    lines.append(".ic v(foot_en)={vdd} v(reg_en)=0 v(vvss)=0")
    # The two enable buffers' inner nodes start at their DC levels too. Left at 0 V under uic, the REG_EN
    # buffer's inner node stalled seed 4 at code 9 (inverse) 0.33 ns in, every time the deck was run.
    lines.append(".ic v(xreg_buffer.net1)={vdd} v(xfoot_buffer.net1)=0")

    saved = ["v(vvss)", "v(reg_en)", "v(foot_en)"]
    saved += [node(row, column, side) for row in range(WORDS) for column in range(BITS) for side in ("q", "qb")]
    # rshunt as in the macro benches. With a 20 ns step cap, gear stalled the slow die 0.37 us in at codes 13
    # and 14 and jumped every cell of the inverse pattern over in one step at codes 6 and 12, and trap did the
    # same to the fs checkerboard at code 15, while nothing in the circuit switches there. With an 8 ns cap
    # those six decks hold every cell with either method, at 55 s a run (5 ns: 82 s, the same result).
    lines += [f".options reltol=1e-3 rshunt=1e12 method={method}", f".tran 1n {timing.stop:.10g} 0 {retention.STEP_CAP} uic",
              ".control", "set filetype=binary", "save " + " ".join(saved), "run", "write search.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vvss_error(vectors, code, wake=None):
    """Largest |VVSS - 40 mV x code| from the start-up bound to the wake."""
    wake = wake or WAKE
    time, vvss = measure.need(vectors, "time"), measure.need(vectors, "v(vvss)")
    if time[0] > VVSS_FROM or time[-1] < wake:
        raise measure.MeasureError(f"the run covers {time[0]:g} to {time[-1]:g} s, not the hold to {wake:g} s")
    window = (time >= VVSS_FROM) & (time <= wake)
    samples = np.concatenate(([measure.value_at(time, vvss, VVSS_FROM)], vvss[window],
                              [measure.value_at(time, vvss, wake)]))
    return float(np.max(np.abs(samples - CODE_STEP * code)))


def cell_errors(vectors, inverse, vdd, timing=None):
    """Cells that lost their bit: the wrong sign after the hold, or less than half the supply after the wake."""
    timing = timing or vdd_on()
    time = measure.need(vectors, "time")
    held, woken = timing.wake - 1e-9, timing.stop - 1e-9
    wrong = 0
    for (row, column), bit in stored(inverse).items():
        sign = 1 if bit else -1
        q, qb = measure.need(vectors, node(row, column, "q")), measure.need(vectors, node(row, column, "qb"))
        after_hold = sign * (measure.value_at(time, q, held) - measure.value_at(time, qb, held))
        after_wake = sign * (measure.value_at(time, q, woken) - measure.value_at(time, qb, woken))
        wrong += after_hold <= 0 or after_wake < vdd / 2
    return wrong


def judge(vectors, code, inverse, vdd, timing=None):
    timing = timing or vdd_on()
    error = vvss_error(vectors, code, timing.wake)
    if error > VVSS_BAND:
        raise BenchError(f"VVSS strayed {error * 1e3:.1f} mV from code {code} in the hold, over the "
                         f"{VVSS_BAND * 1e3:.0f} mV band, so this run cannot judge the cells")
    return {"errors": cell_errors(vectors, inverse, vdd, timing), "vvss_error_mv": error * 1e3}


def simulate(folder, code, inverse, header, netlist):
    """Run the deck with each method in turn until one finishes, and return the method. With trap, the REG_EN
    buffer's inner node stalled seed 4 at code 3 (checkerboard) 0.32 ns in and the slow die at codes 13 and
    14 (inverse) at the wake, the same way at every run; gear ran those decks to the end with every cell
    held. A stall is tried again with the next method, and any other failure ends the bench."""
    return access.simulate(folder, lambda method: deck(code, inverse, header, netlist, method), METHODS,
                           "search", "method")


def main():
    corner, seed = os.environ["SIGNOFF_CORNER"], os.environ.get("SIGNOFF_SEED", "") or "nominal"
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    code = int(float(os.environ["SIGNOFF_TRIM_CODE"]))
    pattern = {0: "checkerboard", 1: "inverse"}[int(float(os.environ["SIGNOFF_PATTERN"]))]
    if code not in trim_search.CODES:
        raise trim_search.TrimError(f"code {code} is not 0 to 15")
    digest = trim_search.fingerprint(retention.retention_sources(header, folder))

    simulate(folder, code, PATTERNS[pattern], header, netlist)
    found = judge(measure.read_raw(folder / "search.raw"), code, PATTERNS[pattern], vdd)
    print(f"code = {code}")
    print(f"pattern = {int(PATTERNS[pattern])}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    (folder / "trim_point.csv").write_text(f"{POINT_HEADER}\n{corner},{seed},{code},{pattern},{found['errors']},{digest}\n")


if __name__ == "__main__":
    main()
