#!/usr/bin/env python3
"""Plot the bitcell's butterfly curves and N-curves."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sram.bitcell_figures import bench_figures, read_blocks, read_curve  # noqa: E402

CORNERS = ["tt_025C_1v62", "ss_125C_1v62", "ff_n40C_1v62"]
COLORS = {"tt_025C_1v62": "tab:blue", "ss_125C_1v62": "tab:red", "ff_n40C_1v62": "tab:green"}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Plot the bitcell bench's curves at the three 1.62 V corners.")
    parser.add_argument("runs", type=Path, help="folder holding one bench run folder for each corner")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--label", default="", help="run named in the plot titles")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    # butterfly curves, read and hold, one panel a corner
    figure, axes = plt.subplots(1, 3, figsize=(12, 4.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        folder = args.runs / corner
        print(f"plot_bitcell: reading {folder}")
        values, _ = bench_figures(folder)
        read_q = read_curve(folder / "read_q.txt", 3)
        read_qb = read_curve(folder / "read_qb.txt", 2)
        hold_q = read_blocks(folder / "hold_q.txt", 3)[0]
        hold_qb = read_blocks(folder / "hold_qb.txt", 3)[0]
        color = COLORS[corner]
        axis.plot(read_q[:, 0], read_q[:, 1], color=color, label="read")
        axis.plot(read_qb[:, 1], read_qb[:, 0], color=color)
        axis.plot(hold_q[:, 0], hold_q[:, 1], color=color, linestyle="--", label="hold")
        axis.plot(hold_qb[:, 1], hold_qb[:, 0], color=color, linestyle="--")
        axis.set_xlim(0, 1.62)
        axis.set_ylim(0, 1.62)
        axis.set_aspect("equal")
        axis.set_title(f"{corner}\nread SNM {values['read_snm_mv']:.0f} mV, hold SNM {values['hold_snm_mv']:.0f} mV",
                       fontsize=9)
        axis.set_xlabel("q (V)")
        axis.grid(alpha=0.3)
        axis.legend(loc="upper right", fontsize=8)
    axes[0].set_ylabel("qb (V)")
    figure.suptitle(f"bitcell_6t butterfly curves {args.label}".strip(), fontsize=10)
    figure.tight_layout()
    butterfly = args.out / "bitcell_butterfly.png"
    figure.savefig(butterfly, dpi=110, bbox_inches="tight")
    print(f"plot_bitcell: wrote {butterfly}")

    # N-curves, all corners on one plot
    figure, axis = plt.subplots(figsize=(6.5, 4.2))
    for corner in CORNERS:
        read_q = read_curve(args.runs / corner / "read_q.txt", 3)
        inside = (read_q[:, 0] >= 0) & (read_q[:, 0] <= 1.62)
        axis.plot(read_q[inside, 0], 1e6 * read_q[inside, 2], color=COLORS[corner], label=corner)
    axis.axhline(0, color="black", linewidth=0.8)
    axis.set_xlabel("q (V), forced with the word line and both bitlines at vdd")
    axis.set_ylabel("current into q (uA)")
    axis.set_title(f"bitcell_6t N-curves {args.label}".strip(), fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    ncurve = args.out / "bitcell_ncurve.png"
    figure.savefig(ncurve, dpi=110, bbox_inches="tight")
    print(f"plot_bitcell: wrote {ncurve}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
