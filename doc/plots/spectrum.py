# ============================================================================
# spectrum.py   draws a datasheet figure of code spectra
# ============================================================================
# Usage: python3 doc/plots/spectrum.py OUT.png "title" LABEL FILE [LABEL FILE ...]
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

BAND_EDGE = 10e3
WIDTH     = 8.0
HEIGHT    = 4.5
DPI       = 100
LOWEST    = -200.0


def fail(message):
    sys.exit(f"spectrum.py: {message}")


def read_spectrum(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    frequency = []
    power = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if line.startswith("#"):
                continue
            words = line.split()
            try:
                if len(words) != 2:
                    raise ValueError
                f, p = float(words[0]), float(words[1])
            except ValueError:
                fail(f"{path} line {number}: '{line.rstrip()}' is not a frequency and a level")
            # bin 0 has no place on a log axis
            if f > 0:
                frequency.append(f)
                power.append(p)
    if not frequency:
        fail(f"{path} holds no spectrum")
    return frequency, power


def main(arguments):
    if len(arguments) < 4 or len(arguments) % 2:
        fail('usage: spectrum.py OUT.png "title" LABEL FILE [LABEL FILE ...]')
    out, title = arguments[:2]
    runs = [(arguments[i], arguments[i + 1]) for i in range(2, len(arguments), 2)]

    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    lowest = 0.0
    left = right = None
    for label, path in runs:
        frequency, power = read_spectrum(path)
        axes.semilogx(frequency, power, linewidth=0.6, label=label)
        lowest = min(lowest, min(power))
        left = frequency[0] if left is None else min(left, frequency[0])
        right = frequency[-1] if right is None else max(right, frequency[-1])

    # band
    axes.axvspan(left, BAND_EDGE, color="0.92", zorder=0)
    axes.axvline(BAND_EDGE, color="0.4", linewidth=0.8, linestyle="--")
    axes.text(BAND_EDGE, 5, " 10 kHz", color="0.3", fontsize=8, va="bottom")

    # axes
    bottom = max(LOWEST, 20.0 * (lowest // 20.0))
    axes.set_ylim(bottom, 20)
    axes.set_xlim(left, right)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS per bin)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="major", color="0.85", linewidth=0.5)
    axes.legend(fontsize=8, loc="upper left")

    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    print(f"spectrum.py: wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
