import tempfile
from pathlib import Path

import gen_macro
import stimulus

ROOT = Path(__file__).resolve().parent.parent


def test_committed_files_match_their_generators():
    with tempfile.TemporaryDirectory() as folder:
        import sys
        argv, sys.argv = sys.argv, ["stimulus.py", "--out", folder]
        try:
            stimulus.main()
        finally:
            sys.argv = argv
        for name in ("access_stimulus.inc", "access_expected.csv"):
            assert (Path(folder) / name).read_text() == (ROOT / "benches" / name).read_text()
    assert gen_macro.text() == (ROOT / "spice" / "baril_macro.spice").read_text()


def test_back_to_back_write_read_read():
    program = stimulus.access_program()
    words = [word for _, word, _ in program.reads]
    sequence = [(index, word) for index, word, _ in program.reads]
    # the read of word 5 is sampled one edge after the write of word 3, and word 3 is read on the next edge
    first = next(index for index, word in sequence if word == 5 and (index + 1, 3) in sequence and index > 34)
    assert program.memory[3] == 0xC3A5
    assert (first + 1, 3) in sequence
    assert len(set(words)) == 16


def test_every_q_bit_moves_both_ways():
    datas = [data for _, _, data in stimulus.access_program().reads]
    for bit in range(16):
        levels = [(data >> bit) & 1 for data in datas]
        rises = sum(1 for before, after in zip(levels, levels[1:]) if after > before)
        falls = sum(1 for before, after in zip(levels, levels[1:]) if after < before)
        assert rises and falls


def test_reads_expect_what_was_written_last():
    program = stimulus.access_program()
    assert all(data is not None for _, _, data in program.reads)
    assert [data for _, word, data in program.reads[:2]] == [stimulus.word_pattern(0), stimulus.word_pattern(1)]


def test_printed_pwl_times_increase():
    import re
    import retention
    for program in (stimulus.access_program(), stimulus.retention_program(retention.HOLD)):
        for line in stimulus.sources(program):
            if "pwl(" in line:
                times = [float(word) for word in re.search(r"pwl\((.*)\)", line)[1].split()[0::2]]
                assert all(later > earlier for earlier, later in zip(times, times[1:])), line.split()[0]
