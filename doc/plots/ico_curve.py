# ============================================================================
# ico_curve.py   draws the datasheet's oscillator curve figure
# ============================================================================
# Usage: python3 doc/plots/ico_curve.py OUT.png "title" LABEL PARAMS [LABEL PARAMS ...]
# PARAMS is a model parameter file written by tcl/model.tcl in a run.
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def fail(message):
    sys.exit(f"ico_curve.py: {message}")


def read_tables(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    curve, ring = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                if words[0] == "curve":
                    curve.append(tuple(float(w) for w in words[1:4]))
                elif words[0] == "ico_p":
                    ring.append(tuple(float(w) for w in words[1:3]))
            except ValueError:
                fail(f"{path} line {number} is garbled")
    if len(curve) < 3 or len(ring) < 3:
        fail(f"{path} lacks the transconductor or ring tables")
    return curve, ring


def main(arguments):
    if len(arguments) < 4 or len(arguments) % 2:
        fail('usage: ico_curve.py OUT.png "title" LABEL PARAMS [LABEL PARAMS ...]')
    out, title = arguments[:2]
    runs = [(arguments[i], arguments[i + 1]) for i in range(2, len(arguments), 2)]

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)
    for label, path in runs:
        curve, ring = read_tables(path)
        left.plot([1e6 * i for i, f in ring], [1e-6 * f for i, f in ring], "o-", markersize=3, label=label)
        # frequency of the P ring against the integrator output, through both tables
        frequency = {round(i, 12): f for i, f in ring}
        points = [(v, frequency.get(round(ip, 12))) for v, ip, im in curve]
        points = [(v, f) for v, f in points if f is not None]
        right.plot([v for v, f in points], [1e-6 * f for v, f in points], "o-", markersize=3, label=label)
    left.set_xlabel("Control current (uA)")
    left.set_ylabel("Frequency (MHz)")
    left.set_title("P ring against its control current", fontsize=9)
    right.set_xlabel("Integrator output intp - intm (V)")
    right.set_title("P ring against the integrator output", fontsize=9)
    for axes in (left, right):
        axes.axhline(2.5, color="0.5", linestyle="--", linewidth=0.8)
        axes.grid(True, color="0.9", linewidth=0.5)
    left.legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"ico_curve.py: wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
