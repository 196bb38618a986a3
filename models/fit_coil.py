# ==============================================================================
# fit_coil.py  fit the lumped coil for a flat Q of 10
# ==============================================================================
"""Fit the coil ladder of models/coil.sp and print its .param lines.

The coil is a series resistor and two parallel R-L sections in series, all
scaled by the inductance. One section has its corner near mid-band and one far
above the band. The fit holds Q to 10 and the effective inductance to its
nominal value from 3.1 to 10.6 GHz, and keeps Q between 5.5 and 14 from 1 to
20 GHz and the DC resistance under 0.9 ohm per nH.
"""

import numpy as np

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
Q_TARGET = 10.0
Q_TOLERANCE = 0.015
L_TOLERANCE = 0.03
BAND_GHZ = np.geomspace(3.1, 10.6, 200)
OUTSIDE_GHZ = np.concatenate([np.geomspace(1.0, 3.1, 30), np.geomspace(10.6, 20.0, 30)])
Q_OUTSIDE = (5.5, 14.0)
DC_RESISTANCE_MAX = 0.9
NAMES = ["r_series", "l_mid", "r_mid", "l_main", "r_main"]


# ------------------------------------------------------------------------------
# Model (frequency in GHz, inductance in nH, resistance in ohm, for 1 nH)
# ------------------------------------------------------------------------------
def values(p):
    """Series R, then L and R of each section, from log parameters."""
    r_series, l_mid, f_mid, l_main, f_main = np.exp(np.clip(p, -15.0, 10.0))
    return np.array([r_series, l_mid, 2 * np.pi * f_mid * l_mid,
                     l_main, 2 * np.pi * f_main * l_main])


def impedance(v, f_ghz):
    s = 2j * np.pi * f_ghz
    r_series, l_mid, r_mid, l_main, r_main = v
    mid = s * l_mid * r_mid / (s * l_mid + r_mid)
    main = s * l_main * r_main / (s * l_main + r_main)
    return r_series + mid + main


def figures(v):
    z = impedance(v, BAND_GHZ)
    q = z.imag / z.real
    inductance = z.imag / (2 * np.pi * BAND_GHZ)
    z_out = impedance(v, OUTSIDE_GHZ)
    return q, inductance, z_out.imag / z_out.real


def cost(p, power=60):
    v = values(p)
    q, inductance, q_out = figures(v)
    centre = 0.5 * (inductance.max() + inductance.min())
    errors = np.concatenate([(q / Q_TARGET - 1) / Q_TOLERANCE,
                             (inductance / centre - 1) / L_TOLERANCE])
    spread = np.mean(np.abs(errors) ** power) ** (1 / power)
    outside = np.sum(np.maximum(0, q_out - Q_OUTSIDE[1]) + np.maximum(0, Q_OUTSIDE[0] - q_out))
    dc = max(0.0, v[0] / centre - DC_RESISTANCE_MAX) * 10
    return spread + outside + dc


# ------------------------------------------------------------------------------
# Nelder-Mead minimizer
# ------------------------------------------------------------------------------
def minimize(function, start, step, iterations=4000, tolerance=1e-12):
    n = len(start)
    points = np.array([start] + [start + step * np.eye(n)[i] for i in range(n)])
    costs = np.array([function(x) for x in points])
    for _ in range(iterations):
        order = np.argsort(costs)
        points, costs = points[order], costs[order]
        if costs[-1] - costs[0] < tolerance:
            break
        centre = points[:-1].mean(axis=0)
        reflected = centre + (centre - points[-1])
        cost_reflected = function(reflected)
        if cost_reflected < costs[0]:
            expanded = centre + 2 * (centre - points[-1])
            cost_expanded = function(expanded)
            if cost_expanded < cost_reflected:
                points[-1], costs[-1] = expanded, cost_expanded
            else:
                points[-1], costs[-1] = reflected, cost_reflected
        elif cost_reflected < costs[-2]:
            points[-1], costs[-1] = reflected, cost_reflected
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            cost_contracted = function(contracted)
            if cost_contracted < costs[-1]:
                points[-1], costs[-1] = contracted, cost_contracted
            else:
                points = points[0] + 0.5 * (points - points[0])
                costs = np.array([function(x) for x in points])
    best = int(np.argmin(costs))
    return points[best], costs[best]


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
def fit():
    p = np.log([0.6, 0.1, 5.0, 0.9, 200.0])
    for restart in range(8):
        p, _ = minimize(cost, p, 0.3 if restart == 0 else 0.05)
    v = values(p)
    _, inductance, _ = figures(v)
    v = v / (0.5 * (inductance.max() + inductance.min()))
    return np.array([float("%.5g" % x) for x in v])


def main():
    v = fit()
    q, inductance, q_out = figures(v)
    width = max(len(name) for name in NAMES)
    units = ["ohm per nH", "nH per nH", "ohm per nH", "nH per nH", "ohm per nH"]
    for name, value, unit in zip(NAMES, v, units):
        print(".param %-*s = %-8.5g ; %s" % (width, name, value, unit))
    print("* Q %.3f to %.3f, L %.4f to %.4f of nominal, 3.1 to 10.6 GHz"
          % (q.min(), q.max(), inductance.min(), inductance.max()))
    print("* Q %.2f to %.2f from 1 to 20 GHz, DC resistance %.3f ohm per nH"
          % (min(q.min(), q_out.min()), max(q.max(), q_out.max()), v[0]))


if __name__ == "__main__":
    main()
