#!/usr/bin/env python3
"""make array_fault: types out the planted array fault, tests/faults/array_pulldowns_on_vss.patch."""

import argparse
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import retention  # noqa: E402
import trim_search  # noqa: E402

PATCH = ROOT / "tests" / "faults" / "array_pulldowns_on_vss.patch"
CODES = Path("trim") / "codes.csv"
FILES = ["spice/baril_array.spice", "tools/gen_array.py", str(CODES)]
SLIP = ("WL{r} VDDARRAY VVSS VSS baril_bitcell", "WL{r} VDDARRAY VSS VSS baril_bitcell")
HEADER = """\
Deliberate test bug: the array generator connects the VVSS pin of every bitcell instance to VSS, so
the pull-down sources of all 256 cells of baril_array sit on ground in retention while the single
cells of the model bench still sit on VVSS. The committed array netlist is typed out again from the
patched script. The model_leakage row must fail.

trim/codes.csv keeps every code, and its five nominal rows carry the digests of the patched sources,
because the model bench otherwise stops on a netlist that its code was not found with, which is no
catch. make array_fault types this patch out again, and must be run whenever trim/codes.csv or a
file under spice/ changes.

"""


class FaultError(RuntimeError):
    pass


def nominal_headers(corners, jobs, out):
    """{corner: the nominal model header that the model bench checks its code with}, from one model run a
    corner (sample 1 of the two that the row takes)."""
    shutil.rmtree(out, ignore_errors=True)
    subprocess.run(["signoff", "sim", "signoff/baril.toml", "model", "--corner", ",".join(corners), "--samples", "2",
                    "-j", str(jobs), "--out", str(out)], cwd=ROOT, check=False)
    headers = {}
    for corner in corners:
        header = out / "spec" / "model" / f"{corner}_sample_1" / "nominal_header" / "header.spice"
        if not header.is_file():
            raise FaultError(f"the model run at {corner} wrote no nominal header ({header})")
        headers[corner] = header
    return headers


def digest(header, root):
    with tempfile.TemporaryDirectory() as folder:
        return trim_search.fingerprint(retention.retention_sources(header, Path(folder), root))


def slip(generator):
    text = generator.read_text()
    if text.count(SLIP[0]) != 1:
        raise FaultError(f"{generator.name} holds the bitcell instance line {text.count(SLIP[0])} times, not once")
    generator.write_text(text.replace(*SLIP))


def git_diff(before, after, files):
    """A git-style diff of files from the tree before to the tree after, made in a scratch repository."""
    git = ["git", "-c", "user.name=array_fault", "-c", "user.email=array_fault@localhost", "-c", "core.autocrlf=false"]
    with tempfile.TemporaryDirectory() as folder:
        repository = Path(folder)
        subprocess.run([*git, "init", "-q"], cwd=repository, check=True)
        for name in files:
            (repository / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(before / name, repository / name)
        subprocess.run([*git, "add", "--", *files], cwd=repository, check=True)
        subprocess.run([*git, "commit", "-q", "-m", "before"], cwd=repository, check=True)
        for name in files:
            shutil.copyfile(after / name, repository / name)
        # bytes, because trim/codes.csv ends its rows in CR LF and text mode would drop the CR
        return subprocess.run([*git, "diff", "--", *files], cwd=repository, check=True,
                              capture_output=True).stdout.decode()


def patched_tree(copy, headers):
    """Make the slip in copy, type out its array and give its nominal codes the patched digests."""
    codes = trim_search.read_codes(copy / CODES)

    # The headers must reproduce the committed digests, or the patched ones mean nothing
    for corner, header in headers.items():
        if digest(header, copy) != codes[corner, "nominal"][1]:
            raise FaultError(f"the code for {corner} was not found on these sources; run make trim first")

    slip(copy / "tools" / "gen_array.py")
    subprocess.run([sys.executable, str(copy / "tools" / "gen_array.py")], check=True)
    for corner, header in headers.items():
        trim_search.write_code(copy / CODES, corner, None, codes[corner, "nominal"][0], digest(header, copy))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=5)
    args = parser.parse_args()
    corners = sorted(corner for corner, seed in trim_search.read_codes(ROOT / CODES) if seed == "nominal")
    try:
        headers = nominal_headers(corners, args.j, ROOT / "build" / "array_fault")
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder)
            for name in ("spice", "tools", "trim", "benches"):
                shutil.copytree(ROOT / name, copy / name)
            shutil.copytree(ROOT / Path(retention.SEQUENCER).parent, copy / Path(retention.SEQUENCER).parent)
            patched_tree(copy, headers)
            text = git_diff(ROOT, copy, FILES)
    except (FaultError, trim_search.TrimError, subprocess.CalledProcessError) as error:
        raise SystemExit(f"array_fault: {error}")
    PATCH.write_text(HEADER + text)
    print(f"wrote {PATCH.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
