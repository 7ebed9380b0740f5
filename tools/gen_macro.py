#!/usr/bin/env python3
"""Types out spice/baril_macro.spice, the macro top level, from its 16 repeated columns."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORDS = BITS = 16

# Wire estimates: 16 columns at 2.4 um pitch plus 20 um of periphery routing, 0.2 fF/um on Metal2
COLUMN_RUN_UM = BITS * 2.4 + 20
WIRE_FF_PER_UM = 0.2


def ports():
    return (["CLK", "CEN", "WEN", "A0", "A1", "A2", "A3"] + [f"D{bit}" for bit in range(BITS)]
            + [f"Q{bit}" for bit in range(BITS)] + ["FOOT_EN", "REG_EN", "TRIM0", "TRIM1", "TRIM2", "TRIM3",
                                                     "VDD", "VDDARRAY", "VLADDER", "VSS"])


def text():
    bitlines = [f"bl{bit}" for bit in range(BITS)] + [f"blb{bit}" for bit in range(BITS)]
    wordlines = [f"wl{word}" for word in range(WORDS)]
    wire = COLUMN_RUN_UM * WIRE_FF_PER_UM
    lines = [
        "* BARIL 16 x 16 SRAM macro, typed out by tools/gen_macro.py; do not edit",
        "",
        ".subckt baril_macro " + " ".join(ports()),
        "",
        "* control and row decoder",
        "xcontrol CLK CEN WEN A0 A1 A2 A3 al0 al1 al2 al3 dclk pcb wlen sae wp VDD VSS baril_control",
        "xdecoder al0 al1 al2 al3 wlen " + " ".join(wordlines) + " VDD VSS baril_row_decoder",
        "",
        "* word-line clamps",
        "xclamp " + " ".join(wordlines) + " REG_EN VDDARRAY VSS baril_wl_clamp",
        "",
        "* array",
        "xarray " + " ".join(bitlines + wordlines) + " VDDARRAY vvss VSS baril_array",
        "",
        "* columns",
    ]
    for bit in range(BITS):
        lines += [
            f"xprecharge{bit} bl{bit} blb{bit} pcb VDDARRAY baril_precharge",
            f"xwrite{bit} bl{bit} blb{bit} D{bit} dclk wp VDD VSS baril_write_driver",
            f"xsense{bit} bl{bit} blb{bit} sae Q{bit} VDD VSS baril_sense_amp",
        ]
    lines += [
        "",
        "* retention core",
        "xcore VLADDER TRIM0 TRIM1 TRIM2 TRIM3 REG_EN FOOT_EN vvss VDDARRAY VSS baril_retention_core",
        "",
        f"* estimated wire loads, {COLUMN_RUN_UM:g} um across the columns at {WIRE_FF_PER_UM} fF/um",
    ]
    for net in ("pcb", "sae", "wp", "dclk"):
        lines.append(f"cwire_{net} {net} VSS {wire:.3g}f")
    lines += [".ends baril_macro", ""]
    return "\n".join(lines)


def main():
    (ROOT / "spice" / "baril_macro.spice").write_text(text())


if __name__ == "__main__":
    main()
