# ==============================================================================
# plot_curves.py  S21, S11, S22 and noise figure at the corners
# ==============================================================================
# Reads the sparam and noise runs that `make plots` leaves in build/plots and
# draws doc/curves_corners.png.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

from pufstacklna.noise import read_noise
from pufstacklna.wrdata import column, read_wrdata

ROOT    = Path(__file__).resolve().parent.parent
RUNS    = ROOT / "build" / "plots" / "spec"
OUTPUT  = ROOT / "doc" / "curves_corners.png"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")

# panel, curve, limit line
PANELS = (("S21 (dB)", "s21_curve_db", 8.0),
          ("S11 (dB)", "s11_curve_db", -7.0),
          ("S22 (dB)", "s22_curve_db", None),
          ("noise figure (dB, .noise, 290 K)", None, 5.0))


def read_corner(corner):
    path = RUNS / "sparam" / corner / "sparam.dat"
    sparam = read_wrdata(path)
    curves = {"frequency": column(sparam, "frequency", path) / 1e9}
    for _, name, _ in PANELS:
        if name:
            curves[name] = column(sparam, name, path)
    noise_frequency, noise_figure = read_noise(RUNS / "noise" / corner /
                                               "noise.dat")
    curves["noise_frequency"] = noise_frequency / 1e9
    curves["noise_figure"] = noise_figure
    return curves


def main():
    try:
        runs = {corner: read_corner(corner) for corner in CORNERS}
    # NoiseError and WrdataError are both ValueError
    except ValueError as failure:
        print(f"plot_curves: {failure}", file=sys.stderr)
        return 1

    figure, grid = pyplot.subplots(2, 2, figsize=(9, 6), dpi=100,
                                   sharex=True)
    for axes, (label, name, limit) in zip(grid.flat, PANELS):
        for corner, curves in runs.items():
            if name:
                axes.plot(curves["frequency"], curves[name], label=corner)
            else:
                axes.plot(curves["noise_frequency"], curves["noise_figure"],
                          label=corner)
        if limit is not None:
            axes.axhline(limit, color="grey", linestyle=":", linewidth=0.8)
        axes.set_ylabel(label)
        axes.set_xlim(3.1, 10.6)
        axes.grid(True, linewidth=0.3)
    for axes in grid[1]:
        axes.set_xlabel("frequency (GHz)")
    grid[0][0].legend(loc="lower center", fontsize=8)
    figure.suptitle("pufstacklna, trimmed code, extracted core")
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"plot_curves: wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
