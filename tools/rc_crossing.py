#!/usr/bin/env python3
"""Regulator or startup bench with the resistor and capacitor corners set opposite to the MOS corner."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = "ihp-sg13g2"

# each corner's own supply and temperature, and the R and C sections that oppose its MOS corner
CORNERS = {"fast": (1.32, 125, "wcs"), "slow": (1.08, -40, "bcs")}

# (figure, low, high, judged); ladder_current is specified at typical only, so it is printed, not judged
FIGURES = {
    "regulator": [("vvss_error_mv", None, 15, True), ("ladder_ua", 0.36, 0.44, False)],
    "startup": [("settle_us", None, 5, True), ("overshoot_mv", None, 40, True)],
}

LIB_LINE = re.compile(r"(?im)^(\.lib\s+\S*corner(RES|CAP)\.lib\s+)(res|cap)_(typ|bcs|wcs)(_mismatch)?[ \t]*$")
LOG_ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|failed!|timestep too small|missed its event|"
                       r"unable to open input file|simulation\(s\) aborted")


class CrossingError(RuntimeError):
    pass


def swap_sections(deck, section):
    """The deck with its RES and CAP .lib lines moved to section (bcs or wcs); nothing else changes."""
    if section not in ("bcs", "wcs", "typ"):
        raise CrossingError(f"no resistor or capacitor section {section!r}")
    found = {match[2].upper() for match in LIB_LINE.finditer(deck)}
    if found != {"RES", "CAP"}:
        missing = sorted({"RES", "CAP"} - found)
        raise CrossingError(f"the deck loads no {' or '.join(missing)} corner section")
    if len(LIB_LINE.findall(deck)) != 2:
        raise CrossingError("the deck loads a RES or CAP corner section twice")
    return LIB_LINE.sub(lambda match: f"{match[1]}{match[3]}_{section}{match[5] or ''}", deck)


def figures(log, bench):
    """{figure: value} from a run log; an error line, a missed event or a missing or repeated figure raises."""
    bad = [line.strip() for line in log.split("\n") if LOG_ERROR.search(line)]
    if bad:
        raise CrossingError("the run failed: " + "; ".join(bad[:3]))
    found = {}
    for name, *_ in FIGURES[bench]:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log)
        if len(values) != 1:
            raise CrossingError(f"{name} is printed {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise CrossingError(f"{name} = {values[0]!r} is not a number") from None
    return found


def verdicts(found, bench):
    """[(line, missed)] for the bench's figures against their limits."""
    lines = []
    for name, low, high, judged in FIGURES[bench]:
        value = found[name]
        missed = (low is not None and value < low) or (high is not None and value > high)
        limit = (f"{low} to {high}" if low is not None else f"at most {high}")
        verdict = ("missed" if missed else "met") if judged else "not judged, typical only"
        lines.append((f"{name} = {value:g} ({limit}: {verdict})", missed and judged))
    return lines


def spiceinit():
    """The kit's start-up file, with one thread a run."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise CrossingError(f"{path}: no start-up file in the kit")
    return path.read_text().rstrip("\n") + "\nset num_threads=1\n"


def run_folder(out, bench):
    folders = [path.parent for path in (out / "spec" / bench).glob("*/run.sp")]
    if len(folders) != 1:
        raise CrossingError(f"{out}: expected one {bench} run, found {len(folders)}")
    return folders[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's own")
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's own")
    parser.add_argument("--out", type=Path, help="default build/rc_crossing/BENCH_CORNER_VDD_TEMP")
    args = parser.parse_args()

    vdd, temp, section = CORNERS[args.corner]
    vdd = args.vdd if args.vdd is not None else vdd
    temp = args.temp if args.temp is not None else temp
    out = (args.out or ROOT / "build" / "rc_crossing" / f"{args.bench}_{args.corner}_{vdd:g}_{temp:g}").resolve()
    try:
        # The bench at the MOS corner's own R and C, which also writes the deck. vdd and temp are always
        # given, so that the rows' own sweeps collapse to the one point.
        shutil.rmtree(out, ignore_errors=True)
        command = ["signoff", "sim", "signoff/baril.toml", args.bench, "--corner", args.corner, "-j", "1",
                   "--at", f"vdd={vdd:g}", "--at", f"temp={temp:g}", "--out", str(out / "signoff")]
        print(" ".join(command), flush=True)
        subprocess.run(command, cwd=ROOT, check=False)
        source = run_folder(out / "signoff", args.bench)

        # the same deck with R and C opposite
        copy = out / "opposite"
        shutil.copytree(source, copy, ignore=shutil.ignore_patterns("run.log*"))
        (copy / ".spiceinit").write_text(spiceinit())
        (copy / "run.sp").write_text(swap_sections((copy / "run.sp").read_text(), section))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=copy, capture_output=True, text=True,
                              env={**os.environ, "PDK": PDK})
        log = done.stdout + done.stderr
        (copy / "run.log").write_text(log)
        if done.returncode != 0:
            raise CrossingError(f"ngspice exited with {done.returncode}; see {copy / 'run.log'}")

        print(f"{args.bench}, {args.corner} at {vdd:g} V and {temp:g} C, res and cap {section}:")
        missed = False
        for line, miss in verdicts(figures(log, args.bench), args.bench):
            print("  " + line)
            missed |= miss
    except CrossingError as error:
        print(f"rc_crossing: {error}", file=sys.stderr)
        return 2
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
