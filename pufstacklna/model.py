# ==============================================================================
# model.py  parameters of the Verilog-A model from transistor runs
# ==============================================================================

import math
import warnings
from dataclasses import dataclass, field

import numpy

from pufstacklna.bench import SPARAMETER_COLUMNS as COLUMNS
from pufstacklna.noise import BOLTZMANN, T0
from pufstacklna.trim import CODES
from pufstacklna.wrdata import column, read_wrdata

OMEGA         = 2.0 * math.pi * 1e9     # rad/s, the model's unit of s
SECTIONS      = 5                       # per admittance, as in models/lna.va
PORT_OHM      = 50.0

# fit range and the band in which the fit is held
FIT_LOW_HZ    = 1.5e9
FIT_HIGH_HZ   = 14e9
# the fits tried in turn: range and capacitance term
FIT_CHOICES   = [(FIT_LOW_HZ, FIT_HIGH_HZ, True),
                 (FIT_LOW_HZ, FIT_HIGH_HZ, False),
                 (1.0e9,      16e9,        False),
                 (0.1e9,      20e9,        False)]
BAND_LOW_HZ   = 3.1e9
BAND_HIGH_HZ  = 10.6e9

# largest relative error of a fitted admittance in the band
FIT_TOLERANCE = 0.02
# largest error of the fitted noise figure in the band
NOISE_TOLERANCE_DB = 0.2
# largest error of the straight-line core current, against the mean
CURRENT_TOLERANCE = 0.02
# least step per code, against the mean (the DAC's is 4% of target)
CURRENT_STEP_FLOOR = 0.005

# unused sections: no output, a stable pole pair at 1 GHz
IDLE_SECTION  = (0.0, 0.0, 1.0, 1.0)


class ModelError(ValueError):
    """Data that the model cannot be fitted to, or a fit that misses."""


# ------------------------------------------------------------------------------
# Admittance in sections
# ------------------------------------------------------------------------------

@dataclass
class Admittance:
    """Y(s) = d + s c + sum of (b1 s + b0) / (s^2 + a1 s + a0), s in OMEGA."""
    d: float
    c: float
    sections: list = field(default_factory=list)

    def __call__(self, frequency):
        frequency = numpy.asarray(frequency, dtype=float)
        s = 1j * frequency * (2.0 * math.pi / OMEGA)
        value = self.d + 1j * 2.0 * math.pi * frequency * self.c
        for b0, b1, a0, a1 in self.sections:
            value = value + (b1 * s + b0) / (s * s + a1 * s + a0)
        return value

    def parameters(self, prefix):
        values = {f"{prefix}_d": self.d, f"{prefix}_c": self.c}
        padded = list(self.sections) + [IDLE_SECTION] * (SECTIONS
                                                         - len(self.sections))
        for index, (b0, b1, a0, a1) in enumerate(padded, start=1):
            values[f"{prefix}_{index}_b0"] = b0
            values[f"{prefix}_{index}_b1"] = b1
            values[f"{prefix}_{index}_a0"] = a0
            values[f"{prefix}_{index}_a1"] = a1
        return values


def sections_from_poles(poles, residues):
    """Sections from skrf's poles (upper half plane) and residues, in rad/s.

    A complex pole stands for its conjugate pair. Real poles are paired
    into one section; a lone real pole gets a section with a double pole,
    one of which its zero cancels.
    """
    sections = []
    real = []
    for pole, residue in zip(poles, residues):
        p = complex(pole) / OMEGA
        r = complex(residue) / OMEGA
        if p.imag == 0.0:
            real.append((p.real, r.real))
            continue
        sections.append((-2.0 * (r * p.conjugate()).real, 2.0 * r.real,
                         abs(p) ** 2, -2.0 * p.real))
    while len(real) >= 2:
        (p1, r1), (p2, r2) = real.pop(0), real.pop(0)
        sections.append((-(r1 * p2 + r2 * p1), r1 + r2, p1 * p2, -(p1 + p2)))
    if real:
        p, r = real.pop()
        sections.append((-r * p, r, p * p, -2.0 * p))
    return sections


def fit_admittance(frequency, values, name, terminated=False):
    """Vector-fit one admittance over the fit range and check it in the band.

    With terminated set, the admittance is a port's own, which must stay
    stable when closed by the port resistance.
    """
    import skrf

    frequency = numpy.asarray(frequency, dtype=float)
    values = numpy.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != values.shape:
        raise ModelError(f"{name}: frequency and values differ in shape")
    if not (numpy.all(numpy.isfinite(frequency))
            and numpy.all(numpy.isfinite(values))):
        raise ModelError(f"{name}: a value is not finite")
    if numpy.any(numpy.diff(frequency) <= 0.0):
        raise ModelError(f"{name}: frequency is not rising")
    inside = (frequency >= FIT_LOW_HZ) & (frequency <= FIT_HIGH_HZ)
    band = (frequency >= BAND_LOW_HZ) & (frequency <= BAND_HIGH_HZ)
    if frequency[0] > FIT_LOW_HZ or frequency[-1] < FIT_HIGH_HZ:
        raise ModelError(f"{name}: data from {frequency[0]:g} to "
                         f"{frequency[-1]:g} Hz do not cover the fit range")
    if numpy.count_nonzero(inside) < 8 * SECTIONS:
        raise ModelError(f"{name}: too few points in the fit range")

    # The vector fit leaves the admittance free outside its range, where a
    # port's fit can come out active and oscillate once closed. The first
    # choice that holds in the band, with stable poles and a stable closed
    # port, is kept.
    failure = None
    for low, high, proportional in FIT_CHOICES:
        inside = (frequency >= low) & (frequency <= high)
        network = skrf.Network(
            frequency=skrf.Frequency.from_f(frequency[inside], unit="hz"),
            y=values[inside].reshape(-1, 1, 1), z0=PORT_OHM)
        try:
            return _fit_once(network, frequency[band], values[band], name,
                             proportional, terminated)
        except ModelError as error:
            failure = error
    raise failure


def _fit_once(network, frequency, values, name, proportional, terminated):
    import skrf

    fitter = skrf.vectorFitting.VectorFitting(network)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitter.vector_fit(n_poles_real=0, n_poles_cmplx=SECTIONS,
                          parameter_type="y", fit_constant=True,
                          fit_proportional=proportional)
    sections = sections_from_poles(fitter.poles, fitter.residues[0])
    if len(sections) > SECTIONS:
        raise ModelError(f"{name}: {len(sections)} sections needed, the model "
                         f"holds {SECTIONS}")
    for b0, b1, a0, a1 in sections:
        if not (a0 > 0.0 and a1 > 0.0):
            raise ModelError(f"{name}: fitted pole pair a0 {a0:g}, a1 {a1:g} "
                             f"is not stable")
    capacitance = float(fitter.proportional_coeff[0]) if proportional else 0.0
    admittance = Admittance(float(fitter.constant_coeff[0]), capacitance,
                            sections)
    if terminated:
        if capacitance < 0.0:
            raise ModelError(f"{name}: fitted capacitance {capacitance:g} F "
                             f"is negative")
        check_terminated(admittance, name)

    error = numpy.abs(admittance(frequency) - values)
    relative = float(numpy.max(error / numpy.abs(values)))
    if not relative <= FIT_TOLERANCE:
        raise ModelError(f"{name}: fit misses by {100 * relative:.2f}% in "
                         f"the band (at most {100 * FIT_TOLERANCE:.0f}%)")
    return admittance


def terminated_poles(admittance, port_ohm=PORT_OHM):
    """Poles of the admittance closed by the port resistance, in OMEGA.

    They are the roots of 1 + R Y(s); all must lie in the left half plane,
    or the model oscillates in a transient.
    """
    P = numpy.polynomial.Polynomial
    denominators = [P([a0, a1, 1.0]) for _, _, a0, a1 in admittance.sections]
    common = P([1.0])
    for denominator in denominators:
        common = common * denominator
    numerator = P([admittance.d, admittance.c * OMEGA]) * common
    for index, (b0, b1, _, _) in enumerate(admittance.sections):
        term = P([b0, b1])
        for other, denominator in enumerate(denominators):
            if other != index:
                term = term * denominator
        numerator = numerator + term
    return (common + port_ohm * numerator).roots()


def check_terminated(admittance, name, port_ohm=PORT_OHM):
    roots = terminated_poles(admittance, port_ohm)
    unstable = [root for root in roots if root.real >= 0.0]
    if unstable:
        worst = max(unstable, key=lambda root: root.real)
        raise ModelError(f"{name}: closed by {port_ohm:g} ohm it has a pole "
                         f"at {worst.real:.3g}{worst.imag:+.3g}j GHz x 2 pi")


# ------------------------------------------------------------------------------
# S-parameters
# ------------------------------------------------------------------------------

def read_sparameters(path):
    """Frequency and S (n, 2, 2) from an ngspice wrdata file."""
    data = read_wrdata(path)
    frequency = column(data, "frequency", path)
    parts = [column(data, name, path) for name in COLUMNS]
    s = numpy.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = parts[0] + 1j * parts[1]
    s[:, 1, 0] = parts[2] + 1j * parts[3]
    s[:, 0, 1] = parts[4] + 1j * parts[5]
    s[:, 1, 1] = parts[6] + 1j * parts[7]
    return frequency, s


def admittance_matrix(s, port_ohm=PORT_OHM):
    """Y = (I - S)(I + S)^-1 / R for ports of equal resistance."""
    s = numpy.asarray(s, dtype=complex)
    unit = numpy.eye(2)
    return numpy.array([(unit - matrix) @ numpy.linalg.inv(unit + matrix)
                        for matrix in s]) / port_ohm


def model_s21(y11, y21, y22, frequency, port_ohm=PORT_OHM):
    """S21 of the unilateral model between two ports of port_ohm."""
    g = 1.0 / port_ohm
    return (-2.0 * g * y21(frequency)
            / ((y11(frequency) + g) * (y22(frequency) + g)))


# ------------------------------------------------------------------------------
# Noise, current, gain against code, held-out codes, cubic term
# ------------------------------------------------------------------------------

NOISE_BASIS_NAMES = ("noise_flat", "noise_rising", "noise_falling")


def noise_basis(frequency):
    x = numpy.asarray(frequency, dtype=float) / 1e9
    return numpy.stack([numpy.ones_like(x), x * x, 1.0 / (x * x)],
                       axis=1)


def noise_figure_db(density_squared, source_ohm=PORT_OHM):
    return 10.0 * numpy.log10(1.0 + density_squared
                              / (4.0 * BOLTZMANN * T0 * source_ohm))


def fit_noise(frequency, input_density):
    """Non-negative weights of the three noise shapes, in V^2/Hz.

    input_density is the amplifier's own input-referred noise in V/sqrt(Hz),
    referred to the source EMF, from .noise with a noiseless source.
    """
    from scipy.optimize import nnls

    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(input_density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape \
            or frequency.size < 3:
        raise ModelError("noise needs equal lists of at least 3 points")
    if not (numpy.all(numpy.isfinite(frequency))
            and numpy.all(numpy.isfinite(density))
            and numpy.all(frequency > 0.0) and numpy.all(density > 0.0)):
        raise ModelError("noise holds a value that is not finite and "
                         "positive")
    power = density**2
    basis = noise_basis(frequency)
    # relative weighting, so each point counts alike
    weights, _ = nnls(basis / power[:, None], numpy.ones_like(power))
    fitted = basis @ weights
    error = numpy.max(numpy.abs(noise_figure_db(fitted)
                                - noise_figure_db(power)))
    if not error <= NOISE_TOLERANCE_DB:
        raise ModelError(f"noise fit misses by {error:.3f} dB (at most "
                         f"{NOISE_TOLERANCE_DB} dB)")
    return dict(zip(NOISE_BASIS_NAMES, (float(w) for w in weights)))


def model_noise_figure_db(parameters, frequency):
    weights = numpy.array([parameters[name] for name in NOISE_BASIS_NAMES])
    return noise_figure_db(noise_basis(frequency) @ weights)


def fit_current(readings):
    """current_zero and current_step of a straight line through the codes."""
    codes = numpy.array([code for code, _ in readings], dtype=float)
    currents = numpy.array([current for _, current in readings], dtype=float)
    if codes.size < 2 or numpy.unique(codes).size != codes.size:
        raise ModelError("the core current needs two or more distinct codes")
    if not (numpy.all(numpy.isfinite(currents)) and numpy.all(currents > 0.0)):
        raise ModelError("a core current is not finite and positive")
    step, zero = numpy.polyfit(codes, currents, 1)
    error = numpy.max(numpy.abs(zero + step * codes - currents))
    if not (step > CURRENT_STEP_FLOOR * numpy.mean(currents) and zero > 0.0):
        raise ModelError(f"core current {zero:g} A + {step:g} A per code does "
                         f"not rise from a positive value")
    if not error <= CURRENT_TOLERANCE * numpy.mean(currents):
        raise ModelError(f"core current departs {error:g} A from a straight "
                         f"line")
    return {"current_zero": float(zero), "current_step": float(step)}


def gain_exponent(current_low, s21_low, current_high, s21_high):
    """Exponent of |S21| against core current between two codes."""
    values = (current_low, current_high, abs(s21_low), abs(s21_high))
    if not all(math.isfinite(value) and value > 0.0 for value in values):
        raise ModelError("gain against current needs finite, positive "
                         "currents and gains")
    if not current_high > current_low:
        raise ModelError(f"current {current_high:g} A is not above "
                         f"{current_low:g} A")
    return math.log(abs(s21_high) / abs(s21_low)) \
        / math.log(current_high / current_low)


def check_held_out(held_out, fit_codes, codes=CODES):
    """Held-out codes: trim codes, distinct, none of them a fit code."""
    held_out = list(held_out)
    if not held_out:
        raise ModelError("no held-out codes")
    for code in held_out + list(fit_codes):
        if isinstance(code, bool) or not isinstance(code, int) \
                or code not in codes:
            raise ModelError(f"code {code!r} is not a trim code")
    if len(set(held_out)) != len(held_out):
        raise ModelError(f"a held-out code is given twice: {held_out}")
    shared = sorted(set(held_out) & set(fit_codes))
    if shared:
        raise ModelError(f"code(s) {shared} both fitted and held out")


def held_out_errors_db(transistors, modelled):
    """|S21| difference of model and transistors in dB at each code, and
    the code and size of the largest.

    Both arguments map a trim code to a magnitude of S21 (or a complex S21).
    """
    if not transistors:
        raise ModelError("no held-out codes to compare")
    if set(transistors) != set(modelled):
        raise ModelError(f"codes differ: transistors {sorted(transistors)}, "
                         f"model {sorted(modelled)}")
    errors = {}
    for code in sorted(transistors):
        values = (abs(transistors[code]), abs(modelled[code]))
        if not all(math.isfinite(value) and value > 0.0 for value in values):
            raise ModelError(f"code {code}: |S21| must be finite and "
                             f"positive, not {values}")
        errors[code] = abs(20.0 * math.log10(values[1] / values[0]))
    worst = max(errors, key=errors.get)
    return errors, worst, errors[worst]


def intercept_voltage(iip3_dbm, y11, frequency, port_ohm=PORT_OHM):
    """Peak voltage at the model's input for a tone of iip3_dbm available.

    The source EMF for power P is sqrt(8 R P), and the input takes the part
    1 / (1 + R Y11) of it.
    """
    if not math.isfinite(iip3_dbm):
        raise ModelError(f"intercept {iip3_dbm!r} dBm is not finite")
    emf = math.sqrt(8.0 * port_ohm * 1e-3 * 10.0 ** (iip3_dbm / 10.0))
    return float(emf / abs(1.0 + port_ohm * complex(y11(frequency))))


# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------

def write_card(path, parameters, name="lna_model"):
    """An ngspice .model card for the OSDI module lna."""
    lines = [f".model {name} lna"]
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise ModelError(f"parameter {key} is {value!r}")
        lines.append(f"+ {key:<18} = {float(value)!r}")
    path.write_text("\n".join(lines) + "\n")


def read_card(path):
    """Parameters of a card that write_card wrote."""
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(".model ") \
            or lines[0].split()[2:] != ["lna"]:
        raise ModelError(f"{path} is not a model card of lna")
    parameters = {}
    for line in lines[1:]:
        parts = line.split()
        if len(parts) != 4 or parts[0] != "+" or parts[2] != "=":
            raise ModelError(f"{path}: unreadable line {line!r}")
        try:
            value = float(parts[3])
        except ValueError:
            raise ModelError(f"{path}: unreadable value {line!r}") from None
        if not math.isfinite(value) or parts[1] in parameters:
            raise ModelError(f"{path}: bad or repeated {parts[1]}")
        parameters[parts[1]] = value
    return parameters
