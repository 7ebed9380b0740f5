#!/usr/bin/env python3
"""Retention current against trim code: the trim search's retention path at the corner's own supply and
temperature with VDD switched off in the hold, and the branch currents of the retention bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import retention  # noqa: E402
import retention_search  # noqa: E402
import trim_search  # noqa: E402

# VDD off in the hold, and the same window as the retention bench: the last microsecond before VDD comes back
TIMING = retention_search.vdd_off()
WINDOW = (TIMING.vdd_return - retention.QUIET_WINDOW, TIMING.vdd_return)


def with_probes(text, nets):
    """The search deck with the retention bench's supply-pin probes and the supply currents saved."""
    body = [line for line in retention.macro_body(nets) if not line.lower().startswith("xcontrol ")]
    branches = retention.probes(body)
    lines = text.splitlines()
    options = [index for index, line in enumerate(lines) if line.startswith(".options reltol")]
    saves = [index for index, line in enumerate(lines) if line.startswith("save ")]
    if len(options) != 1 or len(saves) != 1:
        raise measure.MeasureError("the search deck has no single .options line and save line to extend")
    # Currents are measured with gear. Under the search deck's trap the footer's VVSS pin rang by 10 uA from
    # one step to the next at typical, code 13, and its average came out at -18 nA. With the search deck's
    # 8 ns cap, gear held every cell in the decks where it once failed.
    if lines[options[0]].count("method=trap") != 1:
        raise measure.MeasureError("the search deck's .options line sets no method=trap to replace")
    lines[options[0]] = lines[options[0]].replace("method=trap", "method=gear")
    lines[saves[0]] += " i(vvdd) i(vvddarray) i(vvladder) " + " ".join(
        f"{instance}:{port}#branch" for instance, _, port in branches)
    probe_lines = [f".probe i({instance},{position})" for instance, position, _ in branches]
    lines[options[0]:options[0]] = probe_lines
    return "\n".join(lines) + "\n"


def currents(vectors):
    """Retention current and its branches in uA, averaged over the window."""
    found = retention.draws(vectors, [WINDOW])
    del found["i_every_supply_ua"]
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    code = int(float(os.environ["SIGNOFF_TRIM_CODE"]))
    if code not in trim_search.CODES:
        raise trim_search.TrimError(f"code {code} is not 0 to 15")
    nets = (["clk", "cen_n", "wen_n", "a0", "a1", "a2", "a3"] + [f"d{bit}" for bit in range(16)]
            + [f"q{bit}" for bit in range(16)]
            + ["foot_en", "reg_en", "trim0", "trim1", "trim2", "trim3", "vdd", "vddarray", "vladder", "0"])
    text = with_probes(retention_search.deck(code, False, header, netlist, timing=TIMING), nets)
    (folder / "sweep.sp").write_text(re.sub(r"write search\.raw", "write sweep.raw", text))
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small", done.stdout + done.stderr):
        raise measure.MeasureError(f"ngspice failed; see {folder / 'sweep.log'}")
    vectors = measure.read_raw(folder / "sweep.raw")
    found = retention_search.judge(vectors, code, False, vdd, TIMING)
    found.update(currents(vectors))
    print(f"code = {code}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
