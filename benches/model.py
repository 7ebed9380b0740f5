#!/usr/bin/env python3
"""Model bench: the retention leakage model fitted from single-cell runs, against the transistor array."""

import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in ("benches", "tools", "model"):
    sys.path.insert(0, str(ROOT / folder))
import hold_failure  # noqa: E402
import leakage  # noqa: E402
import measure  # noqa: E402
import read_error  # noqa: E402
import retention  # noqa: E402
import stimulus  # noqa: E402
import trim_search  # noqa: E402

SINGLE_CELLS = 256
CODE_STEP = 40e-3
BITS = 16
SEARCH_TEMP = 125

# Cold cells leak about 0.1 pA, below ngspice's default abstol of 1 pA, so the runs tighten abstol and
# vntol. gmin goes down with them, because 1 pS across a 1 V junction is a picoampere by itself.
TOLERANCES = "abstol=1e-16 vntol=1e-9 gmin=1e-16"
SETTLE, QUIET = 1e-6, 1e-6
REG_RISE = 50e-9
FOOT_FALL = REG_RISE + stimulus.BIAS_CYCLES * stimulus.PERIOD
CORE_SETTLE, CORE_QUIET = FOOT_FALL + 7e-6, 2e-6
VVSS_BAND = 15e-3
NOISE_BAND = (1e3, 1e11)

HOLD_MARGINS = ROOT / "tools" / "hold_margin.csv"
OFFSET_TABLE = ROOT / "tables" / "sense_offset_300.csv"
LIMITS = ROOT / "signoff" / "baril.limits.toml"


def cell_ic(instance, bit, level="{vdd}"):
    high, low = ("q", "qb") if bit else ("qb", "q")
    return f".ic v({instance}.{high})={level} v({instance}.{low})=0"


def checkerboard_bit(row, column):
    return (row + column) % 2


def header_lines(title, header, netlist, *levels):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    return lines + [f".include {ROOT / level}" for level in levels]


def leakage_deck(code, header, netlist, raw="leakage.raw"):
    """Single cells, each on its own supply, beside the array on one supply, all at VVSS = 40 mV x code.

    Bitlines sit at VDDARRAY as the precharge holds them, word lines at VSS. A cell's supply therefore
    carries every leakage path of the cell, gate current included. Cells and array share one run, so every
    instance draws its own mismatch and the fit never sees the array's own draws."""
    lines = header_lines(f"BARIL model leakage at code {code}", header, netlist, "spice/baril_array.spice")
    lines.append(f"vvvss vvss 0 {CODE_STEP * code:.4f}")

    # single cells, alternating stored bits
    for index in range(SINGLE_CELLS):
        supply = f"vdd_cell{index}"
        lines.append(f"vcell{index} {supply} 0 {{vdd}}")
        lines.append(f"xcell{index} {supply} {supply} 0 {supply} vvss 0 baril_bitcell")
        lines.append(cell_ic(f"xcell{index}", index % 2))

    # the array in a checkerboard
    bitlines = " ".join(["vdd_array"] * (2 * BITS))
    wordlines = " ".join(["0"] * BITS)
    lines.append("varray vdd_array 0 {vdd}")
    lines.append(f"xarray {bitlines} {wordlines} vdd_array vvss 0 baril_array")
    for row in range(BITS):
        for column in range(BITS):
            lines.append(cell_ic(f"xarray.xc{row}_{column}", checkerboard_bit(row, column)))

    saved = ["i(varray)"] + [f"i(vcell{index})" for index in range(SINGLE_CELLS)]
    # No rshunt here: 1e12 Ohm on every node would add a picoampere a volt to each cell.
    lines += [f".options {TOLERANCES}", f".tran 10n {SETTLE + QUIET:.10g} 0 {QUIET / 4:.10g} uic",
              ".control", "set filetype=binary", "save " + " ".join(saved), "run", f"write {raw}", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def leakage_figures(vectors):
    """(single-cell currents, array current) in amperes, averaged over the quiet window."""
    window = (SETTLE, SETTLE + QUIET)
    cells = np.array([-measure.average(vectors, f"i(vcell{index})", *window) for index in range(SINGLE_CELLS)])
    return cells, -measure.average(vectors, "i(varray)", *window)


def port_position(netlist, cell, port):
    """Position from 1 of a port of a subcircuit in the netlist that the deck includes. An extracted cell
    need not keep its schematic's port order, so probes read it here."""
    text = Path(netlist).read_text().replace("\n+", " ")
    found = re.findall(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    if len(found) != 1:
        raise measure.MeasureError(f"{netlist} holds {len(found)} definitions of {cell}, not one")
    ports = [word.lower() for word in found[0].split() if "=" not in word]
    if ports.count(port.lower()) != 1:
        raise measure.MeasureError(f"{cell} in {netlist} has no single port {port}")
    return ports.index(port.lower()) + 1


def core_lines(prefix, nets):
    """The retention core opened one level, so each block's supply pin can be probed."""
    return retention.inline(ROOT / "spice" / "baril_retention_core.spice", "baril_retention_core", nets,
                            prefix=prefix)


def blocks_deck(code, load, header, netlist, raw="blocks.raw"):
    """Retention core and the 16 columns in retention, VVSS loaded with the model's array leakage."""
    lines = header_lines(f"BARIL model blocks at code {code}", header, netlist)
    lines += [f".include {retention.STDCELLS}"]
    lines += [f"v{name} {name} 0 {{{level}}}" for name, level in
              (("vdd", "vdd"), ("vddarray", "vdd"), ("vladder", "vladder"), ("vio", "vdd"))]

    # entry in the sequencer's order, from active mode
    edge = stimulus.EDGE
    lines += [f"vreg_src reg_src 0 pwl(0 0 {REG_RISE:.10g} 0 {REG_RISE + edge:.10g} {{vdd}})",
              f"vfoot_src foot_src 0 pwl(0 {{vdd}} {FOOT_FALL:.10g} {{vdd}} {FOOT_FALL + edge:.10g} 0)",
              "xreg_buffer reg_en reg_src vio 0 sg13g2_buf_1", "xfoot_buffer foot_en foot_src vio 0 sg13g2_buf_1",
              ".ic v(foot_en)={vdd} v(reg_en)=0 v(vvss)=0"]
    for bit in range(4):
        lines.append(f"xtrim{bit} trim{bit} vio 0 sg13g2_{'tiehi' if (code >> bit) & 1 else 'tielo'}")
    core = core_lines("xcore_", ["vladder", "trim0", "trim1", "trim2", "trim3", "reg_en", "foot_en", "vvss",
                                 "vddarray", "0"])
    lines += core

    # columns idle with CLK stopped: precharge on, write clock and pulse and sense enable low
    for net in ("pcb", "wp", "dclk", "sae"):
        lines.append(f"x{net}_tie {net} vio 0 sg13g2_tielo")
    for bit in range(BITS):
        lines.append(f"xd{bit}_tie d{bit} vio 0 sg13g2_{'tiehi' if bit % 2 else 'tielo'}")
        lines.append(f"xprecharge{bit} bl{bit} blb{bit} pcb vddarray baril_precharge")
        lines.append(f"xwrite{bit} bl{bit} blb{bit} d{bit} dclk wp vdd 0 baril_write_driver")
        lines.append(f"xsense{bit} bl{bit} blb{bit} sae q{bit} vdd 0 baril_sense_amp")
        lines.append(f"xload{bit} qn{bit} q{bit} vio 0 sg13g2_inv_1")

    # The array's leakage reaches VVSS as a bench load, so the follower sinks what the model predicts.
    lines.append(f"iarray 0 vvss dc {load:.6e}")

    probes = [(f"xcore_x{block}", port_position(netlist, f"baril_{block}", "vddarray"), "vddarray")
              for block in ("vreg", "ladder", "footer")]
    precharge = port_position(netlist, "baril_precharge", "vddarray")
    probes += [(f"xprecharge{bit}", precharge, "vddarray") for bit in range(BITS)]
    for instance, _, port in probes:
        if not any(line.split()[0].lower() == instance for line in core + lines if line.split()):
            raise measure.MeasureError(f"the blocks deck holds no {instance} for its {port} probe")
    lines += [f".probe i({instance},{position})" for instance, position, _ in probes]
    saved = ["v(vvss)", "i(vvladder)"] + [f"{instance}:{port}#branch" for instance, _, port in probes]
    stop = CORE_SETTLE + CORE_QUIET
    lines += [f".options {TOLERANCES}", f".tran 10n {stop:.10g} 0 {CORE_QUIET / 4:.10g} uic",
              ".control", "set filetype=binary", "save " + " ".join(saved), "run", f"write {raw}", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def blocks_figures(vectors, code):
    window = (CORE_SETTLE, CORE_SETTLE + CORE_QUIET)
    vvss = measure.average(vectors, "v(vvss)", *window)
    if abs(vvss - CODE_STEP * code) > VVSS_BAND:
        raise measure.MeasureError(f"VVSS sat at {vvss * 1e3:.1f} mV in the blocks run, over "
                                   f"{VVSS_BAND * 1e3:.0f} mV from code {code}, so its currents say nothing")

    def draw(pattern):
        return sum(measure.average(vectors, name, *window) for name in retention.branch(vectors, pattern))

    return {"bitline_path": draw(retention.probe(r"xprecharge\d+", "vddarray")),
            "follower_bias": draw(retention.probe("xcore_xvreg", "vddarray")),
            "ladder": -measure.average(vectors, "i(vvladder)", *window),
            "selector": draw(retention.probe("xcore_xladder", "vddarray")),
            "footer_driver": draw(retention.probe("xcore_xfooter", "vddarray")),
            "vvss": vvss}


def noise_deck(header, netlist):
    """One column at the start of a read, its bitlines held by the precharge: noise of BL - BLB."""
    lines = header_lines("BARIL bitline noise, an estimate from .noise", header, netlist)
    lines += ["vvdd vdd 0 {vdd}", "vvddarray vddarray 0 {vdd}", "vword wl0 0 {vdd}", "vpcb pcb 0 dc 0 ac 1",
              "vsae sae 0 0", "vdclk dclk 0 0", "vwp wp 0 0", "vd d 0 0"]
    for row in range(BITS):
        wordline = "wl0" if row == 0 else "0"
        lines.append(f"xcell{row} bl blb {wordline} vddarray 0 0 baril_bitcell")
        lines.append(f".nodeset v(xcell{row}.q)={{vdd}} v(xcell{row}.qb)=0")
    lines += ["xprecharge bl blb pcb vddarray baril_precharge", "xwrite bl blb d dclk wp vdd 0 baril_write_driver",
              "xsense bl blb sae q vdd 0 baril_sense_amp",
              ".control", f"noise v(bl,blb) vpcb dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}", "setplot noise2",
              "print onoise_total", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_figure(log):
    found = re.findall(r"(?m)^\s*onoise_total\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise measure.MeasureError("the noise run printed no single onoise_total")
    try:
        value = float(found[0])
    except ValueError as error:
        raise measure.MeasureError(f"bitline noise {found[0]!r} is no number") from error
    if not np.isfinite(value) or value <= 0:
        raise measure.MeasureError(f"bitline noise {found[0]} V is no noise")
    return value


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error\b|timestep too small|singular matrix", log):
        raise measure.MeasureError(f"ngspice failed; see {folder / f'{name}.log'}")
    print(f"{name}_run_s = {time.monotonic() - started:.1f}")
    return log


def nominal_header(header, folder):
    """The model lines that the corner's nominal die was searched with: a mismatch sample's libraries are the
    nominal ones with '_mismatch' added, and the nominal run carries seed 1."""
    nominal = folder / "nominal_header"
    nominal.mkdir(exist_ok=True)
    lines = []
    for line in Path(header).read_text().splitlines():
        if line.startswith(".lib"):
            line = re.sub(r"_mismatch$", "", line.rstrip())
        elif line.startswith(".option"):
            line = re.sub(r"\bseed=\d+", "seed=1", line)
        lines.append(line)
    (nominal / "header.spice").write_text("\n".join(lines) + "\n")
    return nominal / "header.spice", nominal


def die_code(corner, nominal, codes=ROOT / "trim" / "codes.csv"):
    """The corner's nominal code, which must have been found on this netlist and these models. nominal is
    the (header, folder) pair that nominal_header made."""
    code, found_with = trim_search.code_for(codes, corner, "nominal")
    if code is None:
        raise trim_search.TrimError(f"{corner} is a rejected die; no retention code")
    digest = trim_search.fingerprint(retention.retention_sources(*nominal))
    if found_with != digest:
        raise trim_search.TrimError(f"the code for {corner} was found on another netlist or model set "
                                    f"({found_with[:12]}, now {digest[:12]}); run make trim again")
    return code


def bitline_minimum():
    """The smallest bitline differential that the bitline_differential row allows, in volts."""
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row["name"] == "bitline_differential"]
    if len(rows) != 1 or rows[0].get("unit") != "mV" or "min" not in rows[0]:
        raise measure.MeasureError("the limits hold no single bitline_differential row with a minimum in mV")
    return rows[0]["min"] * 1e-3


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    nominal = nominal_header(header, folder)
    code = die_code(corner, nominal)
    print(f"code = {code}")

    # cells and array
    simulate(folder, "leakage", leakage_deck(code, header, netlist))
    cells, array = leakage_figures(measure.read_raw(folder / "leakage.raw"))
    mu, sigma = leakage.fit_lognormal(cells)
    model_mean, model_sigma = leakage.array_leakage(mu, sigma)
    print(f"cell_mu = {mu:.6g}")
    print(f"cell_sigma = {sigma:.6g}")
    print(f"cell_mean_fa = {leakage.lognormal_moments(mu, sigma)[0] * 1e15:.6g}")
    print(f"model_leak_na = {model_mean * 1e9:.6g}")
    print(f"model_leak_sigma_na = {model_sigma * 1e9:.6g}")
    print(f"array_leak_na = {array * 1e9:.6g}")
    print(f"leak_error_pct = {leakage.error_pct(model_mean, array):.4g}")

    # retention failure at this code, from the hold margins at the search's temperature
    margins = hold_failure.read_margins(HOLD_MARGINS)
    print(f"model_retention_fail_log10 = "
          f"{hold_failure.array_failure_log10(*hold_failure.margin_spread(margins, code, SEARCH_TEMP)):.4g}")

    # read error at the smallest differential the specification allows
    noise = noise_figure(simulate(folder, "noise", noise_deck(header, netlist)))
    offset = read_error.read_offset_sigma(OFFSET_TABLE)
    print("# bitline noise and read error: estimate from .noise")
    print(f"bitline_noise_estimate_mv = {noise * 1e3:.4g}")
    print(f"model_read_error_estimate_log10 = {read_error.read_error_log10(bitline_minimum(), offset, noise):.4g}")

    # Retention current from the block terms, on the corner's nominal devices as the retention_current
    # row is judged. Under mismatch samples the follower can sit well off its code or still be starting up
    # after 9 us (see the design notes), and then its supply current is no quiescent figure.
    simulate(folder, "blocks", blocks_deck(code, model_mean, nominal[0], netlist))
    terms = blocks_figures(measure.read_raw(folder / "blocks.raw"), code)
    print(f"blocks_vvss_mv = {terms.pop('vvss') * 1e3:.4g}")
    terms["array"] = model_mean
    for name, value in terms.items():
        print(f"model_{name}_ua = {value * 1e6:.6g}")
    print(f"model_retention_ua = {leakage.retention_current(terms) * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, leakage.ModelError, trim_search.TrimError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
