"""Datasheet plots from the waveforms that a packet or burst run left in its folder."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from subtank.measure import MeasureError, parse_bits, read_columns


def eye_plot(folder, bits, title, output):
    data = read_columns(Path(folder) / "eye.txt", ["time", "det"])
    figure, axes = plt.subplots(figsize=(7, 3), dpi=100)
    axes.plot(data["time"] * 1e6, data["det"] * 1e3, linewidth=0.8)
    for centre, value in bits:
        axes.axvline(centre * 1e6, color="tab:green" if value else "tab:red", linewidth=0.6, linestyle="--")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("DET_OUT - DET_REF (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder holding eye.txt")
    parser.add_argument("--bits", required=True, help="bit centres as T:V,T:V,...")
    parser.add_argument("--title", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        eye_plot(args.folder, parse_bits(args.bits), args.title, args.output)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
