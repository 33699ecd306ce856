# ============================================================================
# dc_transfer.py   draws the datasheet's DC error figure
# ============================================================================
# Usage: python3 doc/plots/dc_transfer.py OUT.png "title" RUN
# RUN is the output folder of signoff for meeqsense; each dc run folder
# spec/dc/CORNER_frac_F_hirange_R holds the bench's printed figures.
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["typical", "slow_cold", "fast_hot"]
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
FOLDER  = re.compile(r"(\w+?)_frac_([-0-9.]+)_hirange_([01])(?:\.0)?$")
FIGURE  = re.compile(r"^(\w+) = (\S+)$")


def fail(message):
    sys.exit(f"dc_transfer.py: {message}")


def read_points(run):
    points = []
    for folder in sorted(glob.glob(os.path.join(run, "spec", "dc", "*"))):
        match = FOLDER.match(os.path.basename(folder))
        if not match:
            fail(f"{folder}: folder name not understood")
        corner, frac, hirange = match[1], float(match[2]), int(match[3])
        log = os.path.join(folder, "command.log")
        if not os.path.isfile(log):
            fail(f"{log} is missing")
        figures = {}
        with open(log) as handle:
            for line in handle:
                found = FIGURE.match(line.strip())
                if found:
                    figures[found[1]] = float(found[2])
        for name in ("err_pct", "agree_pct"):
            if name not in figures:
                fail(f"{log} has no {name}")
        points.append((corner, frac, hirange, figures["err_pct"], figures["agree_pct"]))
    if not points:
        fail(f"{run} holds no dc runs")
    return points


def main(arguments):
    if len(arguments) != 3:
        fail('usage: dc_transfer.py OUT.png "title" RUN')
    out, title, run = arguments
    points = read_points(run)

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=100, sharey=True)
    for hirange, panel in enumerate(axes):
        for corner in CORNERS:
            chosen = sorted((p for p in points if p[0] == corner and p[2] == hirange), key=lambda p: p[1])
            if not chosen:
                continue
            frac = [100 * p[1] for p in chosen]
            panel.plot(frac, [p[3] for p in chosen], "o-", color=COLOURS[corner], label=f"{corner}, transistors")
            panel.plot(frac, [p[3] + p[4] for p in chosen], "x--", color=COLOURS[corner], label=f"{corner}, model")
        for limit, style in ((2, ":"), (4, "--")):
            panel.axhline(limit, color="0.5", linestyle=style, linewidth=0.8)
            panel.axhline(-limit, color="0.5", linestyle=style, linewidth=0.8)
        panel.set_title(["+/-2.5 uA range", "+/-10 uA range"][hirange], fontsize=9)
        panel.set_xlabel("Input (% FS)")
        panel.grid(True, color="0.9", linewidth=0.5)
    axes[0].set_ylabel("Mean output error (% FS)")
    axes[0].set_ylim(-4.5, 4.5)
    axes[1].legend(fontsize=6, loc="lower left")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"dc_transfer.py: wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
