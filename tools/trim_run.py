#!/usr/bin/env python3
"""make trim: the retention search at one corner, through signoff's trim bench, recorded in trim/codes.csv.

Every code is tried at VDDARRAY = 1.08 V and 125 C, where a cell holds worst and a statically unstable one flips
within the hold, and the code found there serves the die at every supply and temperature."""

import argparse
import csv
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_search  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SEARCH_VDD, SEARCH_TEMP = 1.08, 125


def collect(folder):
    """{(corner, seed): {code: (errors, digest)}} from the trim_point.csv of every run under folder."""
    found = {}
    for path in sorted(Path(folder).rglob("trim_point.csv")):
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        if len(rows) != 1:
            raise trim_search.TrimError(f"{path}: expected one result row")
        row = rows[0]
        points = found.setdefault((row["corner"], row["seed"]), {})
        code = int(row["code"])
        if code in points:
            raise trim_search.TrimError(f"{path}: code {code} was run twice")
        points[code] = (int(row["errors"]), row["netlist_sha256"])
    return found


def record(found, codes, tables):
    tables.mkdir(parents=True, exist_ok=True)
    for (corner, seed), points in sorted(found.items()):
        digests = {digest for _, digest in points.values()}
        if len(digests) != 1:
            raise trim_search.TrimError(f"{corner} seed {seed}: the codes ran on different netlists")
        table = tables / f"{corner}_{seed}.csv"
        with open(table, "w", newline="") as handle:
            handle.write(f"# written by tools/trim_run.py: {corner} seed {seed} at {SEARCH_VDD} V and {SEARCH_TEMP} C\n")
            writer = csv.writer(handle)
            writer.writerow(["code", "result"])
            for code, (errors, _) in sorted(points.items()):
                writer.writerow([code, "pass" if errors == 0 else "fail"])
        code = trim_search.trim_code(trim_search.read_results(table))
        trim_search.write_code(codes, corner, seed, code, digests.pop())
        print(f"{corner} seed {seed}: trim code {trim_search.REJECT if code is None else code}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, help="mismatch samples 1 to N in place of the nominal die")
    parser.add_argument("-j", type=int, default=8)
    args = parser.parse_args()
    out = ROOT / "build" / "trim" / args.corner
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", "signoff/baril.toml", "trim", "--corner", args.corner, "-j", str(args.j), "--out", str(out),
               "--at", "trim_code=" + ",".join(map(str, trim_search.CODES)), "--at", f"vdd={SEARCH_VDD}",
               "--at", f"temp={SEARCH_TEMP}"]
    if args.samples:
        command += ["--samples", str(args.samples)]
    subprocess.run(command, cwd=ROOT, check=False)
    found = collect(out)
    if not found:
        raise SystemExit("trim: no run of the search finished")
    record(found, ROOT / "trim" / "codes.csv", ROOT / "trim" / "tables")


if __name__ == "__main__":
    main()
