# ==============================================================================
# plot_curves.py  S21, S11 and noise figure against frequency
# ==============================================================================
# Reads the sparam and noise runs that `make plots` leaves in build/plots and
# draws doc/curves_tt.png.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

from pufstacklna.noise import read_noise
from pufstacklna.wrdata import column, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "plots" / "spec"
OUTPUT = ROOT / "doc" / "curves_tt.png"


def main():
    try:
        sparam = read_wrdata(RUNS / "sparam" / "tt" / "sparam.dat")
        frequency = column(sparam, "frequency", "sparam.dat") / 1e9
        s21 = column(sparam, "s21_curve_db", "sparam.dat")
        s11 = column(sparam, "s11_curve_db", "sparam.dat")
        noise_frequency, noise_figure = read_noise(RUNS / "noise" / "tt" /
                                                   "noise.dat")
    # NoiseError and WrdataError are both ValueError
    except ValueError as failure:
        print(f"plot_curves: {failure}", file=sys.stderr)
        return 1

    figure, axes = pyplot.subplots(figsize=(9, 4.5), dpi=100)
    axes.plot(frequency, s21, label="S21")
    axes.plot(frequency, s11, label="S11")
    axes.plot(noise_frequency / 1e9, noise_figure, label="NF (.noise, 290 K)")
    for level, style in ((8, ":"), (-7, ":"), (5, "--")):
        axes.axhline(level, color="grey", linestyle=style, linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_xlim(3.1, 10.6)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="center right")
    axes.set_title("pufstacklna at tt, trimmed code, extracted core")
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"plot_curves: wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
