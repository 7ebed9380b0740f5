#!/usr/bin/env python3
"""Write the rhigh reference ladder and its transmission-gate trim tree."""

from pathlib import Path

LADDER_PATH = Path(__file__).resolve().parent.parent / "spice" / "baril_ladder.spice"

SEGMENTS = 15
LEVELS = 4

RESISTOR = "rhigh w=0.5u l=30.6u b=0"
NMOS = "sg13_lv_nmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u"
PMOS = "sg13_lv_pmos w=0.3u l=0.13u ad=0.057p as=0.057p pd=0.98u ps=0.98u"
INVERTER_PMOS = PMOS
INVERTER_NMOS = "sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p as=0.0285p pd=0.68u ps=0.68u"
SWITCH = "sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=11.36u ps=17.04u"


def tap(index):
    if index == 0:
        return "VSS"
    return f"tap{index}"


def tree_input(level, index):
    return tap(index) if level == 0 else f"sel{level - 1}_{index}"


def tree_output(level, index):
    return "VREF" if level == LEVELS - 1 else f"sel{level}_{index}"


def netlist():
    lines = [
        "* Written by tools/gen_ladder.py: 0.60 V rhigh ladder with a 16-to-1 trim selector",
        "",
        ".subckt baril_ladder VLADDER TRIM0 TRIM1 TRIM2 TRIM3 FOOT_EN VREF VDDARRAY VSS",
        "",
        "* feed switch, off while the footer is on",
        "* Its well sits on VLADDER, because with the bulk at VDDARRAY the body effect leaves 0.6 V of gate",
        "* drive short of turning it on. With FOOT_EN high the chain drains to VSS and every tap rests at 0 V.",
        "* Its 2.2 kOhm at slow shifts code 13 by 0.76 mV, so the top segment keeps the common length.",
        f"XSW {tap(SEGMENTS)} FOOT_EN VLADDER VLADDER {SWITCH}",
        "",
        "* ladder, 40 mV a segment",
        "* l = 30.6 um gives 100 kOhm at 25 C (rhigh, 3.24 kOhm/um at w = 0.5 um), so 0.4 uA from 0.60 V",
    ]
    for segment in range(SEGMENTS):
        lines.append(f"XR{segment} {tap(segment + 1)} {tap(segment)} VSS {RESISTOR}")

    lines += ["", "* select complements"]
    for bit in range(LEVELS):
        lines.append(f"XSELP{bit} trim{bit}_b TRIM{bit} VDDARRAY VDDARRAY {INVERTER_PMOS}")
        lines.append(f"XSELN{bit} trim{bit}_b TRIM{bit} VSS VSS {INVERTER_NMOS}")

    lines += [
        "",
        "* transmission-gate tree, TRIM0 at the taps",
        "* Minimum devices are enough because the tree carries only gate and junction leakage.",
    ]
    for level in range(LEVELS):
        if level:
            lines.append("")
        select, select_b = f"TRIM{level}", f"trim{level}_b"
        for node in range(2 ** (LEVELS - 1 - level)):
            for side in (0, 1):
                source = tree_input(level, 2 * node + side)
                output = tree_output(level, node)
                n_gate, p_gate = (select_b, select) if side == 0 else (select, select_b)
                name = f"{level}_{node}_{side}"
                lines.append(f"XN{name} {source} {n_gate} {output} VSS {NMOS}")
                lines.append(f"XP{name} {source} {p_gate} {output} VDDARRAY {PMOS}")

    lines += ["", ".ends baril_ladder"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    LADDER_PATH.write_text(netlist())
