# ==============================================================================
# noise.py  noise figure from ngspice input-referred noise
# ==============================================================================

import argparse
import os
import sys

import numpy

from pufstacklna.raw import RawError, read_raw
from pufstacklna.wrdata import WrdataError, column, in_run_folder, read_wrdata

BOLTZMANN = 1.380649e-23    # J/K
T0        = 290.0           # K, noise figure reference
SOURCE    = 50.0            # ohm

BAND_LOW  = 3.1e9           # Hz
BAND_HIGH = 10.6e9          # Hz

# Band edges count when within this share of the edge, so that a point
# printed as 1.06000000e+10 lies in the band.
EDGE_TOLERANCE = 1e-6

# Spot frequencies need a point within this share of them.
SPOT_TOLERANCE = 0.05

SPOTS = (("nf_3p1_db", 3.1e9), ("nf_6_db", 6.0e9), ("nf_10p6_db", 10.6e9))

# Blocks whose share of the output noise is reported, by instance path in
# the schematic. The buffer's share holds its two coils.
GROUPS = (("q2", (".xstack.xq2",)),
          ("bias", (".xbias.",)),
          ("buffer", (".xbuffer.", ".xlna.xlc3.", ".xlna.xle3.")))
CONTRIBUTION_FREQUENCY = 10.6e9

# The extracted core is flat and its devices are numbered, so there each
# device goes to a block by the core nets it touches, in this order.
CORE_CELL    = "lna_core"
BLOCK_CELLS  = ("stack", "buffer", "bias")
BUFFER_NETS  = {"e3", "e3feed", "c3", "vc3f", "floor", "rfout"}
Q2_NETS      = {"b2", "e2"}
STACK_NETS   = {"b1", "e1", "c1", "x", "cp", "b2", "e2", "c2", "pk"}
SUPPLY_NETS  = {"vdd", "vss"}
BUFFER_COILS = (".xlna.xlc3.", ".xlna.xle3.")


class NoiseError(ValueError):
    """Noise data that cannot give a noise figure."""


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

def noise_figure_db(inoise_v_per_rthz, source_ohm=SOURCE, t0=T0):
    """Noise figure in dB from the input-referred noise density.

    The density (V/sqrt(Hz), referred to the source EMF) must hold the
    circuit's noise alone, so the deck makes its source and load resistors
    noiseless. NF = 10 log10(1 + v^2 / (4 k t0 R)). Works on arrays.
    """
    density = numpy.asarray(inoise_v_per_rthz, dtype=float)
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density < 0.0):
        raise NoiseError("noise density must be finite and not negative")
    if not source_ohm > 0.0 or not t0 > 0.0:
        raise NoiseError("source resistance and temperature must be positive")
    return 10.0 * numpy.log10(1.0 + density**2
                              / (4.0 * BOLTZMANN * t0 * source_ohm))


def read_noise(path):
    """Return (frequency, noise figure in dB) arrays from a wrdata file."""
    data = read_wrdata(path)
    frequency = column(data, "frequency", path)
    density = column(data, "inoise_spectrum", path)
    if numpy.any(frequency <= 0.0):
        raise NoiseError(f"{path}: frequencies must be positive")
    return frequency, noise_figure_db(density)


def _in_band(frequency, f_low, f_high):
    return ((frequency >= f_low * (1.0 - EDGE_TOLERANCE))
            & (frequency <= f_high * (1.0 + EDGE_TOLERANCE)))


def nf_max_db(path, f_low=BAND_LOW, f_high=BAND_HIGH):
    """Greatest noise figure in [f_low, f_high] and its frequency.

    The band is inclusive and must hold at least two points. Of equal
    values, the lowest frequency is returned.
    """
    frequency, figure = read_noise(path)
    return worst_in_band(frequency, figure, f_low, f_high, path)


def worst_in_band(frequency, figure, f_low=BAND_LOW, f_high=BAND_HIGH,
                  where="data"):
    """Greatest value of `figure` in [f_low, f_high] and its frequency."""
    band = _in_band(frequency, f_low, f_high)
    if numpy.count_nonzero(band) < 2:
        raise NoiseError(f"{where}: fewer than 2 points from {f_low:g} to "
                         f"{f_high:g} Hz")
    band_frequency = frequency[band]
    band_figure = figure[band]
    worst = int(numpy.argmax(band_figure))
    return float(band_figure[worst]), float(band_frequency[worst])


def nf_at(frequency, figure, spot):
    """Noise figure at the point nearest `spot`, which must lie within 5%."""
    return float(figure[nf_point(frequency, spot)])


# ------------------------------------------------------------------------------
# Contributions
# ------------------------------------------------------------------------------

def device_noise(raw):
    """Each device's output noise density, V/sqrt(Hz), from a raw noise plot.

    ngspice lists every device as onoise_<device> and again each of its
    sources as onoise_<device>_<source>. Only whole devices are kept: their
    squares add up to onoise_spectrum squared, which is checked.
    """
    if "onoise_spectrum" not in raw or "frequency" not in raw:
        raise NoiseError("raw noise plot has no frequency or onoise_spectrum")
    names = [name for name in raw
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in names
               if not any(other != name and name.startswith(other + "_")
                          for other in names)]
    if not devices:
        raise NoiseError("raw noise plot lists no device")
    total = raw["onoise_spectrum"] ** 2
    summed = sum(raw[name] ** 2 for name in devices)
    if not numpy.allclose(summed, total, rtol=1e-3, atol=0.0):
        raise NoiseError("device noise does not add up to onoise_spectrum")
    return {name[len("onoise_"):]: raw[name] for name in devices}


def group_shares(raw, frequency, groups=GROUPS):
    """Share of the output noise power of each group at the nearest point.

    Each group is a name and the instance paths (one or more) whose devices
    it holds.
    """
    nearest = nf_point(raw["frequency"], frequency)
    devices = device_noise(raw)
    total = raw["onoise_spectrum"][nearest] ** 2
    shares = {}
    for name, patterns in groups:
        if isinstance(patterns, str):
            patterns = (patterns,)
        members = [device for device in devices
                   if any(pattern in device for pattern in patterns)]
        if not members:
            raise NoiseError(f"no device matches "
                             f"{' or '.join(map(repr, patterns))} for {name}")
        shares[name] = sum(devices[device][nearest] ** 2
                           for device in members) / total
    return shares


def core_instances(text, cell=CORE_CELL):
    """Instances of subcircuit `cell` in a netlist: (name, nets, model)."""
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    instances = []
    inside = False
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            words = [field for field in fields[1:] if "=" not in field]
            if len(words) < 2:
                raise NoiseError(f"cannot read the instance line {line!r}")
            instances.append((keyword, [net.lower() for net in words[:-1]],
                              words[-1].lower()))
    if not instances:
        raise NoiseError(f"the netlist holds no instance of subcircuit "
                         f"{cell}")
    return instances


def core_block(nets):
    """Block of an extracted core device from the core nets it touches."""
    touched = set(nets)
    if touched & BUFFER_NETS or any(net.startswith("xbuffer_")
                                    for net in nets):
        return "buffer"
    if Q2_NETS <= touched:
        return "q2"
    if touched & STACK_NETS or any(net.startswith("xstack_") for net in nets):
        return "stack"
    if touched - SUPPLY_NETS:
        return "bias"
    return "supply"


def netlist_groups(text):
    """Groups for the core in a netlist: by path for the schematic, whose
    core holds the block subcircuits, and by nets for an extracted core."""
    instances = core_instances(text)
    if any(model in BLOCK_CELLS for _, _, model in instances):
        return GROUPS
    members = {"q2": [], "bias": [], "buffer": list(BUFFER_COILS)}
    for name, nets, _ in instances:
        block = core_block(nets)
        if block in members:
            members[block].append(f".xcore.{name}.")
    return tuple((name, tuple(members[name]))
                 for name, _ in GROUPS)


def nf_point(frequency, spot):
    """Index of the point nearest `spot`, which must lie within 5%."""
    nearest = int(numpy.argmin(numpy.abs(frequency - spot)))
    if abs(frequency[nearest] - spot) > SPOT_TOLERANCE * spot:
        raise NoiseError(f"no point near {spot:g} Hz (nearest "
                         f"{frequency[nearest]:g} Hz)")
    return nearest


def nf_part_db(inoise, share):
    """Noise figure less the figure without a part holding `share` of it."""
    return float(noise_figure_db(inoise)
                 - noise_figure_db(inoise * numpy.sqrt(1.0 - share)))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pufstacklna.noise",
        description="Noise figure from an ngspice wrdata file of frequency "
                    "and inoise_spectrum, source at 290 K.")
    parser.add_argument("path", nargs="?",
                        help="wrdata file (default $SIGNOFF_DIR/noise.dat)")
    parser.add_argument("--contributions", metavar="RAW",
                        help="ASCII raw file of the same noise run; prints "
                             "the shares of Q2, the bias and the buffer at "
                             "10.6 GHz")
    parser.add_argument("--netlist", metavar="SPICE",
                        help="netlist holding the core, schematic or "
                             "extracted, that sorts the devices into blocks "
                             "(default: by schematic paths)")
    arguments = parser.parse_args(argv)

    if arguments.path is None and not os.environ.get("SIGNOFF_DIR"):
        print("noise: no file given and SIGNOFF_DIR is not set",
              file=sys.stderr)
        return 2
    path = in_run_folder(arguments.path or "noise.dat")
    raw_path = arguments.contributions
    if raw_path:
        raw_path = in_run_folder(raw_path)
    netlist_path = arguments.netlist
    if netlist_path:
        netlist_path = in_run_folder(netlist_path)

    try:
        frequency, figure = read_noise(path)
        worst, worst_frequency = worst_in_band(frequency, figure, where=path)
        spots = [(name, nf_at(frequency, figure, spot))
                 for name, spot in SPOTS]
        parts = []
        if raw_path:
            raw = read_raw(raw_path)
            groups = GROUPS
            if netlist_path:
                try:
                    with open(netlist_path, encoding="utf-8") as stream:
                        groups = netlist_groups(stream.read())
                except (OSError, UnicodeDecodeError) as error:
                    raise NoiseError(f"{netlist_path}: cannot read "
                                     f"({error})") from None
            shares = group_shares(raw, CONTRIBUTION_FREQUENCY, groups)
            density = column(read_wrdata(path), "inoise_spectrum", path)
            inoise = density[nf_point(frequency, CONTRIBUTION_FREQUENCY)]
            for name, share in shares.items():
                parts.append((f"{name}_noise_share_pct", 100.0 * share))
                parts.append((f"{name}_nf_part_db", nf_part_db(inoise, share)))
    except (NoiseError, WrdataError, RawError) as failure:
        print(f"noise: {failure}", file=sys.stderr)
        return 2

    print(f"nf_max_db = {worst:.4f}")
    print(f"nf_max_freq_ghz = {worst_frequency / 1e9:.4f}")
    for name, value in spots + parts:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
