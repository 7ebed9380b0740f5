import re
import subprocess

import pytest

import array_fault


def test_committed_patch_applies_to_the_tree():
    done = subprocess.run(["git", "apply", "--check", str(array_fault.PATCH)], cwd=array_fault.ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_committed_patch_keeps_every_code_and_moves_only_nominal_digests():
    with open(array_fault.PATCH, newline="") as handle:
        text = handle.read()
    assert text.startswith("Deliberate test bug")
    codes = text.split("diff --git a/trim/codes.csv", 1)[1]
    removed = dict(re.findall(r"(?m)^-(\w+,\w+,\d+),(\w{64})\r$", codes))
    added = dict(re.findall(r"(?m)^\+(\w+,\w+,\d+),(\w{64})\r$", codes))
    assert set(removed) == set(added) == {f"{corner},nominal,13" for corner in ("fast", "fs", "sf", "slow", "typical")}
    assert all(removed[key] != added[key] for key in removed)
    assert "VDDARRAY VSS VSS baril_bitcell" in text.split("diff --git a/tools/gen_array.py", 1)[1]


@pytest.mark.parametrize("count", [0, 2])
def test_slip_needs_exactly_one_instance_line(tmp_path, count):
    generator = tmp_path / "gen_array.py"
    generator.write_text("lines = []\n" + f'lines.append(f"XC {array_fault.SLIP[0]}")\n' * count)
    with pytest.raises(array_fault.FaultError):
        array_fault.slip(generator)


def test_slip_moves_the_vvss_pin_to_vss(tmp_path):
    generator = tmp_path / "gen_array.py"
    generator.write_text(f'lines.append(f"XC{{r}}_{{c}} BL{{c}} BLB{{c}} {array_fault.SLIP[0]}")\n')
    array_fault.slip(generator)
    assert "WL{r} VDDARRAY VSS VSS baril_bitcell" in generator.read_text()
    assert "VVSS" not in generator.read_text()


def test_diff_keeps_carriage_returns(tmp_path):
    before, after = tmp_path / "before", tmp_path / "after"
    for root, digest in ((before, "a" * 64), (after, "b" * 64)):
        (root / "trim").mkdir(parents=True)
        (root / "trim" / "codes.csv").write_bytes(f"# codes\ncorner,seed\r\nfast,nominal,13,{digest}\r\n".encode())
    text = array_fault.git_diff(before, after, ["trim/codes.csv"])
    assert f"-fast,nominal,13,{'a' * 64}\r\n" in text and f"+fast,nominal,13,{'b' * 64}\r\n" in text
    assert text.startswith("diff --git a/trim/codes.csv b/trim/codes.csv")
