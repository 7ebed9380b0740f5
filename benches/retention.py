#!/usr/bin/env python3
"""Retention bench: checkerboard and inverse held at the recorded trim code with CLK stopped, then read back."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import stimulus  # noqa: E402
import trim_search  # noqa: E402

STARTUP_BOUND = 5e-6
HOLD = STARTUP_BOUND + 2e-6
QUIET_WINDOW = 1e-6  # currents are averaged over the last microsecond of each hold
LEVELS = ["spice/baril_array.spice", "spice/baril_retention_core.spice"]
SEQUENCER = "build/sequencer/baril_sequencer_gates.spice"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# Supply pins whose currents are printed as branches: instance, port position (from 1), port name
PROBES = ([("xarray", 49, "vddarray"), ("xcore", 9, "vddarray")]
          + [(f"xprecharge{bit}", 4, "vddarray") for bit in range(stimulus.BITS)])


def macro_body(bench_nets):
    """The lines of baril_macro with its ports renamed to the bench's nets, so its blocks sit at the top."""
    text = (ROOT / "spice" / "baril_macro.spice").read_text()
    match = re.search(r"(?ims)^\.subckt\s+baril_macro\s+(.*?)\n(?!\+)(.*?)^\.ends", text.replace("\n+", " "))
    if not match:
        raise measure.MeasureError("spice/baril_macro.spice holds no baril_macro")
    ports = match[1].split()
    if len(ports) != len(bench_nets):
        raise measure.MeasureError(f"baril_macro has {len(ports)} ports, the bench wires {len(bench_nets)}")
    rename = {port.lower(): net for port, net in zip(ports, bench_nets)}
    lines = []
    for line in match[2].split("\n"):
        if line.strip() and not line.startswith("*"):
            lines.append(" ".join(rename.get(word.lower(), word) for word in line.split()))
    return lines


def deck(program, code, header, netlist):
    bits = range(stimulus.BITS)
    nets = (["clk", "cen_n", "wen_n", "a0", "a1", "a2", "a3"] + [f"d{bit}" for bit in bits] + [f"q{bit}" for bit in bits]
            + ["foot_en", "reg_en", "trim0", "trim1", "trim2", "trim3", "vdd", "vddarray", "vladder", "0"])
    # A command bench's netlist holds only our cells, so the kit cells of the drivers and sequencer come here
    lines = [f"* BARIL retention at code {code}", f".include {header}", f".include {netlist}", f".include {STDCELLS}"]
    lines += [f".include {ROOT / level}" for level in LEVELS + [SEQUENCER]]
    # supplies ramp up over 2 ns, as in the access deck
    lines += [f"v{name} {name} 0 pwl(0 0 2n {{{level}}})" for name, level in
              (("vdd", "vdd"), ("vddarray", "vdd"), ("vladder", "vladder"), ("vseq", "vdd"), ("vio", "vdd"))]
    lines += stimulus.sources(program)
    lines.append("xsequencer clk rst_n req we ret_req cen_n wen_n foot_en reg_en ready retained vseq 0 baril_sequencer_gates")
    for bit in range(4):
        lines.append(f"xtrim{bit} trim{bit} vio 0 sg13g2_{'tiehi' if (code >> bit) & 1 else 'tielo'}")
    lines += macro_body(nets)
    lines += [f"xload{bit} qn{bit} q{bit} vio 0 sg13g2_inv_1" for bit in bits]
    lines += [f".probe i({instance},{position})" for instance, position, _ in PROBES]
    saved = ["v(clk)", "v(vvss)", "v(foot_en)", "v(reg_en)", "v(retained)", "i(vvdd)", "i(vvddarray)", "i(vvladder)"]
    saved += [f"v(q{bit})" for bit in bits]
    saved += [f"{instance}:{port}#branch" for instance, _, port in PROBES]
    # As in the access deck, the macro starts from 0 V and the looser reltol is enough for its logic. The 5 ns
    # step limit lets the holds pass in large steps; every clock edge is a breakpoint, so accesses still get
    # picosecond steps. rshunt is there for the same reason as in the access deck.
    lines += [".options reltol=1e-3 rshunt=1e12", f".tran 5n {program.edges[-1] + stimulus.PERIOD:.6g} uic",
        ".control", "set filetype=binary", "save " + " ".join(saved), "run", "write retention.raw",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def branch(vectors, pattern):
    """Names of the probe currents that match pattern; none is an error."""
    names = [name for name in vectors if re.fullmatch(pattern, name)]
    if not names:
        raise measure.MeasureError(f"no probe current matches {pattern}")
    return names


def figures(vectors, program, vdd):
    reads = []
    for index, word, data in program.reads:
        reads.append((program.edges[index], program.edges[index + 1], word, data))
    found = {"errors": measure.read_errors(vectors, reads, vdd)}
    time = vectors["time"]
    for start, stop in program.marks["holds"]:
        for name, wanted in (("v(foot_en)", False), ("v(reg_en)", True), ("v(retained)", True)):
            if (measure.value_at(time, measure.need(vectors, name), start + 0.1e-6) > vdd / 2) != wanted:
                raise measure.MeasureError(f"{name} is not {'high' if wanted else 'low'} in the hold from {start:g} s")
    windows = [(stop - QUIET_WINDOW, stop) for _, stop in program.marks["holds"]]

    def draw(names, sign=-1):
        return max(sum(sign * measure.average(vectors, name, *window) for name in names) for window in windows) * 1e6

    found["i_retention_ua"] = draw(["i(vvddarray)", "i(vvladder)"])
    found["i_array_ua"] = draw(branch(vectors, r"i\(xarray:[^)]*\)|xarray:\w+#branch"), sign=1)
    found["i_bitline_ua"] = draw(branch(vectors, r"i\(xprecharge\d+:[^)]*\)|xprecharge\d+:\w+#branch"), sign=1)
    core = branch(vectors, r"i\(xcore:[^)]*\)|xcore:\w+#branch")
    found["i_regulator_ua"] = draw([name for name in core if "vddarray" in name], sign=1)
    found["i_ladder_ua"] = draw(["i(vvladder)"])
    found["i_vdd_ua"] = draw(["i(vvdd)"])
    found["vvss_mv"] = max(measure.average(vectors, "v(vvss)", *window) for window in windows) * 1e3
    return found


def main():
    corner, seed = os.environ["SIGNOFF_CORNER"], os.environ.get("SIGNOFF_SEED", "")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    digest = trim_search.fingerprint(retention_sources(header, netlist, folder))
    searching = "--search" in sys.argv[1:]
    if searching:
        code = int(float(os.environ["SIGNOFF_TRIM_CODE"]))
    else:
        code, found_with = trim_search.code_for(ROOT / "trim" / "codes.csv", corner, seed)
        if code is None:
            raise trim_search.TrimError(f"{corner} seed {seed or 'nominal'} is a rejected die; no retention code")
        if found_with != digest:
            raise trim_search.TrimError(f"the code for {corner} seed {seed or 'nominal'} was found on another netlist "
                                        f"or model set ({found_with[:12]}, now {digest[:12]}); run make trim again")

    program = stimulus.retention_program(HOLD)
    (folder / "retention.sp").write_text(deck(program, code, header, netlist))
    done = subprocess.run(["ngspice", "-b", "retention.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "retention.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small", done.stdout + done.stderr):
        raise measure.MeasureError(f"ngspice failed; see {folder / 'retention.log'}")
    found = figures(measure.read_raw(folder / "retention.raw"), program, vdd)
    print(f"code = {code}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if searching:
        (folder / "trim_point.csv").write_text(f"corner,seed,code,errors,netlist_sha256\n"
                                               f"{corner},{seed or 'nominal'},{code},{found['errors']},{digest}\n")


def retention_sources(header, netlist, folder):
    """What a code depends on: the leaf cells, the levels above them, the sequencer gates and the model libraries.
    Temperature and supply are left out, because one search code serves every supply and temperature."""
    models = folder / "models.spice"
    models.write_text("".join(line for line in header.read_text().splitlines(keepends=True)
                              if line.startswith((".lib", ".include", ".option"))))
    return [netlist, models, ROOT / "spice" / "baril_macro.spice", *(ROOT / level for level in LEVELS), ROOT / SEQUENCER,
            STDCELLS]


if __name__ == "__main__":
    main()
