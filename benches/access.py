#!/usr/bin/env python3
"""Access bench: alternating writes and reads at 100 MHz through the sequencer gates, with each block's current."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import access_post  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS = ["spice/baril_macro.spice", "spice/baril_array.spice", "spice/baril_retention_core.spice",
          "build/sequencer/baril_sequencer_gates.spice"]
BITS = range(stimulus.BITS)
MACRO_NETS = (["clk", "cen_n", "wen_n", "a0", "a1", "a2", "a3"] + [f"d{bit}" for bit in BITS]
              + [f"q{bit}" for bit in BITS]
              + ["foot_en", "reg_en", "trim0", "trim1", "trim2", "trim3", "vdd", "vddarray", "vladder", "0"])
SUPPLIES = ("vdd", "vddarray", "vladder")
Q_WIRE = "10f"  # wire on each Q beside its standard-cell load
TRIM_CODE = 13  # held in active mode, where the footer ties VVSS to ground
# supply ramps tried in turn after a stall
# With the kit's mismatch draws the whole macro stalled on the clock net partway up most ramps from 0.05 to
# 60 ns at typical, 125 C; a 0.1 ns step got through at seed 1 and a 0.3 ns ramp at seed 4.
RAMPS = ("2n", "3n", "2.5n", "0.1n", "0.3n")


def macro_body(text, nets=MACRO_NETS):
    """The instance lines of baril_macro with its ports renamed to the bench's nets, and the supply pins found on them.

    ngspice 45 places .probe only on top-level instances, so the macro's blocks must sit at the top for their supply
    pins to be probed. Each pin is (instance, position from 1, supply). ngspice saves a probe under the block's own
    port name, which in this macro is the supply's name. A block that named it otherwise would lose its current
    from the raw file, and the sum check in access_post would fail."""
    match = re.search(r"(?ims)^\.subckt\s+baril_macro\s+(.*?)\n(?!\+)(.*?)^\.ends", text.replace("\n+", " "))
    if not match:
        raise measure.MeasureError("baril_macro.spice holds no baril_macro")
    ports = match[1].split()
    if len(ports) != len(nets):
        raise measure.MeasureError(f"baril_macro has {len(ports)} ports, the bench wires {len(nets)}")
    rename = {port.lower(): net for port, net in zip(ports, nets)}
    supply_ports = {rename[name]: name for name in SUPPLIES if name in rename}
    lines, pins = [], []
    for line in match[2].split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        words = [rename.get(word.lower(), word) for word in words]
        lines.append(" ".join(words))
        if words[0].lower().startswith("x"):
            pins += [(words[0].lower(), position, supply_ports[word])
                     for position, word in enumerate(words[1:-1], start=1) if word in supply_ports]
    if not pins:
        raise measure.MeasureError("no block of baril_macro has a supply pin")
    return lines, pins


def deck(header, netlist, macro_text, stop="{t_stop}", options="reltol=1e-3 rshunt=1e12", ramp=RAMPS[0]):
    lines = ["* BARIL access, alternating writes and reads at 100 MHz", f".include {header}", f".include {netlist}",
             f".include {STDCELLS}"]
    lines += [f".include {ROOT / level}" for level in LEVELS[1:]]
    lines.append(f".include {ROOT / 'benches' / 'access_stimulus.inc'}")
    # The cells start from the checkerboard's .ic lines. Started at 0 V, all 256 resolved together at the
    # first clock edge and stalled the slow corner at -40 C there. Every word is written before it is read.
    lines.append(f".include {ROOT / 'benches' / 'array_checkerboard.inc'}")

    # The sequencer, drivers and loads have their own supplies, so the macro's draw stands apart. Every supply
    # ramps, because a step from 0 V under uic left the clock buffer stuck at its first edge at -40 C.
    lines += [f"v{name} {name} 0 pwl(0 0 {ramp} {{{level}}})" for name, level in
              (("vdd", "vdd"), ("vddarray", "vdd"), ("vladder", "vladder"), ("vseq", "vdd"), ("vio", "vdd"))]
    lines.append("xsequencer clk rst_n req we ret_req cen_n wen_n foot_en reg_en ready retained vseq 0 "
                 "baril_sequencer_gates")
    lines += [f"xtrim{bit} trim{bit} vio 0 sg13g2_{'tiehi' if (TRIM_CODE >> bit) & 1 else 'tielo'}" for bit in range(4)]

    body, pins = macro_body(macro_text)
    lines += body
    # Each Q drives one standard-cell input and 10 fF of wire, the load the Q buffer is sized for. The wire
    # is charged from the macro's VDD on every rising Q, so it is part of the active current.
    lines += [f"xload{bit} qn{bit} q{bit} vio 0 sg13g2_inv_1" for bit in BITS]
    lines += [f"cwire{bit} q{bit} 0 {Q_WIRE}" for bit in BITS]
    lines += [f".probe i({instance},{position})" for instance, position, _ in pins]

    saved = ["v(clk)", "v(sae)"] + [f"i(v{name})" for name in SUPPLIES] + [f"v(q{bit})" for bit in BITS]
    saved += [f"v(bl{bit})" for bit in BITS] + [f"v(blb{bit})" for bit in BITS]
    saved += [f"{instance}:{port}#branch" for instance, _, port in pins]
    # The macro starts from all nodes at 0 V, because its operating point converges only by source stepping and
    # leaves the control's pulse loop unsettled. Reset and the first writes set every state. The looser reltol
    # halves the run time and still resolves edges to a few picoseconds. rshunt (1 TOhm on every node) got the
    # slow corner at -40 C past its first clock edge and draws a few nA over the whole macro.
    lines += [f".options {options}", f".tran 0.2n {stop} uic", ".control", "set filetype=binary",
              "save " + " ".join(saved), "run", "write access.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stall_time(log):
    """Time of the first "timestep too small" in an ngspice log, or None."""
    match = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", log, re.IGNORECASE)
    return float(match[1]) if match else None


def simulate(folder, make_deck, variants=RAMPS, name="access", what="supply ramp"):
    """Run make_deck(variant) for each variant in turn (supply ramps here) until one passes, as NAME.sp with
    its log in NAME.log, and return the variant that passed.

    From all nodes at 0 V the transient sometimes stalls with "timestep too small", always reported at the
    clock buffer, at a point that moves with any change to the netlist: while the supplies rise or at the
    first clock edge in most runs so far (1.4 to 6.2 ns), and once at 356 ns at slow and -40 C once the ladder
    and footer were extracted. Another ramp changes the whole step history, so a stall is retried with the
    next ramp wherever it falls. A run that stalls with every variant, or fails in any other way, ends the
    bench; a run that finishes is judged on its data and timing as usual."""
    logs = []
    for variant in variants:
        (folder / f"{name}.sp").write_text(make_deck(variant))
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        logs.append(f"* {what} {variant}\n{log}")
        (folder / f"{name}.log").write_text("\n".join(logs))
        stall = stall_time(log)
        if done.returncode == 0 and stall is None and not re.search(r"(?m)^\s*(Error|ERROR)\b", log):
            if variant != variants[0]:
                print(f"{name}: passed with {what} {variant} after stalls", file=sys.stderr)
            return variant
        if stall is None:
            break
        print(f"{name}: stalled at {stall:g} s with {what} {variant}", file=sys.stderr)
    raise measure.MeasureError(f"ngspice failed; see {folder / f'{name}.log'}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    macro_text = (ROOT / LEVELS[0]).read_text()
    simulate(folder, lambda ramp: deck(header, netlist, macro_text, ramp=ramp))
    access_post.report(folder / "access.raw", float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    main()
