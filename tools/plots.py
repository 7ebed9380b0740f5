#!/usr/bin/env python3
"""The datasheet's plots, written to doc/plots/ from committed tables and named design runs."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import retention_table  # noqa: E402
import stimulus  # noqa: E402

OUT = ROOT / "doc" / "plots"
BRANCHES = [("i_array_ua", "array"), ("i_regulator_ua", "follower and bias"), ("i_ladder_ua", "ladder"),
            ("i_footer_ua", "footer"), ("i_bitline_ua", "bitline path"), ("i_selector_ua", "ladder selector")]
ACCESS_RUN = ROOT / "build" / "sim" / "main" / "access_typical" / "spec" / "access" / "typical" / "access.raw"
MODEL_RUN = ROOT / "build" / "sim" / "main" / "model_fast" / "spec" / "model" / "fast_sample_1" / "leakage.raw"
RETENTION_RUN = ROOT / "build" / "sim" / "main" / "retention_fast" / "spec" / "retention" / "fast" / "command.log"
# (label, retention figure, standby figure) of the retention bench
STANDBY_BARS = [("array", "i_array_ua", "i_standby_array_ua"), ("bitline path", "i_bitline_ua", "i_standby_bitline_ua"),
                ("follower and bias", "i_regulator_ua", "i_standby_regulator_ua"),
                ("ladder", "i_ladder_ua", "i_standby_ladder_ua"), ("VDD", "i_vdd_ua", "i_standby_vdd_ua"),
                ("every supply", "i_every_supply_ua", "i_standby_ua")]


def figure(width=6.0, height=3.6):
    fig, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.grid(True, linewidth=0.4, alpha=0.6)
    return fig, axis


def save(fig, name):
    OUT.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(OUT / name)
    plt.close(fig)
    print(f"wrote {(OUT / name).relative_to(ROOT)}")


def retention_against_code():
    fig, axes = plt.subplots(1, 2, figsize=(9.0, 3.6), dpi=100)
    for axis, corner, note in ((axes[0], "fast", "ff, 1.32 V, 125 C"), (axes[1], "typical", "tt, 1.2 V, 25 C")):
        table = retention_table.read(ROOT / "tables" / f"retention_code_{corner}.csv")
        codes = sorted(table)
        axis.plot(codes, [table[code]["i_retention_ua"] for code in codes], "k-o", markersize=3, label="total")
        for column, label in BRANCHES:
            axis.plot(codes, [table[code][column] for code in codes], "-", linewidth=1, label=label)
        if corner == "fast":
            axis.axhline(retention_table.LIMIT_UA, color="r", linestyle="--", linewidth=0.8, label="limit")
        axis.set_title(f"{corner} ({note})", fontsize=9)
        axis.set_xlabel("trim code")
        axis.set_ylabel("current (uA)")
        axis.grid(True, linewidth=0.4, alpha=0.6)
    axes[1].legend(*axes[0].get_legend_handles_labels(), fontsize=7, loc="center right")
    save(fig, "retention_current_code.png")


def vvss_error_against_code():
    fig, axis = figure()
    for corner in ("fast", "typical"):
        table = retention_table.read(ROOT / "tables" / f"retention_code_{corner}.csv")
        codes = sorted(table)
        axis.plot(codes, [table[code]["vvss_error_mv"] for code in codes], "-o", markersize=3, label=corner)
    axis.axhline(15, color="r", linestyle="--", linewidth=0.8, label="bench band")
    axis.set_xlabel("trim code")
    axis.set_ylabel("largest |VVSS - 40 mV x code| in the hold (mV)")
    axis.legend(fontsize=8)
    save(fig, "vvss_error_code.png")


def access_waveforms(raw=ACCESS_RUN):
    """A write and the read of the same word at typical: CLK, BL0 and BLB0, SAE and Q0. Word 3 is the
    complement of word 2, read just before, so Q0 changes."""
    vectors = measure.read_raw(raw)
    time = measure.need(vectors, "time")
    program = stimulus.access_program()
    start = program.marks["alternating"][0] + 6 * stimulus.PERIOD
    window = (time >= start) & (time <= start + 2 * stimulus.PERIOD)
    fig, axes = plt.subplots(4, 1, figsize=(6.0, 5.0), dpi=100, sharex=True)
    for axis, names in zip(axes, (["v(clk)"], ["v(bl0)", "v(blb0)"], ["v(sae)"], ["v(q0)"])):
        for name in names:
            axis.plot((time[window] - start) * 1e9, measure.need(vectors, name)[window], linewidth=1, label=name[2:-1])
        axis.set_ylabel("V")
        axis.ticklabel_format(useOffset=False)
        axis.legend(fontsize=7, loc="right")
        axis.grid(True, linewidth=0.4, alpha=0.6)
    axes[0].set_title("write of word 3, then its read (typical)", fontsize=9)
    axes[-1].set_xlabel("time from the write's clock edge (ns)")
    save(fig, "access_waveforms.png")


def model_leakage(raw=MODEL_RUN):
    """The 256 single cells of one model run against the fitted lognormal, and the model's array sum against
    the transistor array of the same run."""
    import numpy as np

    sys.path.insert(0, str(ROOT / "model"))
    import leakage
    import model

    cells, array = model.leakage_figures(measure.read_raw(raw))
    mu, sigma = leakage.fit_lognormal(cells)
    mean, spread = leakage.array_leakage(mu, sigma)
    fig, axes = plt.subplots(1, 2, figsize=(9.0, 3.6), dpi=100)
    values = np.asarray(cells) * 1e9
    axes[0].hist(values, bins=30, density=True, alpha=0.6, label="256 cells, transistors")
    grid = np.linspace(values.min(), values.max(), 200)
    pdf = np.exp(-(np.log(grid * 1e-9) - mu) ** 2 / (2 * sigma ** 2)) / (grid * sigma * np.sqrt(2 * np.pi))
    axes[0].plot(grid, pdf, "k-", label="fitted lognormal")
    axes[0].set_xlabel("cell leakage (nA)")
    axes[0].set_ylabel("density (1/nA)")
    axes[0].legend(fontsize=7)
    span = np.linspace(mean - 4 * spread, mean + 4 * spread, 200)
    axes[1].plot(span * 1e9, np.exp(-(span - mean) ** 2 / (2 * spread ** 2)), "k-", label="model, Gaussian sum")
    axes[1].axvline(array * 1e9, color="r", label="transistor array")
    axes[1].set_xlabel("array leakage (nA)")
    axes[1].set_yticks([])
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.grid(True, linewidth=0.4, alpha=0.6)
    fig.suptitle("retention leakage at fast, code 13, mismatch sample 1", fontsize=9)
    save(fig, "model_leakage.png")


def printed(path, names):
    """{name: value} of the "name = value" lines that a bench printed into its log; every name must be there."""
    if not Path(path).is_file():
        raise measure.MeasureError(f"no bench log at {path}")
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(" = ")
        if len(words) == 2 and words[0].strip() in names:
            try:
                found[words[0].strip()] = float(words[1])
            except ValueError:
                raise measure.MeasureError(f"{path}: {line!r} holds no number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"{path} prints no {', '.join(missing)}")
    return found


def standby_against_retention(log=RETENTION_RUN):
    """The retention bench's standby and retention draws at fast, branch by branch, from one named run."""
    import numpy as np
    values = printed(log, [name for _, *pair in STANDBY_BARS for name in pair])
    fig, axis = figure(7.0, 3.6)
    places = np.arange(len(STANDBY_BARS))
    axis.bar(places - 0.2, [values[standby] for _, _, standby in STANDBY_BARS], 0.4, label="standby")
    axis.bar(places + 0.2, [values[held] for _, held, _ in STANDBY_BARS], 0.4, label="retention, code 13")
    axis.set_xticks(places, [label for label, _, _ in STANDBY_BARS], fontsize=8)
    axis.set_ylabel("current (uA)")
    axis.set_title("fast (ff, 1.32 V, 125 C), retention bench", fontsize=9)
    axis.legend(fontsize=8)
    save(fig, "standby_retention.png")


PLOTS = {"model": model_leakage, "retention": retention_against_code, "vvss": vvss_error_against_code,
         "access": access_waveforms, "standby": standby_against_retention}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", choices=[*PLOTS, []], help="default: every plot")
    args = parser.parse_args()
    for name in args.plots or PLOTS:
        PLOTS[name]()


if __name__ == "__main__":
    main()
