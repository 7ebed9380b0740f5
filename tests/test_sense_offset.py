import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

import kit

DECK = kit.ROOT / "benches" / "sense_offset.sp"
STDCELLS = kit.PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
BLOCKS = ["baril_bitcell", "baril_precharge", "baril_write_driver"]
OFFSET = re.compile(r"^offset_mv = (\S+)$", re.M)
BITLINES = re.compile(r"^v_bl\s+=\s+(\S+)\nv_blb\s+=\s+(\S+)$", re.M)

# The amplifier under test, with a series source in one input's gate line that moves its switching
# point by a known amount; the internal node names stay as in the product


def amplifier(side=None, shift="0"):
    text = (kit.ROOT / "spice" / "baril_sense_amp.spice").read_text()
    if side is None:
        return text
    gates = {"BL": "sidea BL tail ", "BLB": "sideb BLB tail "}[side]
    assert text.count(gates) == 4
    text = text.replace(gates, gates.replace(f" {side} ", " shifted "))
    return text.replace(".ends baril_sense_amp", f"VSHIFT {side} shifted {shift}\n.ends baril_sense_amp")


def run_bench(folder, amplifier_text, edit=None):
    """Runs the offset deck at typical with nominal devices and returns ngspice's output."""
    folder.mkdir(parents=True, exist_ok=True)
    corner = kit.corners()["typical"]
    cells = "".join((kit.ROOT / "spice" / f"{block}.spice").read_text() for block in BLOCKS)
    (folder / "cells.spice").write_text(cells + amplifier_text + f".include {STDCELLS}\n")
    deck = DECK.read_text()
    if edit:
        old, new = edit
        assert old in deck
        deck = deck.replace(old, new)
    title, body = deck.split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{kit.header(corner)}.include cells.spice\n{body}")
    kit.spiceinit(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=600)
    return done.stdout + done.stderr


def offsets(output):
    return [float(value) for value in OFFSET.findall(output)]


@pytest.fixture(scope="module")
def shifted_runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("offset")
    cases = {
        "none": (amplifier(), None),
        "bl": (amplifier("BL", "20m"), None),
        "blb": (amplifier("BLB", "20m"), None),
        "beyond": (amplifier("BL", "150m"), None),
        "no_sae": (amplifier(), ("VSAE sae_in 0 PULSE(0 {vdd} 1.0n 50p 50p 10n 20n)", "VSAE sae_in 0 0")),
        "few_steps": (amplifier(), ("let steps = 13", "let steps = 6")),
    }
    with ThreadPoolExecutor(2) as pool:
        outputs = pool.map(lambda name: run_bench(base / name, *cases[name]), cases)
    return dict(zip(cases, outputs))


# read-like input and known answer, both signs

def test_higher_bitline_stays_at_vddarray(shifted_runs):
    pairs = [(float(bl), float(blb)) for bl, blb in BITLINES.findall(shifted_runs["none"])]
    assert len(pairs) == 13
    highs = [max(pair) for pair in pairs]
    # typical runs at 1.2 V
    assert all(abs(high - 1.2) < 0.01 for high in highs)
    # BL is the low one at the low end of the span and BLB at the high end
    assert pairs[0][1] - pairs[0][0] > 0.08 and pairs[1][0] - pairs[1][1] > 0.08


def test_nominal_amplifier_is_near_zero(shifted_runs):
    found = offsets(shifted_runs["none"])
    assert len(found) == 1, shifted_runs["none"][-2000:]
    assert abs(found[0]) < 1.5


def test_shift_on_bl_reads_positive(shifted_runs):
    # the amplifier needs BL 20 mV above BLB before it reads a 1
    found = offsets(shifted_runs["bl"])
    base = offsets(shifted_runs["none"])[0]
    assert len(found) == 1
    assert found[0] - base == pytest.approx(20, abs=0.5)


def test_shift_on_blb_reads_negative(shifted_runs):
    found = offsets(shifted_runs["blb"])
    base = offsets(shifted_runs["none"])[0]
    assert len(found) == 1
    assert found[0] - base == pytest.approx(-20, abs=0.5)


# guards: each prints its reason (echo drops the comma) and no figure

def test_offset_beyond_the_span_gives_no_figure(shifted_runs):
    assert "span too small the high end decided 0" in shifted_runs["beyond"]
    assert offsets(shifted_runs["beyond"]) == []


def test_missing_sense_enable_gives_no_figure(shifted_runs):
    assert "sense enable edge not found" in shifted_runs["no_sae"]
    assert offsets(shifted_runs["no_sae"]) == []


def test_unfinished_bisection_gives_no_figure(shifted_runs):
    assert "bisection did not reach 0.3 mV" in shifted_runs["few_steps"]
    assert offsets(shifted_runs["few_steps"]) == []
