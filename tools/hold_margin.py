#!/usr/bin/env python3
"""Hold margin of one bitcell against VVSS at 1.08 V: butterfly curves of its two halves with the loop broken,
at the typical corner, nominal and mismatch seeds 1 to 5, hot and cold. Writes tools/hold_margin.csv."""

import argparse
import csv
import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.08
CODES = range(16)
CODE_STEP = 0.04
SEEDS = [None, 1, 2, 3, 4, 5]
TEMPS = [125, -40]
SWEEP_STEP = 2e-3
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OUT = ROOT / "tools" / "hold_margin.csv"


class MarginError(ValueError):
    pass


def half_cells():
    """The bitcell's devices at the top level with both inverter inputs on node vin, so that q and qb give the
    transfer curve of each half with the loop broken. The access devices stay off on precharged bitlines."""
    text = (ROOT / "spice" / "baril_bitcell.spice").read_text().replace("\n+", " ")
    body = re.search(r"(?ims)^\.subckt\s+baril_bitcell\s+(.*?)\n(.*?)^\.ends", text)
    if not body:
        raise MarginError("spice/baril_bitcell.spice holds no baril_bitcell")
    ports = [port.lower() for port in body[1].split()]
    wiring = dict(zip(ports, ["vddarray", "vddarray", "0", "vddarray", "vvss", "0"]))
    lines = []
    for line in body[2].split("\n"):
        words = line.split(" $", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        drain, gate, source, bulk = (word.lower() for word in words[1:5])
        if gate in ("q", "qb"):
            gate = "vin"
        nets = [wiring.get(net, net) for net in (drain, gate, source, bulk)]
        lines.append(" ".join([words[0], *nets, *words[5:]]))
    if sum("vin" in line.split()[2] for line in lines) != 4:
        raise MarginError("expected four inverter devices with their gates on q or qb")
    return lines


def deck(seed, temp, folder):
    process = "mos_tt_mismatch" if seed else "mos_tt"
    lines = [f"* bitcell hold margin, {'seed ' + str(seed) if seed else 'nominal'}, {temp} C",
             f".lib {MODELS}/cornerMOSlv.lib {process}",
             f".option seed={seed or 1}", f".temp {temp}",
             f"vvddarray vddarray 0 {VDD}", "vvss vvss 0 0", "vin vin 0 0", *half_cells(), ".control"]
    for code in CODES:
        lines += [f"alter vvss dc = {CODE_STEP * code:.4f}", f"dc vin 0 {VDD} {SWEEP_STEP}",
                  f"wrdata {folder}/code{code}.txt v(q) v(qb)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_curves(path):
    """(vin, q, qb) from one wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no sweep written")
    try:
        table = np.loadtxt(path)
    except ValueError as error:
        raise MarginError(f"{path}: garbled sweep") from error
    if table.ndim != 2 or table.shape[1] != 4 or table.shape[0] < 10:
        raise MarginError(f"{path}: expected columns vin, q, vin, qb")
    if not np.allclose(table[:, 0], table[:, 2]):
        raise MarginError(f"{path}: the two curves are on different sweeps")
    return table[:, 0], table[:, 1], table[:, 3]


def margin(vin, first, second):
    """Hold margin in volts: side of the largest square in the smaller lobe of the butterfly made by first(vin)
    and the mirror of second(vin). It is zero or below when one lobe has closed and the cell has one state."""
    vin, first, second = (np.asarray(values, dtype=float) for values in (vin, first, second))
    if not (vin.shape == first.shape == second.shape) or vin.size < 2 or np.any(np.diff(vin) <= 0):
        raise MarginError("the curves need one increasing sweep")
    # 45-degree axes: u along the diagonal, w across it
    one_u, one_w = (vin - first) / np.sqrt(2), (vin + first) / np.sqrt(2)
    two_u, two_w = (second - vin) / np.sqrt(2), (second + vin) / np.sqrt(2)
    order_one, order_two = np.argsort(one_u), np.argsort(two_u)
    low, high = max(one_u.min(), two_u.min()), min(one_u.max(), two_u.max())
    grid = np.linspace(low, high, 4001)
    difference = (np.interp(grid, one_u[order_one], one_w[order_one])
                  - np.interp(grid, two_u[order_two], two_w[order_two]))
    return float(min(difference.max(), -difference.min()) / np.sqrt(2))


def run(seed, temp, scratch):
    folder = Path(scratch) / f"{'nominal' if seed is None else seed}_{temp}"
    folder.mkdir(parents=True)
    (folder / "margin.sp").write_text(deck(seed, temp, folder))
    # ngspice reads .spiceinit from the run folder; the PSP models come through OSDI
    osdi = sorted((MODELS.parent / "osdi").glob("*.osdi"))
    if not osdi:
        raise MarginError(f"no OSDI models under {MODELS.parent / 'osdi'}")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    done = subprocess.run(["ngspice", "-b", "margin.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "margin.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b", done.stdout + done.stderr):
        raise MarginError(f"ngspice failed; see {folder / 'margin.log'}")
    rows = []
    for code in CODES:
        vin, q, qb = read_curves(folder / f"code{code}.txt")
        rows.append(("nominal" if seed is None else seed, temp, code, round(CODE_STEP * code, 3),
                     round(margin(vin, q, qb) * 1e3, 1)))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args()
    with tempfile.TemporaryDirectory(prefix="hold_margin_") as scratch, ThreadPoolExecutor(args.j) as pool:
        jobs = [pool.submit(run, seed, temp, scratch) for seed in SEEDS for temp in TEMPS]
        rows = [row for job in jobs for row in job.result()]
    with open(args.out, "w", newline="") as handle:
        handle.write(f"# written by tools/hold_margin.py: one bitcell in hold at VDDARRAY = {VDD} V, typical corner\n")
        writer = csv.writer(handle)
        writer.writerow(["seed", "temp_c", "code", "vvss_v", "hold_margin_mv"])
        writer.writerows(rows)
    for seed in SEEDS:
        for temp in TEMPS:
            found = [row[4] for row in rows if row[0] == ("nominal" if seed is None else seed) and row[1] == temp]
            print(f"{'nominal' if seed is None else 'seed ' + str(seed)}, {temp} C: {found[0]:.1f} mV at code 0, "
                  f"{found[-1]:.1f} mV at code 15")


if __name__ == "__main__":
    main()
