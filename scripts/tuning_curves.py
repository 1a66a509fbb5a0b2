#!/usr/bin/env python3
"""Tuning curves of the ring from doc/osc_sweep.csv, drawn into doc/tuning_curves.png."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

from pllbench import oscillator  # noqa: E402
from pllbench.measure import MeasureError  # noqa: E402

RECORD = ROOT / "doc" / "osc_sweep.csv"
PLOT = ROOT / "doc" / "tuning_curves.png"
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red"]


def curve(records, condition, range_code, band, roles):
    points = sorted({(record["vctrl_v"], record["f_hz"]) for record in records
                     if (record["corner"], record["temp"], record["wire_scale"]) == condition
                     and record["range"] == range_code and record["band"] == band
                     and record["role"] in roles and record["f_hz"] is not None})
    return [point[0] for point in points], [point[1] / 1e9 for point in points]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args()

    records = oscillator.read_sweep(RECORD)
    conditions = [condition for condition in oscillator.sweep_conditions(records)
                  if condition[0] == options.corner and condition[2] == 1.0]
    if not conditions:
        raise MeasureError(f"{RECORD.name} holds no sweep at {options.corner} with wire_scale 1")
    condition = conditions[0]
    vdd = oscillator.corner_row(condition[0], ROOT)["vdd"]
    low, high = oscillator.window_ends(vdd)

    figure, axes = plt.subplots(figsize=(8.0, 4.4), dpi=100)
    for range_code in range(oscillator.RANGES):
        for band, style in ((0, "-"), (oscillator.BANDS - 1, "--")):
            vctrl, f_ghz = curve(records, condition, range_code, band, ("window", "curve"))
            if len(vctrl) < 2:
                raise MeasureError(f"range {range_code:02b} band {band} has {len(vctrl)} points")
            axes.plot(vctrl, f_ghz, style, marker="o", markersize=3, color=COLOURS[range_code],
                      label=f"range {range_code:02b}, band {band}")

    kept = sorted({(record["range"], record["band"]) for record in records
                   if (record["corner"], record["temp"], record["wire_scale"]) == condition
                   and record["role"] == "kept"})
    if len(kept) != 1:
        raise MeasureError(f"the sweep at {options.corner} has {len(kept)} kept bands, not one")
    vctrl, f_ghz = curve(records, condition, *kept[0], ("kept",))
    axes.plot(vctrl, f_ghz, "-", marker="s", markersize=3, color="black",
              label=f"range {kept[0][0]:02b}, band {kept[0][1]} (kept for 5 GHz)")

    axes.axhspan(3.0, 6.0, color="0.92", zorder=0)
    axes.axvline(vdd / 2, color="0.6", linewidth=0.8)
    axes.set_xlim(low - 0.01, high + 0.01)
    axes.set_yscale("log")
    axes.set_yticks([2, 3, 4, 5, 6, 8, 10, 15, 20])
    axes.set_yticklabels(["2", "3", "4", "5", "6", "8", "10", "15", "20"])
    axes.minorticks_off()
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"Ring tuning at {condition[0]}, {condition[1]:g} °C", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout()
    figure.savefig(PLOT, dpi=100)
    print(f"{PLOT.name}: {PLOT.stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"tuning curves: {error}", file=sys.stderr)
        sys.exit(1)
