"""Margin scan plot: errors and eye opening at the sampling phase against the data code's offset, from margin_scan.json."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from burst import Burst  # noqa: E402


def read_scan(path):
    with open(path) as handle:
        scan = json.load(handle)
    needed = ("early_edge_32nds", "late_edge_32nds", "midpoint_ui", "points")
    missing = [name for name in needed if name not in scan]
    if missing or not scan.get("points"):
        raise ValueError(f"{path} gives no {', '.join(missing) or 'points'}")
    return scan


def main(source, target):
    scan = read_scan(source)
    points = scan["points"]
    synced = [point for point in points if point["sync_found"]]
    lost = [point for point in points if not point["sync_found"]]
    offsets = [point["offset_32nds"] / 32 for point in synced]
    figure, (errors, opening) = plt.subplots(2, 1, figsize=(5.0, 4.0), dpi=100, sharex=True)
    errors.plot(offsets, [point["errors"] for point in synced], "o", color="tab:red", markersize=4)
    if lost:
        # a lane without its sync byte delivers no payload, drawn at the payload's length
        errors.plot([point["offset_32nds"] / 32 for point in lost], [Burst.payload_bits] * len(lost), "x", color="tab:red",
                    markersize=5, label="no sync byte found")
    errors.axvspan(scan["early_edge_32nds"] / 32, scan["late_edge_32nds"] / 32, color="tab:green", alpha=0.15)
    errors.axvline(scan["midpoint_ui"], color="tab:green", linewidth=1, label="middle of the error-free range")
    errors.axvline(0, color="black", linewidth=1, linestyle="--", label="trained code")
    errors.set_ylabel("errors in the payload")
    errors.legend(loc="upper center", fontsize=7)
    for phase, colour in (("even", "tab:blue"), ("odd", "tab:orange")):
        opening.plot(offsets, [point[f"opening_{phase}_mv"] for point in synced], "o-", color=colour,
                     markersize=3, linewidth=0.8, label=f"{phase} sampler")
    opening.axhline(0, color="black", linewidth=0.6)
    opening.set_ylabel("eye opening at the\nsampling phase (mV)")
    opening.set_xlabel("data code offset from the trained code (UI)")
    opening.legend(loc="lower center", fontsize=7)
    for axes in (errors, opening):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
