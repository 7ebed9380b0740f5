from pathlib import Path

import pytest

import retention_table
import trim_search
from trim_search import TrimError

CASES = Path(__file__).parent / "cases" / "trim"


@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize("name, expected", [
    ("fail_at_9", 6),
    ("fail_only_at_6", 3),
    ("no_failure", 13),
    ("fail_at_5", 2),
    ("fail_at_4", 1),
    ("fail_at_3", None),
    ("fail_at_2", None),
])
def test_known_answers(name, expected, order):
    results = trim_search.read_results(CASES / f"{name}_{order}.csv")
    assert trim_search.trim_code(results) == expected


def test_c_min_is_the_recorded_sweeps():
    # fail_at_4 keeps code c_min and fail_at_3 would keep one below it, which is rejected
    table = retention_table.read(Path(__file__).parent.parent / "tables" / "retention_code_fast.csv")
    assert retention_table.c_min(table) == trim_search.C_MIN == 1


@pytest.mark.parametrize("name", ["garbled_result", "duplicated_code", "garbled_header"])
def test_bad_tables_fail(name):
    with pytest.raises(TrimError):
        trim_search.read_results(CASES / f"{name}.csv")


@pytest.mark.parametrize("name", ["skipped_code", "stopped_early"])
def test_incomplete_searches_fail(name):
    with pytest.raises(TrimError):
        trim_search.trim_code(trim_search.read_results(CASES / f"{name}.csv"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(TrimError):
        trim_search.read_results(tmp_path / "absent.csv")


def test_cli_fails_on_missing_table(tmp_path, capsys):
    import sys

    argv, sys.argv = sys.argv, ["trim_search.py", str(tmp_path / "absent.csv")]
    try:
        assert trim_search.main() == 1
    finally:
        sys.argv = argv


DIGEST = "ab" * 32


def test_codes_round_trip(tmp_path):
    path = tmp_path / "codes.csv"
    trim_search.write_code(path, "typical", None, 13, DIGEST)
    trim_search.write_code(path, "fast", 2, None, DIGEST)
    assert trim_search.code_for(path, "typical", "") == (13, DIGEST)
    assert trim_search.code_for(path, "fast", 2) == (None, DIGEST)
    with pytest.raises(TrimError):
        trim_search.code_for(path, "slow", None)


@pytest.mark.parametrize("body", [
    "typical,nominal,13,{d}\ntypical,nominal,12,{d}\n",
    "typical,nominal,16,{d}\n",
    "typical,nominal,13\n",
    "typical,first,13,{d}\n",
    "typical,nominal,13,notahash\n",
])
def test_bad_codes_files_fail(tmp_path, body):
    path = tmp_path / "codes.csv"
    path.write_text("corner,seed,code,netlist_sha256\n" + body.format(d=DIGEST))
    with pytest.raises(TrimError):
        trim_search.code_for(path, "typical", None)


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(TrimError):
        trim_search.code_for(tmp_path / "codes.csv", "typical", None)


def test_fingerprint_follows_contents(tmp_path):
    first, second = tmp_path / "a.spice", tmp_path / "b.spice"
    first.write_text("x1 a b c")
    second.write_text("x2 a b c")
    before = trim_search.fingerprint([first, second])
    assert before == trim_search.fingerprint([second, first])
    second.write_text("x2 a b d")
    assert trim_search.fingerprint([first, second]) != before


def test_fingerprint_ignores_the_folders(tmp_path):
    # a run folder that sorts before the project in one place and after it in another
    for place in ("a_run", "z_run", "project"):
        (tmp_path / place).mkdir()
    (tmp_path / "a_run" / "models.spice").write_text(".lib m tt")
    (tmp_path / "z_run" / "models.spice").write_text(".lib m tt")
    (tmp_path / "project" / "cells.spice").write_text("x1 a b c")
    early = trim_search.fingerprint([tmp_path / "a_run" / "models.spice", tmp_path / "project" / "cells.spice"])
    late = trim_search.fingerprint([tmp_path / "z_run" / "models.spice", tmp_path / "project" / "cells.spice"])
    assert early == late


def test_fingerprint_refuses_two_files_of_one_name(tmp_path):
    for place in ("a", "b"):
        (tmp_path / place).mkdir()
        (tmp_path / place / "cells.spice").write_text("x1 a b c")
    with pytest.raises(TrimError):
        trim_search.fingerprint([tmp_path / "a" / "cells.spice", tmp_path / "b" / "cells.spice"])


@pytest.mark.parametrize("order", ["ascending", "descending"])
@pytest.mark.parametrize("name, expected", [
    ("fail_at_9", 8),
    ("fail_only_at_6", 5),
    ("no_failure", 15),
    ("fail_at_2", 1),
])
def test_check_codes(name, expected, order):
    assert trim_search.check_code(trim_search.read_results(CASES / f"{name}_{order}.csv")) == expected


def test_no_check_code_when_code_0_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("code,result\n" + "".join(f"{code},fail\n" for code in range(16)))
    assert trim_search.check_code(trim_search.read_results(path)) is None
    assert trim_search.trim_code(trim_search.read_results(path)) is None


def test_table_with_pattern_errors(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("code,result,checkerboard_errors,inverse_errors\n"
                    + "".join(f"{code},{'fail' if code == 11 else 'pass'},0,{3 if code == 11 else 0}\n" for code in range(16)))
    assert trim_search.trim_code(trim_search.read_results(path)) == 8


@pytest.mark.parametrize("row", ["4,pass,0,2", "4,fail,0,0", "4,pass,0,x", "4,pass,0"])
def test_table_whose_result_and_errors_disagree_fails(tmp_path, row):
    path = tmp_path / "table.csv"
    path.write_text("code,result,checkerboard_errors,inverse_errors\n" + row + "\n")
    with pytest.raises(TrimError):
        trim_search.read_results(path)
