#!/usr/bin/env python3
"""Forced-seed case (design review R5): the trim search on a copy of the tree with one forced weak cell must
keep a code below the nominal die's. CI does not run it, because it costs a full search."""

import argparse
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_run  # noqa: E402
import trim_search  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "forced_seed"
PATCH = CASE / "weak_cell.patch"
FORCED_LINE = "XC6_9 BL9 BLB9 WL6 VDDARRAY VVSS VSS baril_bitcell_forced"
LEFT_OUT = {".git", "build/sim", "build/trim"}
CORNER = "typical"


class CaseError(RuntimeError):
    pass


def copy_tree(work):
    """A copy of the project without its git store and earlier simulation and trim runs."""
    def ignore(folder, names):
        relative = Path(folder).relative_to(ROOT)
        return [name for name in names if (relative / name).as_posix() in LEFT_OUT]
    shutil.copytree(ROOT, work, ignore=ignore, symlinks=True)


def apply_patch(work, patch=PATCH):
    if not Path(patch).is_file():
        raise CaseError(f"{patch}: no patch")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=work,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise CaseError(f"the patch did not apply:\n{done.stdout}{done.stderr}")
    lines = (Path(work) / "spice" / "baril_array.spice").read_text().splitlines()
    if lines.count(FORCED_LINE) != 1:
        raise CaseError("the patched array does not place exactly one forced cell at XC6_9")


def search(work, cores, out):
    command = ["signoff", "sim", "signoff/baril.toml", "trim_search", "--corner", CORNER, "-j", str(cores),
               "--out", str(out), "--at", "trim_code=" + ",".join(map(str, trim_search.CODES)),
               "--at", "pattern=0,1", "--at", f"vdd={trim_run.SEARCH_VDD}", "--at", f"temp={trim_run.SEARCH_TEMP}"]
    # a failed run shows up as a missing code and pattern below, so the exit status is not needed here
    subprocess.run(command, cwd=work, check=False)


def recorded_code(folder):
    """(trim code or None for a rejected die, first failing code or None, table rows) from the trim_point.csv
    files of one search, read exactly as make trim reads them."""
    found = trim_run.collect(folder)
    if not found:
        raise trim_search.TrimError(f"{folder}: no finished run of the search")
    if list(found) != [(CORNER, "nominal")]:
        raise trim_search.TrimError(f"{folder}: expected the nominal {CORNER} die alone, found {sorted(found)}")
    rows, _ = trim_run.table(found[CORNER, "nominal"])
    results = {code: passed for code, passed, *_ in rows}
    return trim_search.trim_code(results), trim_search.first_failure(results), rows


def verdict(code):
    """None when the case passes, else the reason it fails."""
    if code is None:
        return "the search rejected the die, where it should keep a code below the nominal die's"
    if code >= trim_search.NO_FAILURE_CODE:
        return f"the search kept code {code}, not below the nominal die's {trim_search.NO_FAILURE_CODE}"
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--work", help="folder for the patched copy (must not exist); a new one under /tmp if left out")
    args = parser.parse_args()
    work = Path(args.work) if args.work else Path(tempfile.mkdtemp(prefix="forced_seed_")) / "tree"
    if work.exists():
        raise SystemExit(f"forced_seed: {work} exists already")
    started = time.time()
    try:
        copy_tree(work)
        apply_patch(work)
        out = work / "build" / "sim" / "forced_seed"
        search(work, args.j, out)
        code, failed, rows = recorded_code(out)
    except (CaseError, trim_search.TrimError) as error:
        print(f"forced_seed: FAIL: {error} (copy in {work})", file=sys.stderr)
        return 1
    for number, passed, *errors in rows:
        print(f"code {number:2d}: {'pass' if passed else 'fail'} (errors {errors[0]} checkerboard, {errors[1]} inverse)")
    reason = verdict(code)
    print(f"forced_seed: first failing code {failed}, trim code {trim_search.REJECT if code is None else code}, "
          f"{time.time() - started:.0f} s, copy in {work}")
    if reason:
        print(f"forced_seed: FAIL: {reason}", file=sys.stderr)
        return 1
    print("forced_seed: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
