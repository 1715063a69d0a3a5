# =====================================================================
#  plots.py -- datasheet plots from the sign-off run records
# =====================================================================
"""Draw the datasheet's curves from a signoff run folder.

The records are the files that the settle, speedup, loop, noise and ramp
benches write at each corner. The PNG files it writes to doc/ are
generated files.
"""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sahra.settling import RecordError, crossings, read_wrdata

HOLD_SPAN = 60e-9


def long_holds(time, marker):
    edges, rising = crossings(time, marker, 0.5 * np.max(marker))
    return [start for start, stop, up in zip(edges, edges[1:], rising)
            if up and stop - start > 400e-9]


def hold_error(path, index):
    time, (marker, output) = read_wrdata(path, 2)
    starts = long_holds(time, marker)
    if index >= len(starts):
        raise RecordError(f"{path}: no long hold number {index + 1}")
    start = starts[index]
    initial, final = np.interp([start, start + 480e-9], time, output)
    inside = (time >= start) & (time <= start + HOLD_SPAN)
    return 1e9 * (time[inside] - start), np.abs(output[inside] - final) / abs(final - initial) * 100


# ---------------------------------------------------------------------
#  Figures
# ---------------------------------------------------------------------

def draw(curves, title, path, marker=None):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for (time, error), label in curves:
        axes.semilogy(time, error, label=label, linewidth=1)
    axes.axhline(0.1, color="k", linewidth=0.6, linestyle="--")
    if marker is not None:
        axes.axvline(marker, color="k", linewidth=0.6, linestyle=":")
    axes.set_ylim(1e-4, 200)
    axes.set_xlabel("time into hold (ns)")
    axes.set_ylabel("error, % of the step")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
HOLD_LABELS = ["d = +1", "d = -1", "d = 0, +0.2 V", "d = 0, -0.2 V",
               "d = +1, -0.23 V", "d = -1, +0.23 V", "d = 0, +0.23 V", "d = 0, -0.23 V"]


def read_printed(path, columns):
    """Rows of an ngspice 'print ... > file' listing, index column dropped."""
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    rows = []
    for line in path.read_text().splitlines():
        tokens = line.split()
        if not tokens or not tokens[0].isdigit():
            continue
        try:
            values = [float(token.rstrip(",")) for token in tokens[1:]]
        except ValueError:
            raise RecordError(f"{path}: not a number in '{line.strip()}'")
        if len(values) != columns:
            raise RecordError(f"{path}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if not rows:
        raise RecordError(f"{path}: no rows")
    return np.array(rows).T


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ---------------------------------------------------------------------
#  Settling at every corner and code
# ---------------------------------------------------------------------

def settle_figure(run, out):
    figure, panels = plt.subplots(2, 2, figsize=(8, 5.6), dpi=90, sharex=True, sharey=True)
    for axes, corner in zip(panels.flat, CORNERS):
        record = run / "settle" / corner / "settle.dat"
        for index, label in enumerate(HOLD_LABELS):
            time, error = hold_error(record, index)
            axes.semilogy(time, error, label=label, linewidth=0.9)
        axes.axhline(0.1, color="k", linewidth=0.6, linestyle="--")
        axes.axvline(40, color="k", linewidth=0.6, linestyle=":")
        axes.set_ylim(1e-4, 200)
        axes.set_title(corner, fontsize=9)
    for axes in panels[1]:
        axes.set_xlabel("time from p2 rise (ns)")
    for axes in panels[:, 0]:
        axes.set_ylabel("error, % of the step")
    panels[0, 0].legend(fontsize=6)
    figure.suptitle("Settling of the extracted core", fontsize=10)
    save(figure, out / "settle_corners.png")


def speedup_figure(run, out):
    folder = run / "speedup" / "tt"
    curves = [(hold_error(folder / "with_rf.dat", 0), "with rf"),
              (hold_error(folder / "rf_shorted.dat", 0), "rf shorted")]
    draw(curves, "Pole-zero cancellation at tt, d = +1, extracted core", out / "speedup_tt.png")


# ---------------------------------------------------------------------
#  Loop gain, noise density and residue transfer
# ---------------------------------------------------------------------

def loop_figure(run, out, case="dzero"):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(5.5, 5), dpi=90, sharex=True)
    for corner in CORNERS:
        frequency, gain, phase = read_printed(run / "loop" / corner / f"loop_{case}.txt", 3)
        gain_axes.semilogx(frequency, gain, label=corner, linewidth=1)
        phase_axes.semilogx(frequency, phase, label=corner, linewidth=1)
    gain_axes.axhline(0, color="k", linewidth=0.6, linestyle="--")
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.legend(fontsize=7)
    gain_axes.set_title("Differential hold loop, d = 0, extracted core", fontsize=9)
    save(figure, out / "loop_gain.png")


def noise_figure(run, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    for corner in CORNERS:
        frequency, (density,) = read_wrdata(run / "noise" / f"{corner}_temp_85" / "noise.dat", 1, 50)
        axes.loglog(frequency, density * 1e9, label=f"{corner}, 85 C", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("Differential output noise density in hold, .noise", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, out / "noise_density.png")


def ramp_figure(run, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    for corner in CORNERS:
        inputs, residues = read_printed(run / "ramp" / corner / "ramp.txt", 2)
        axes.plot(inputs, residues, ".", markersize=3, label=corner)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("residue (V)")
    axes.set_title("Residue transfer over a full-scale ramp, extracted core", fontsize=9)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "ramp_transfer.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sahra.plots")
    parser.add_argument("run", type=Path, help="spec folder of a signoff run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    try:
        settle_figure(args.run, args.out)
        speedup_figure(args.run, args.out)
        loop_figure(args.run, args.out)
        noise_figure(args.run, args.out)
        ramp_figure(args.run, args.out)
    except RecordError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
