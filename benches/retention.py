#!/usr/bin/env python3
"""Retention bench: the checkerboard and its inverse, each held at the die's recorded trim code with CLK stopped
and read back, one run a pattern placed by initial conditions. With --check it is make trim's whole-macro run,
both patterns written in one run, at the search table's highest passing code."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import access  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402
import trim_search  # noqa: E402

STARTUP_BOUND = 5e-6
HOLD = STARTUP_BOUND + 2e-6
QUIET_WINDOW = 1e-6  # currents are averaged over the last microsecond of each hold and standby
STANDBY = 1.5e-6
# VDD falls after the start-up bound and rises at the hold's end over this long. A 0.2 us edge cost about 1,800
# timepoints an edge at the PWL points below, 40 % of a run; 20 ns costs a tenth of that and moves VDD ten times
# faster past the word-line clamps and the sense amplifiers' gates.
VDD_EDGE = 20e-9
VDD_STEP = 0.5e-9  # a PWL point this often along each VDD edge, which bounds the time step there
STEP_CAP = "8n"  # the macro and search decks' time-step cap
LEVELS = ["spice/baril_array.spice", "spice/baril_retention_core.spice"]
SEQUENCER = "build/sequencer/baril_sequencer_gates.spice"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VVSS_BAND = 15e-3
CODE_STEP = 40e-3
SEARCH_VDD, SEARCH_TEMP = 1.08, 125
TIGHT_RELTOL = "1e-4"


def subckt(path, name):
    """(ports, instance lines) of one subcircuit in a file, continuation lines joined and comments dropped."""
    text = path.read_text().replace("\n+", " ")
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)\n(.*?)^\.ends", text)
    if not match:
        raise measure.MeasureError(f"{path.relative_to(ROOT)} holds no {name}")
    lines = [line.split(" $", 1)[0] for line in match[2].split("\n")]
    lines = [line for line in lines if line.strip() and not line.lstrip().startswith("*")]
    return match[1].split(), lines


def inline(path, name, bench_nets, prefix=""):
    """The instance lines of a subcircuit with its ports renamed to the bench's nets. With a prefix, its own
    nets and instance names get the prefix, so the lines can sit beside other blocks at the top."""
    ports, lines = subckt(path, name)
    if len(ports) != len(bench_nets):
        raise measure.MeasureError(f"{name} has {len(ports)} ports, the bench wires {len(bench_nets)}")
    rename = {port.lower(): net for port, net in zip(ports, bench_nets)}
    body = []
    for line in lines:
        words = line.split()
        named = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
        nets = [rename.get(word.lower(), prefix + word if prefix else word) for word in words[1:named]]
        body.append(" ".join([prefix + words[0] if prefix else words[0], *nets, *words[named:]]))
    return body


def macro_body(bench_nets):
    """The lines of baril_macro with its ports renamed to the bench's nets, and the retention core opened one
    level, so that the follower, ladder and footer sit at the top and their supply pins can be probed."""
    lines = []
    for line in inline(ROOT / "spice" / "baril_macro.spice", "baril_macro", bench_nets):
        words = line.split()
        if words[-1].lower() == "baril_retention_core":
            lines += inline(ROOT / "spice" / "baril_retention_core.spice", "baril_retention_core", words[1:-1],
                            prefix=words[0] + "_")
        else:
            lines.append(line)
    return lines


def probes(lines):
    """(instance, port position from 1, port name) for each supply pin that a branch figure reads."""
    wanted = {"baril_array": "vddarray", "baril_precharge": "vddarray", "baril_vreg": "vddarray",
              "baril_ladder": "vddarray", "baril_footer": "vvss"}
    found = []
    for line in lines:
        words = line.split()
        if words[-1].lower() in wanted:
            ports = [port.lower() for port in subckt(ROOT / "spice" / f"{words[-1].lower()}.spice", words[-1])[0]]
            found.append((words[0].lower(), ports.index(wanted[words[-1].lower()]) + 1, wanted[words[-1].lower()]))
    for block in wanted:
        if not any(block in line.split()[-1].lower() for line in lines):
            raise measure.MeasureError(f"the macro holds no {block}")
    return found


def deck(program, code, header, netlist, raw="retention.raw", ramp=access.RAMPS[0], reltol="1e-3"):
    bits = range(stimulus.BITS)
    nets = (["clk", "cen_n", "wen_n", "a0", "a1", "a2", "a3"] + [f"d{bit}" for bit in bits] + [f"q{bit}" for bit in bits]
            + ["foot_en", "reg_en", "trim0", "trim1", "trim2", "trim3", "vdd", "vddarray", "vladder", "0"])
    # A command bench's netlist holds only our cells, so the kit cells of the drivers and sequencer come here
    lines = [f"* BARIL retention at code {code}", f".include {header}", f".include {netlist}", f".include {STDCELLS}"]
    lines += [f".include {ROOT / level}" for level in LEVELS + [SEQUENCER]]
    # Written patterns start with every supply ramped over 2 ns, as in the access deck. A placed pattern needs
    # VDDARRAY up from the start, as in the regulator bench, or the cells would lose their initial conditions,
    # and then every supply starts up: with only the logic supplies ramped, the kit clock buffer stopped with
    # "timestep too small" in the first 3 ns at typical and at slow, -40 C.
    placed = program.marks.get("placed")
    lines += [f"v{name} {name} 0 {{{level}}}" if placed else f"v{name} {name} 0 pwl(0 0 {ramp} {{{level}}})"
              for name, level in (("vddarray", "vdd"), ("vladder", "vladder"), ("vseq", "vdd"), ("vio", "vdd"))]
    lines.append(vdd_source(vdd_points(program, None if placed else ramp)))
    if placed:
        for word, data in placed.items():
            for bit in bits:
                high, low = ("q", "qb") if (data >> bit) & 1 else ("qb", "q")
                lines.append(f".ic v(xarray.xc{word}_{bit}.{high})={{vdd}} v(xarray.xc{word}_{bit}.{low})=0")
        lines.append(".ic " + " ".join(f"v(bl{bit})={{vdd}} v(blb{bit})={{vdd}}" for bit in bits) + " v(vvss)=0")
    lines += stimulus.sources(program)
    lines.append("xsequencer clk rst_n req we ret_req cen_n wen_n foot_en reg_en ready retained vseq 0 baril_sequencer_gates")
    for bit in range(4):
        lines.append(f"xtrim{bit} trim{bit} vio 0 sg13g2_{'tiehi' if (code >> bit) & 1 else 'tielo'}")
    body = macro_body(nets)
    lines += body
    lines += [f"xload{bit} qn{bit} q{bit} vio 0 sg13g2_inv_1" for bit in bits]
    branches = probes(body)
    lines += [f".probe i({instance},{position})" for instance, position, _ in branches]
    saved = ["v(clk)", "v(vvss)", "v(foot_en)", "v(reg_en)", "v(retained)", "i(vvdd)", "i(vvddarray)", "i(vvladder)"]
    saved += [f"v(q{bit})" for bit in bits] + [f"v(wl{word})" for word in range(stimulus.WORDS)]
    saved += [f"{instance}:{port}#branch" for instance, _, port in branches]
    # As in the access deck, the macro starts from 0 V and the looser reltol is enough for its logic. Every
    # clock edge is a breakpoint, so accesses still get picosecond steps. rshunt is there for the same reason
    # as in the access deck. KLU is left out: it was 1.2 times faster, but stopped a typical run with
    # "timestep too small" where REG_EN rises. A 5 ns print step made the first steps too coarse at slow,
    # -40 C, and the clock buffer stopped at 0.77 ns. With a 20 ns step cap the placed runs at slow, sf and
    # typical seed 1 stalled on FOOT_EN 0.36 to 0.85 us in, at the hand-over. The cap is the search deck's 8 ns,
    # under which no cell flipped in a hold.
    lines += [f".options reltol={reltol} rshunt=1e12",
              f".tran 0.2n {program.edges[-1] + stimulus.PERIOD:.10g} 0 {STEP_CAP} uic",
        ".control", "set filetype=binary", "save " + " ".join(saved), "run", f"write {raw}",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vdd_edge(begin, rising):
    """PWL points of one VDD edge from begin, one every VDD_STEP."""
    steps = round(VDD_EDGE / VDD_STEP)
    return [(begin + index * VDD_STEP, f"{{vdd*{index / steps if rising else 1 - index / steps:.4f}}}")
            for index in range(steps + 1)]


def vdd_source(points):
    return "vvdd vdd 0 pwl(" + " ".join(f"{time if isinstance(time, str) else f'{time:.10g}'} {level}"
                                        for time, level in points) + ")"


def vdd_points(program, ramp):
    """The periphery supply: up from the start (or ramped over ramp), off in every hold once the start-up bound
    has passed, and back from the hold's end, ahead of the wake."""
    points = [(0, 0), (ramp, "{vdd}")] if ramp else [(0, "{vdd}")]
    for start, stop in program.marks.get("holds", []):
        points += vdd_edge(start + STARTUP_BOUND, False) + vdd_edge(stop, True)
    return points


def word_line_peak(vectors, program):
    """Highest word line in any hold, from the clock stop to the wake edge, VDD's edges included."""
    time = measure.need(vectors, "time")
    peak = -np.inf
    for start, stop in program.marks["holds"]:
        window = (time >= start) & (time <= wake_edge(program, stop))
        for word in range(stimulus.WORDS):
            peak = max(peak, float(np.max(measure.need(vectors, f"v(wl{word})")[window])))
    return peak


def branch(vectors, pattern):
    """Names of the probe currents that match pattern; none is an error."""
    names = [name for name in vectors if re.fullmatch(pattern, name)]
    if not names:
        raise measure.MeasureError(f"no probe current matches {pattern}")
    return names


def probe(instance, port):
    """Pattern of a .probe current's name; ngspice writes it as i(INSTANCE:PORT) or INSTANCE:PORT#branch."""
    return rf"i\({instance}:{port}\)|{instance}:{port}#branch"


def regulator_rise(vectors, start, vdd):
    """When REG_EN rose for the hold that starts at start; it must have risen within the bias wait before it."""
    earliest = start - (stimulus.BIAS_CYCLES + 4) * stimulus.PERIOD
    rise = measure.first_crossing(vectors["time"], measure.need(vectors, "v(reg_en)"), vdd / 2, earliest, start, True)
    if rise is None:
        raise measure.MeasureError(f"REG_EN did not rise in the {stimulus.BIAS_CYCLES}-cycle wait before {start:g} s")
    return rise


def wake_edge(program, stop):
    """The first clock edge after a hold, at which the sequencer takes the wake request."""
    later = [edge for edge in program.edges if edge > stop]
    if not later:
        raise measure.MeasureError(f"the program has no clock edge after the hold that ends at {stop:g} s")
    return later[0]


def vvss_error(vectors, program, code, vdd):
    """Largest |VVSS - 40 mV x code| in every hold, from the start-up bound after REG_EN rose to the wake edge,
    the VDD edges included."""
    time, vvss = measure.need(vectors, "time"), measure.need(vectors, "v(vvss)")
    worst = 0.0
    for start, hold_end in program.marks["holds"]:
        stop = wake_edge(program, hold_end)
        settled = regulator_rise(vectors, start, vdd) + STARTUP_BOUND
        window = (time > settled) & (time < stop)
        samples = np.concatenate(([measure.value_at(time, vvss, settled)], vvss[window],
                                  [measure.value_at(time, vvss, stop)]))
        worst = max(worst, float(np.max(np.abs(samples - CODE_STEP * code))))
    return worst


# branch figure: (instance pattern, supply pin) of its probes
BRANCHES = {
    "i_array_ua": ("xarray", "vddarray"),
    "i_bitline_ua": (r"xprecharge\d+", "vddarray"),
    "i_regulator_ua": (r"\w*xvreg", "vddarray"),
    "i_selector_ua": (r"\w*xladder", "vddarray"),
    "i_footer_ua": (r"\w*xfooter", "vvss"),
}


def draws(vectors, windows):
    """Supply and branch currents in uA, each the largest average over the windows. i_retention_ua is the
    specification's retention current (VDDARRAY and VLADDER), and i_every_supply_ua adds VDD. A supply that
    takes current back counts as zero in i_every_supply_ua: with VDD at 0 V the sense amplifiers' input gates
    leak from the bitlines into it, and a switched-off supply returns nothing."""
    def draw(names, sign=-1, floor=None):
        def total(window):
            each = [sign * measure.average(vectors, name, *window) for name in names]
            return sum(each if floor is None else [max(value, floor) for value in each])
        return max(total(window) for window in windows) * 1e6

    found = {"i_retention_ua": draw(["i(vvddarray)", "i(vvladder)"]),
             "i_every_supply_ua": draw(["i(vvddarray)", "i(vvladder)", "i(vvdd)"], floor=0.0),
             "i_vddarray_ua": draw(["i(vvddarray)"]),
             "i_ladder_ua": draw(["i(vvladder)"]),
             "i_vdd_ua": draw(["i(vvdd)"])}
    for name, (instance, port) in BRANCHES.items():
        found[name] = draw(branch(vectors, probe(instance, port)), sign=1)
    return found


def require_levels(vectors, when, vdd, high, low, what):
    """Fail unless every signal in high is above half supply at when, and every one in low below it."""
    time = measure.need(vectors, "time")
    for names, wanted in ((high, True), (low, False)):
        for name in names:
            if (measure.value_at(time, measure.need(vectors, name), when) > vdd / 2) != wanted:
                raise measure.MeasureError(f"{name} is not {'high' if wanted else 'low'} in {what}")


def figures(vectors, program, vdd, code):
    reads = []
    for index, word, data in program.reads:
        reads.append((program.edges[index], program.edges[index + 1], word, data))
    found = {"errors": measure.read_errors(vectors, reads, vdd)}
    for start, _ in program.marks["holds"]:
        require_levels(vectors, start + 0.1e-6, vdd, high=("v(reg_en)", "v(retained)"), low=("v(foot_en)",),
                       what=f"the hold from {start:g} s")
    # A rail outside its band is the follower's fault, and the cells read back say nothing about the die then.
    error = vvss_error(vectors, program, code, vdd)
    if error > VVSS_BAND:
        raise measure.MeasureError(f"VVSS strayed {error * 1e3:.1f} mV from code {code} in a hold, over the "
                                   f"{VVSS_BAND * 1e3:.0f} mV band")
    windows = [(stop - QUIET_WINDOW, stop) for _, stop in program.marks["holds"]]
    held = draws(vectors, windows)
    found.update(held)
    if "standby" in program.marks:
        for start, stop in program.marks["standby"]:
            require_levels(vectors, stop - QUIET_WINDOW, vdd, high=("v(foot_en)",), low=("v(reg_en)", "v(retained)"),
                           what=f"the standby from {start:g} s")
        idle = draws(vectors, [(stop - QUIET_WINDOW, stop) for _, stop in program.marks["standby"]])
        found.update({name.replace("i_", "i_standby_", 1): value for name, value in idle.items()
                      if name not in ("i_retention_ua", "i_every_supply_ua")})
        found["i_standby_ua"] = idle["i_every_supply_ua"]
        found["standby_ratio"] = held["i_every_supply_ua"] / idle["i_every_supply_ua"]
    found["wl_peak_mv"] = word_line_peak(vectors, program) * 1e3
    found["vvss_mv"] = max(measure.average(vectors, "v(vvss)", *window) for window in windows) * 1e3
    found["vvss_error_mv"] = error * 1e3
    return found


def die_code(corner, seed, digest, checking, trim=ROOT / "trim"):
    """The code to hold: the search table's highest passing code for the check of make trim, else the recorded
    code. None only for the check of a die with no passing code."""
    seed = seed or "nominal"
    if checking:
        return trim_search.check_code(trim_search.read_results(trim / "tables" / f"{corner}_{seed}.csv"))
    code, found_with = trim_search.code_for(trim / "codes.csv", corner, seed)
    if code is None:
        raise trim_search.TrimError(f"{corner} seed {seed} is a rejected die; no retention code")
    if found_with != digest:
        raise trim_search.TrimError(f"the code for {corner} seed {seed} was found on another netlist "
                                    f"or model set ({found_with[:12]}, now {digest[:12]}); run make trim again")
    return code


def simulate(folder, program, code, header, netlist, vdd, name):
    """One run of the program. A written program starts from 0 V with the supplies ramped, and a stall is
    retried with the access bench's other ramps, as there; a placed program has no ramp. Either is last run
    with the tighter reltol, because the checks at typical seeds 4 and 5 stalled 1 to 1.5 ns into every ramp
    at 1e-3 and ran to the end at 1e-4, at 1.5 to 1.7 times the run time."""
    ramps = (access.RAMPS[0],) if program.marks.get("placed") else access.RAMPS
    variants = [(ramp, "1e-3") for ramp in ramps] + [(access.RAMPS[0], TIGHT_RELTOL)]
    access.simulate(folder, lambda variant: deck(program, code, header, netlist, raw=f"{name}.raw", ramp=variant[0],
                                                 reltol=variant[1]), variants, name, "supply ramp and reltol")
    return figures(measure.read_raw(folder / f"{name}.raw"), program, vdd, code)


def main():
    corner, seed = os.environ["SIGNOFF_CORNER"], os.environ.get("SIGNOFF_SEED", "")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    digest = trim_search.fingerprint(retention_sources(header, folder))
    checking = "--check" in sys.argv[1:]
    if checking and (vdd, float(os.environ["SIGNOFF_TEMP"])) != (SEARCH_VDD, SEARCH_TEMP):
        raise trim_search.TrimError(f"the check runs at {SEARCH_VDD} V and {SEARCH_TEMP} C, as the search does")
    code = die_code(corner, seed, digest, checking)
    point = folder / "check_point.csv"
    if code is None:
        print(f"{corner} seed {seed or 'nominal'} fails at code 0, so there is no passing code to check")
        point.write_text(f"corner,seed,code,errors,netlist_sha256\n{corner},{seed or 'nominal'},none,none,{digest}\n")
        return

    if checking:
        found = simulate(folder, stimulus.retention_program(HOLD), code, header, netlist, vdd, "retention")
    else:
        # One run a pattern, each placed by initial conditions, side by side. A stall at a VDD edge costs a
        # rerun at the tighter reltol, which fits the bench's time only beside the other pattern.
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = list(pool.map(lambda pattern: simulate(folder, stimulus.placed_program(HOLD, pattern[1], STANDBY),
                                                           code, header, netlist, vdd, pattern[0]),
                                 (("checkerboard", False), ("inverse", True))))
        found = {name: (sum if name == "errors" else max)(run[name] for run in runs) for name in runs[0]}
    print(f"code = {code}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if checking:
        point.write_text(f"corner,seed,code,errors,netlist_sha256\n"
                         f"{corner},{seed or 'nominal'},{code},{found['errors']},{digest}\n")


def retention_sources(header, folder, root=ROOT):
    """What a code depends on: every circuit source under spice/, the sequencer gates, the kit's cells and the
    model libraries with their options (the seed among them). Temperature and supply are left out, because one
    search code serves every supply and temperature. The sources are read rather than the netlist that signoff
    writes for the run, so a cell simulated from its extracted layout, which adds capacitance only and no DC
    path, keeps the code found on its schematic."""
    models = folder / "models.spice"
    models.write_text("".join(line for line in header.read_text().splitlines(keepends=True)
                              if line.startswith((".lib", ".include", ".option"))))
    return [models, *sorted((root / "spice").glob("*.spice")), root / SEQUENCER, STDCELLS]


if __name__ == "__main__":
    main()
