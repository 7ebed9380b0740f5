#!/usr/bin/env python3
"""Retention trim search: the code kept for a die from its pass/fail table, and trim/codes.csv."""

import argparse
import csv
import fcntl
import hashlib
import io
import sys
from pathlib import Path

CODES = range(16)
NO_FAILURE_CODE = 13
MARGIN = 3  # highest passing code minus two, so first failing code minus three
# Below C_MIN the fast corner's retention current misses its 3 uA limit with VDD switched off, the worst
# retention condition the datasheet allows, so such a die is rejected. It is c_min of the recorded sweep in
# tables/retention_code_fast.csv (make retention_sweep CORNER=fast), and a test holds the two equal.
C_MIN = 1
RESULTS = {"pass": True, "fail": False}
TABLE_HEADER = ["code", "result", "checkerboard_errors", "inverse_errors"]
CODES_HEADER = ["corner", "seed", "code", "netlist_sha256"]
REJECT = "reject"


class TrimError(ValueError):
    pass


def read_results(path):
    """{code: passed} from a CSV of code,result rows, optionally with the errors of each pattern beside the result;
    anything missing, repeated, garbled or inconsistent raises TrimError."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no pass/fail table")
    results = {}
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    header = [cell.strip() for cell in rows[0]] if rows else []
    if header not in (TABLE_HEADER[:2], TABLE_HEADER):
        raise TrimError(f"{path}: the first row must be '{','.join(TABLE_HEADER[:2])}' or '{','.join(TABLE_HEADER)}'")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise TrimError(f"{path}:{number}: expected {len(header)} fields, got {row}")
        text, result = row[0].strip(), row[1].strip().lower()
        if not text.isdigit() or int(text) not in CODES:
            raise TrimError(f"{path}:{number}: code {text!r} is not 0 to 15")
        if result not in RESULTS:
            raise TrimError(f"{path}:{number}: result {result!r} is neither pass nor fail")
        if int(text) in results:
            raise TrimError(f"{path}:{number}: code {text} is listed twice")
        errors = [cell.strip() for cell in row[2:]]
        if any(not cell.isdigit() for cell in errors):
            raise TrimError(f"{path}:{number}: pattern errors {errors} are not counts")
        if errors and RESULTS[result] != all(int(cell) == 0 for cell in errors):
            raise TrimError(f"{path}:{number}: result {result} disagrees with the pattern errors {errors}")
        results[int(text)] = RESULTS[result]
    if not results:
        raise TrimError(f"{path}: the table has no results")
    return results


def first_failure(results):
    """The lowest failing code, or None; every code up to the last one listed must have been tried."""
    ordered = sorted(results)
    for expected, code in zip(CODES, ordered):
        if code != expected:
            raise TrimError(f"code {expected} was never tried, but code {code} was")
    failed = next((code for code in ordered if not results[code]), None)
    if failed is None and len(ordered) != len(CODES):
        raise TrimError(f"the search stopped at code {ordered[-1]} without a failure")
    return failed


def trim_code(results):
    """The kept code, or None for a rejected die. The table is read in code order, whatever order it came in."""
    failed = first_failure(results)
    if failed is None:
        return NO_FAILURE_CODE
    kept = failed - MARGIN
    return kept if kept >= C_MIN else None


def check_code(results):
    """The highest passing code below the first failure (15 when none fails), where the whole macro is run once
    to confirm the table; None when code 0 already fails."""
    failed = first_failure(results)
    if failed is None:
        return CODES[-1]
    return failed - 1 if failed > 0 else None


def fingerprint(paths):
    """SHA-256 over the netlist and model files that a code was found with, taken in order of file name, so
    that the folder a project or a run sits in does not change it. Two files of one name raise."""
    files = {}
    for path in map(Path, paths):
        if path.name in files:
            raise TrimError(f"two files named {path.name} in one digest: {files[path.name]} and {path}")
        files[path.name] = path
    digest = hashlib.sha256()
    for name, path in sorted(files.items()):
        digest.update(name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def read_codes(path):
    """{(corner, seed): (code or None, sha256)} from trim/codes.csv; a missing, repeated or garbled row raises."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no codes file")
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    if not rows or rows[0] != CODES_HEADER:
        raise TrimError(f"{path}: the first row must be {','.join(CODES_HEADER)}")
    codes = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(CODES_HEADER):
            raise TrimError(f"{path}:{number}: expected {len(CODES_HEADER)} fields, got {row}")
        corner, seed, code, digest = (cell.strip() for cell in row)
        if not corner or not (seed == "nominal" or seed.isdigit()):
            raise TrimError(f"{path}:{number}: corner {corner!r} and seed {seed!r} (a number or 'nominal')")
        if code != REJECT and not (code.isdigit() and int(code) in CODES):
            raise TrimError(f"{path}:{number}: code {code!r} is neither 0 to 15 nor {REJECT}")
        if len(digest) != 64 or any(char not in "0123456789abcdef" for char in digest):
            raise TrimError(f"{path}:{number}: {digest!r} is no SHA-256")
        if (corner, seed) in codes:
            raise TrimError(f"{path}:{number}: {corner} seed {seed} is listed twice")
        codes[corner, seed] = (None if code == REJECT else int(code), digest)
    return codes


def code_for(path, corner, seed):
    codes = read_codes(path)
    key = (corner, str(seed) if seed not in (None, "") else "nominal")
    if key not in codes:
        raise TrimError(f"{path}: no row for {key[0]} seed {key[1]}")
    return codes[key]


def write_code(path, corner, seed, code, digest):
    """Add or replace one row of trim/codes.csv, keeping the rows sorted."""
    path = Path(path)
    # a lock beside the file, since make trim may run at several corners at once
    with open(path.with_name(path.name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        codes = read_codes(path) if path.is_file() else {}
        codes[corner, str(seed) if seed not in (None, "") else "nominal"] = (code, digest)
        text = io.StringIO()
        text.write("# written by tools/trim_search.py from the retention search; do not edit\n")
        writer = csv.writer(text, lineterminator="\r\n")
        writer.writerow(CODES_HEADER)
        for (corner_name, seed_name), (value, hash_text) in sorted(codes.items()):
            writer.writerow([corner_name, seed_name, REJECT if value is None else value, hash_text])
        path.write_bytes(text.getvalue().encode())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="CSV of code,result rows")
    args = parser.parse_args()
    try:
        code = trim_code(read_results(args.table))
    except TrimError as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {REJECT if code is None else code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
