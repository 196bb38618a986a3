# ==============================================================================
# noise_contributions.py  raw noise plots for the contribution tests
# ==============================================================================
# Q2 1 nV, buffer sqrt(3) nV (its source listed twice, as ngspice does) and
# bias 0.1 nV per sqrt(Hz), at 6 and 10.6 GHz. tests/test_raw.py writes the
# files into its own temporary folder, so no raw file is kept.

import math

NAMES = ["frequency", "onoise_spectrum",
         "onoise_q.xlna.xcore.xstack.xq2a.qnpn13g2",
         "onoise_q.xlna.xcore.xstack.xq2a.qnpn13g2_ic",
         "onoise_n.xlna.xcore.xbuffer.xre3.nr1",
         "onoise_n.xlna.xcore.xbuffer.xre3.nr1_body",
         "onoise_n.xlna.xcore.xbuffer.xre3.nr1_body",
         "onoise_q.xlna.xcore.xbias.xd1a.qnpn13g2"]


def lines(flags="real"):
    q2, buffer, bias = 1e-9, math.sqrt(3) * 1e-9, 0.1e-9
    total = math.sqrt(q2**2 + buffer**2 + bias**2)
    points = [[frequency, total, q2, q2, buffer, buffer / 2, buffer / 2, bias]
              for frequency in (6e9, 10.6e9)]
    text = ["Title: noise contributions test case, written by "
            "tests/cases/noise_contributions.py",
            "Date: none", "Plotname: Noise Spectral Density Curves",
            f"Flags: {flags}", f"No. Variables: {len(NAMES)}",
            f"No. Points: {len(points)}", "Variables:"]
    text += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(NAMES)]
    text.append("Values:")
    for index, point in enumerate(points):
        text.append(f" {index}\t{point[0]:.10e}")
        text += [f"\t{value:.10e}" for value in point[1:]]
    return text


def write_cases(folder):
    """Write the good raw file and its four spoiled copies into `folder`."""
    good = lines()
    unbalanced = list(good)
    unbalanced[good.index(" 1\t1.0600000000e+10") + 1] = "\t5.0000000000e-09"
    cases = {
        "noise_contributions.raw": good,
        "noise_contributions_short.raw": good[:-3],
        "noise_contributions_garbled.raw":
            [line.replace("1.7320508076e-09", "1.73x0508076e-09")
             for line in good],
        "noise_contributions_complex.raw": lines("complex"),
        "noise_contributions_unbalanced.raw": unbalanced,
    }
    for name, text in cases.items():
        with open(folder / name, "w", encoding="ascii") as stream:
            stream.write("\n".join(text) + "\n")
