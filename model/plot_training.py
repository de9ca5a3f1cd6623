"""Plots a training trace of the link model: frequency error, sampling phase, band and DAC against time."""
import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no rows")
    columns = ("time_us", "error_ppm", "phase_ps", "band", "dac", "locked")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise ValueError(f"{path}: columns missing: {', '.join(missing)}")
    return {name: [float(row[name]) for row in rows] for name in columns}


def plot(trace, path, title):
    figure, axes = plt.subplots(4, 1, figsize=(7, 6.5), dpi=90, sharex=True)
    time = trace["time_us"]
    axes[0].plot(time, trace["error_ppm"], linewidth=0.8)
    axes[0].set_ylabel("f error (ppm)")
    axes[0].set_ylim(-5000, 5000)
    axes[1].plot(time, trace["phase_ps"], ".", markersize=1)
    axes[1].set_ylabel("sampling after\npulse centre (ps)")
    axes[2].step(time, trace["band"], where="post", linewidth=0.8)
    axes[2].set_ylabel("band")
    axes[3].step(time, trace["dac"], where="post", linewidth=0.8)
    axes[3].set_ylabel("DAC code")
    axes[3].set_xlabel("time from start (us)")
    locked = [t for t, flag in zip(time, trace["locked"]) if flag]
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        if locked:
            axis.axvline(locked[0], color="tab:red", linestyle="--", linewidth=0.8)
    axes[0].set_title(title)
    figure.tight_layout()
    figure.savefig(path)
    from PIL import Image  # matplotlib's own dependency

    Image.open(path).convert("RGB").quantize(colors=64).save(path, optimize=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("trace")
    parser.add_argument("png")
    parser.add_argument("--title", default="Cold lock on the link model")
    arguments = parser.parse_args()
    try:
        plot(read(arguments.trace), arguments.png, arguments.title)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
