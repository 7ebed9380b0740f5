import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import forced_seed  # noqa: E402
import trim_search  # noqa: E402

HEADER = "corner,seed,code,pattern,errors,netlist_sha256"
DIGEST = "ab" * 32


def write_points(folder, failing=(), skip=(), corner="typical"):
    """One trim_point.csv a code and pattern, as the search bench writes them; failing holds (code, pattern)."""
    for code in trim_search.CODES:
        for pattern in ("checkerboard", "inverse"):
            if (code, pattern) in skip:
                continue
            run = folder / f"{corner}_{code}_{pattern}"
            run.mkdir(parents=True)
            errors = 1 if (code, pattern) in failing else 0
            (run / "trim_point.csv").write_text(f"{HEADER}\n{corner},nominal,{code},{pattern},{errors},{DIGEST}\n")


def test_first_failure_at_eight_keeps_five(tmp_path):
    write_points(tmp_path, failing={(code, "inverse") for code in range(8, 16)})
    code, failed, rows = forced_seed.recorded_code(tmp_path)
    assert (code, failed) == (5, 8)
    assert rows[8] == (8, False, 0, 1)
    assert forced_seed.verdict(code) is None


def test_failure_on_the_other_pattern_counts_too(tmp_path):
    write_points(tmp_path, failing={(10, "checkerboard")})
    assert forced_seed.recorded_code(tmp_path)[:2] == (7, 10)


def test_no_failure_keeps_thirteen_and_fails_the_case(tmp_path):
    write_points(tmp_path)
    code, failed, _ = forced_seed.recorded_code(tmp_path)
    assert (code, failed) == (13, None)
    assert "not below" in forced_seed.verdict(code)


def test_rejected_die_fails_the_case(tmp_path):
    write_points(tmp_path, failing={(2, "inverse")})
    code, _, _ = forced_seed.recorded_code(tmp_path)
    assert code is None
    assert "rejected" in forced_seed.verdict(code)


def test_run_that_did_not_finish_fails(tmp_path):
    write_points(tmp_path, failing={(code, "inverse") for code in range(8, 16)}, skip={(14, "inverse")})
    with pytest.raises(trim_search.TrimError, match="14 inverse"):
        forced_seed.recorded_code(tmp_path)


def test_empty_search_fails(tmp_path):
    with pytest.raises(trim_search.TrimError, match="no finished run"):
        forced_seed.recorded_code(tmp_path)


def test_garbled_point_fails(tmp_path):
    write_points(tmp_path)
    next(tmp_path.rglob("trim_point.csv")).write_text(f"{HEADER}\ntypical,nominal,3,inverse,many,{DIGEST}\n")
    with pytest.raises(trim_search.TrimError, match="not a count"):
        forced_seed.recorded_code(tmp_path)


def test_other_die_fails(tmp_path):
    write_points(tmp_path, corner="slow")
    with pytest.raises(trim_search.TrimError, match="nominal typical die alone"):
        forced_seed.recorded_code(tmp_path)


def test_patch_says_what_it_is_and_forces_one_cell(tmp_path):
    first = forced_seed.PATCH.read_text().splitlines()[0]
    assert first.startswith("Deliberate test case") and "mismatch draw" in first
    (tmp_path / "spice").mkdir()
    shutil.copy(ROOT / "spice" / "baril_array.spice", tmp_path / "spice")
    forced_seed.apply_patch(tmp_path)
    patched = (tmp_path / "spice" / "baril_array.spice").read_text()
    cells = [line.split()[-1] for line in patched.splitlines() if line.startswith("XC")]
    assert cells.count("baril_bitcell_forced") == 1 and cells.count("baril_bitcell") == 255
    assert forced_seed.FORCED_LINE in patched.splitlines()


def test_patch_that_does_not_apply_fails(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "baril_array.spice").write_text("* an array of other cells\n.end\n")
    with pytest.raises(forced_seed.CaseError, match="did not apply"):
        forced_seed.apply_patch(tmp_path)


def test_missing_patch_fails(tmp_path):
    with pytest.raises(forced_seed.CaseError, match="no patch"):
        forced_seed.apply_patch(tmp_path, tmp_path / "missing.patch")


def test_patch_tool_is_there():
    assert subprocess.run(["patch", "--version"], capture_output=True).returncode == 0


def test_long_hold_moves_only_the_wake(monkeypatch):
    sys.path.insert(0, str(ROOT / "tests" / "cases" / "forced_seed"))
    import long_hold
    search = long_hold.retention_search
    monkeypatch.setattr(search, "WAKE", search.WAKE)
    monkeypatch.setattr(search, "STOP", search.STOP)
    wake, stop = search.WAKE, search.STOP
    long_hold.stretch(2e-6)
    assert (search.WAKE, search.STOP) == pytest.approx((wake, stop), abs=1e-15)
    long_hold.stretch(100e-6)
    assert search.WAKE - wake == pytest.approx(98e-6, rel=1e-9)
    assert search.STOP - search.WAKE == pytest.approx(stop - wake, rel=1e-9)
    assert "0.00010529" in search.deck(9, True, Path("header.spice"), Path("cells.spice"))


def test_long_hold_needs_a_positive_hold():
    sys.path.insert(0, str(ROOT / "tests" / "cases" / "forced_seed"))
    import long_hold
    for hold in (0.0, -1e-6, float("nan")):
        with pytest.raises(ValueError, match="not positive"):
            long_hold.stretch(hold)


def test_forced_cell_keeps_the_drawn_devices():
    def devices(text, name):
        body = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?\n(.*?)^\.ends", text.replace("\n+", " "))[1]
        return {words[0]: words[5:] for words in map(str.split, body.splitlines()) if words and words[0][0] == "X"}

    drawn = devices((ROOT / "spice" / "baril_bitcell.spice").read_text(), "baril_bitcell")
    added = "\n".join(line[1:] for line in forced_seed.PATCH.read_text().splitlines() if line.startswith("+"))
    assert devices(added, "baril_bitcell_forced") == drawn
