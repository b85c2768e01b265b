"""Training trace of a model bench run: codes and sampling error against time, from its training.csv."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LIMIT_UI = 0.1


def read_trace(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no burst")
    needed = ("time_us", "phase", "vdd_v", "coded", "codee", "sampling_error_ui")
    missing = [name for name in needed if name not in rows[0]]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    return {name: [row[name] if name == "phase" else float(row[name]) for row in rows] for name in needed}


def main(source, target):
    trace = read_trace(source)
    time_ms = [value / 1e3 for value in trace["time_us"]]
    figure, (codes, error) = plt.subplots(2, 1, figsize=(6.0, 4.2), dpi=100, sharex=True)
    codes.plot(time_ms, trace["coded"], color="tab:blue", linewidth=0.8, label="coded (half steps)")
    codes.plot(time_ms, trace["codee"], color="tab:orange", linewidth=0.8, label="codee")
    codes.set_ylabel("code")
    codes.legend(loc="upper right", fontsize=7)
    supply = codes.twinx()
    supply.plot(time_ms, trace["vdd_v"], color="tab:gray", linewidth=0.6, alpha=0.6)
    supply.set_ylabel("supply (V)", color="tab:gray")
    error.plot(time_ms, trace["sampling_error_ui"], color="tab:green", linewidth=0.8)
    for bound in (-LIMIT_UI, LIMIT_UI):
        error.axhline(bound, color="tab:red", linewidth=0.8, linestyle="--")
    error.set_ylabel("sampling error (UI)")
    error.set_xlabel("time (ms)")
    error.set_ylim(-0.5, 0.5)
    for axes in (codes, error):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
