#!/usr/bin/env python3
"""make trim: the retention search at one corner, a whole-macro check at the highest passing code, and the
result recorded in trim/codes.csv.

Every code is tried on the retention path alone at VDDARRAY = 1.08 V and 125 C, where a cell holds worst and a
statically unstable one flips within the hold, and the code found there serves the die at every supply and
temperature. The whole macro is then written, held and read back once at the highest passing code, and the
die is recorded only when that run agrees with the search table."""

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
PATTERNS = ("checkerboard", "inverse")
POINT_HEADER = ["corner", "seed", "code", "pattern", "errors", "netlist_sha256"]
CHECK_HEADER = ["corner", "seed", "code", "errors", "netlist_sha256"]
NOT_RUN = "none"


def rows_of(path, header):
    with open(path, newline="") as handle:
        rows = list(csv.reader(line for line in handle if not line.startswith("#")))
    if not rows or rows[0] != header:
        raise trim_search.TrimError(f"{path}: the first row must be {','.join(header)}")
    if len(rows) != 2 or len(rows[1]) != len(header):
        raise trim_search.TrimError(f"{path}: expected one result row of {len(header)} fields")
    return dict(zip(header, (cell.strip() for cell in rows[1])))


def count(text, path):
    if not text.isdigit():
        raise trim_search.TrimError(f"{path}: {text!r} is not a count")
    return int(text)


def collect(folder):
    """{(corner, seed): {code: {pattern: (errors, digest)}}} from the trim_point.csv of every search run."""
    found = {}
    for path in sorted(Path(folder).rglob("trim_point.csv")):
        row = rows_of(path, POINT_HEADER)
        code = count(row["code"], path)
        if row["pattern"] not in PATTERNS:
            raise trim_search.TrimError(f"{path}: pattern {row['pattern']!r}")
        runs = found.setdefault((row["corner"], row["seed"]), {}).setdefault(code, {})
        if row["pattern"] in runs:
            raise trim_search.TrimError(f"{path}: code {code} was run twice with the {row['pattern']}")
        runs[row["pattern"]] = (count(row["errors"], path), row["netlist_sha256"])
    return found


def table(points):
    """[(code, passed, checkerboard errors, inverse errors)] and the digest; every code and pattern must be there."""
    missing = [f"{code} {pattern}" for code in trim_search.CODES for pattern in PATTERNS
               if pattern not in points.get(code, {})]
    if missing:
        raise trim_search.TrimError(f"no finished run for code and pattern {', '.join(missing)}")
    digests = {digest for runs in points.values() for _, digest in runs.values()}
    if len(digests) != 1:
        raise trim_search.TrimError("the codes ran on different netlists")
    rows = []
    for code in trim_search.CODES:
        errors = [points[code][pattern][0] for pattern in PATTERNS]
        rows.append((code, not any(errors), *errors))
    return rows, digests.pop()


def write_table(path, corner, seed, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by tools/trim_run.py: retention path, {corner} seed {seed}, "
                     f"{SEARCH_VDD} V and {SEARCH_TEMP} C\n")
        writer = csv.writer(handle)
        writer.writerow(trim_search.TABLE_HEADER)
        for code, passed, *errors in rows:
            writer.writerow([code, "pass" if passed else "fail", *errors])


def search_tables(found, folder):
    """Write the search table of every die whose runs judged every code and pattern, and return them with the
    reasons of the dies that have none. Such a die's old table is removed, so that its check finds nothing to
    run on, and the other dies are still checked and recorded."""
    tables, unjudged = {}, []
    for (corner, seed), points in sorted(found.items()):
        path = folder / f"{corner}_{seed}.csv"
        try:
            rows, digest = table(points)
        except trim_search.TrimError as error:
            unjudged.append(f"{corner} seed {seed}: {error}")
            path.unlink(missing_ok=True)
            continue
        write_table(path, corner, seed, rows)
        tables[corner, seed] = (path, digest)
    return tables, unjudged


def read_check(path):
    """(code or None, errors or None, digest) from one check_point.csv; 'none' marks a die with no passing code."""
    row = rows_of(path, CHECK_HEADER)
    code = None if row["code"] == NOT_RUN else count(row["code"], path)
    errors = None if row["errors"] == NOT_RUN else count(row["errors"], path)
    if (code is None) != (errors is None):
        raise trim_search.TrimError(f"{path}: a check with a code has errors, and one without has none")
    return code, errors, row["netlist_sha256"]


def collect_checks(folder):
    found = {}
    for path in sorted(Path(folder).rglob("check_point.csv")):
        row = rows_of(path, CHECK_HEADER)
        key = (row["corner"], row["seed"])
        if key in found:
            raise trim_search.TrimError(f"{path}: {key[0]} seed {key[1]} was checked twice")
        found[key] = read_check(path)
    return found


def disagreement(results, digest, check):
    """Why the whole-macro check disagrees with the search table, or None when it agrees."""
    wanted = trim_search.check_code(results)
    if check is None:
        return "the whole-macro check did not finish"
    code, errors, found_with = check
    if found_with != digest:
        return "the check ran on another netlist or model set than the search"
    if code != wanted:
        return f"the check ran at code {code}, the table's highest passing code is {wanted}"
    if errors:
        return f"the whole macro lost {errors} bits at code {code}, where the search passed"
    return None


def record(tables, checks, codes, folder):
    """Write each die's check file; add its trim code to codes.csv only where the check agrees.
    tables maps (corner, seed) to the search table and the digest of the search runs."""
    faults = []
    folder.mkdir(parents=True, exist_ok=True)
    for (corner, seed), (path, digest) in sorted(tables.items()):
        results = trim_search.read_results(path)
        check = checks.get((corner, seed))
        reason = disagreement(results, digest, check)
        with open(folder / f"{corner}_{seed}.csv", "w", newline="") as handle:
            handle.write(f"# written by tools/trim_run.py: whole macro at {SEARCH_VDD} V and {SEARCH_TEMP} C\n")
            writer = csv.writer(handle)
            writer.writerow(["corner", "seed", "check_code", "errors", "verdict"])
            code, errors = (check or (None, None))[:2]
            writer.writerow([corner, seed, NOT_RUN if code is None else code, NOT_RUN if errors is None else errors,
                             "agrees" if reason is None else "disagrees: " + reason])
        if reason:
            faults.append(f"{corner} seed {seed}: {reason}")
            continue
        code = trim_search.trim_code(results)
        trim_search.write_code(codes, corner, seed, code, digest)
        print(f"{corner} seed {seed}: trim code {trim_search.REJECT if code is None else code}")
    if faults:
        raise trim_search.TrimError("search and whole macro disagree, a design or bench fault: " + "; ".join(faults))


def signoff(bench, corner, samples, cores, out, *at):
    command = ["signoff", "sim", "signoff/baril.toml", bench, "--corner", corner, "-j", str(cores), "--out", str(out),
               "--at", f"vdd={SEARCH_VDD}", "--at", f"temp={SEARCH_TEMP}"]
    for item in at:
        command += ["--at", item]
    if samples:
        command += ["--samples", str(samples)]
    shutil.rmtree(out, ignore_errors=True)
    subprocess.run(command, cwd=ROOT, check=False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, help="mismatch samples 1 to N in place of the nominal die")
    parser.add_argument("-j", type=int, default=3)
    args = parser.parse_args()
    # one folder a die set, so that several corners can be trimmed at once
    out = ROOT / "build" / "trim" / (args.corner + (f"_samples_{args.samples}" if args.samples else ""))

    signoff("trim_search", args.corner, args.samples, args.j, out / "search",
            "trim_code=" + ",".join(map(str, trim_search.CODES)), "pattern=0,1")
    found = collect(out / "search")
    if not found:
        raise SystemExit("trim: no run of the search finished")
    tables, unjudged = search_tables(found, ROOT / "trim" / "tables")
    if not tables:
        raise SystemExit("trim: no die has a whole search table: " + "; ".join(unjudged))

    # The check bench reads each die's code from the table just written.
    signoff("trim", args.corner, args.samples, args.j, out / "check")
    try:
        record(tables, collect_checks(out / "check"), ROOT / "trim" / "codes.csv", ROOT / "trim" / "checks")
    except trim_search.TrimError as error:
        raise SystemExit(f"trim: {error}")
    if unjudged:
        raise SystemExit("trim: no code for " + "; ".join(unjudged))


if __name__ == "__main__":
    main()
