from dataclasses import dataclass

import numpy as np

BOLTZMANN_OVER_Q = 8.617333e-5


# RATIONAL TERMS
# A term is N(x)/D(x) with x = s/omega and D(0) = 1, so its value at DC is
# numerator[0]. omega sits in the middle of the fitted band, which keeps the
# powers of x within a few decades of one.
@dataclass(frozen=True)
class Term:
    numerator: tuple
    denominator: tuple
    omega: float

    def __call__(self, frequency):
        x = 2j * np.pi * np.asarray(frequency, dtype=float) / self.omega
        return np.polyval(self.numerator[::-1], x) / np.polyval(self.denominator[::-1], x)

    @property
    def dc(self):
        return self.numerator[0]

    @property
    def poles_hz(self):
        return tuple(sorted(np.roots(self.denominator[::-1]) * self.omega / (2 * np.pi), key=abs))

    @property
    def zeros_hz(self):
        numerator = np.trim_zeros(np.asarray(self.numerator[::-1]), "f")
        if len(numerator) < 2:
            return ()
        return tuple(sorted(np.roots(numerator) * self.omega / (2 * np.pi), key=abs))


def fit(frequency, response, zeros, poles, iterations=30):
    # Sanathanan-Koerner iteration, with each point weighted by 1/|H| so that
    # the fit holds in dB over the whole band.
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or len(frequency) < zeros + poles + 2:
        raise ValueError("too few points for the order of the fit")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ValueError("the response holds a zero or a value that is not finite")
    omega = 2 * np.pi * np.sqrt(frequency.min() * frequency.max())
    x = 2j * np.pi * frequency / omega
    numerator_powers = np.stack([x ** k for k in range(zeros + 1)], axis=1)
    denominator_powers = np.stack([x ** k for k in range(1, poles + 1)], axis=1)
    matrix = np.hstack([numerator_powers, -response[:, None] * denominator_powers])
    previous = np.ones_like(response)
    for _ in range(iterations):
        weight = 1 / (np.abs(previous) * np.abs(response))
        rows = matrix * weight[:, None]
        target = response * weight
        real_rows = np.vstack([rows.real, rows.imag])
        real_target = np.concatenate([target.real, target.imag])
        norms = np.linalg.norm(real_rows, axis=0)
        solution, *_ = np.linalg.lstsq(real_rows / norms, real_target, rcond=None)
        solution = solution / norms
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        previous = np.polyval(denominator[::-1], x)
    return Term(tuple(solution[:zeros + 1]), tuple(denominator), omega)


def fit_error_db(term, frequency, response):
    return float(np.max(np.abs(20 * np.log10(np.abs(term(frequency) / response)))))


# PRE-REGULATOR, VDD TO VREG
# With vreg held, vdd drives a current y_inj into it: M2's drain conductance,
# the N gds3 path through the M3 and M1 mirror, and what reaches M3, M6 and
# M5s through the bias. Let go, vreg moves by y_inj over its closed-loop
# admittance, which is its open-loop admittance times one plus the loop gain.
@dataclass(frozen=True)
class Preregulator:
    drain: Term          # y_ds2, M2 alone, its gate moved with vdd
    mirror: Term         # N gds3 / (1 + s/omega_ng), the M3 and M1 mirror
    bias: Term           # the path through vbn
    loop_gain: Term      # T, at the probe in the vreg wire to every load
    open_impedance: Term  # Z_o, vreg with the loop opened at the same probe


def injection(prereg, frequency):
    return prereg.drain(frequency) + prereg.mirror(frequency) + prereg.bias(frequency)


def crossover(loop_gain, low=1.0, high=1e9, points_per_decade=400):
    # first fall of |T| through one
    frequency = np.geomspace(low, high, int(points_per_decade * np.log10(high / low)) + 1)
    gain = loop_gain(frequency)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError("the loop gain is below one at the start of the band")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise ValueError("the loop gain stays above one over the band")
    index = below[0]
    ratio = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    return float(np.exp(np.log(frequency[index - 1]) + ratio * np.log(frequency[index] / frequency[index - 1])))


def closed_impedance(prereg, frequency):
    return prereg.open_impedance(frequency) / (1 + prereg.loop_gain(frequency))


def vreg_rejection(prereg, frequency):
    return injection(prereg, frequency) * closed_impedance(prereg, frequency)


# CORE
# vref follows vreg through the core and bias (H_rv), and follows vdd directly
# through the off start-up followers and the wiring (H_d), with vreg held.
@dataclass(frozen=True)
class Core:
    vreg_to_vref: Term   # H_rv
    direct: Term         # H_d
    output_impedance: Term  # Z_ref, vref into its 2 pF load


def psrr(prereg, core, frequency):
    return core.direct(frequency) + vreg_rejection(prereg, frequency) * core.vreg_to_vref(frequency)


def db(value):
    return 20 * np.log10(np.abs(value))


# NOISE
# Each block's own noise, at the node where it leaves the block, is referred
# to vref by the transfer of that node. The blocks' noise is taken as
# uncorrelated.
@dataclass(frozen=True)
class Noise:
    frequency: np.ndarray  # of the .noise runs
    core: np.ndarray       # at vref, with vreg, vbp and the vbn of the pre-regulator held
    vbp: np.ndarray        # the bias at vbp, with vreg held
    vbn: np.ndarray        # the bias at vbn, with vreg held
    vreg: np.ndarray       # the pre-regulator at vreg, with its vbn and top pins held
    vbp_to_vref: Term      # H_bp, the core's vbp pin driven alone
    vbn_to_vref: Term      # H_bn, the pre-regulator's vbn pin driven alone


def spectrum(noise, core, frequency):
    frequency = np.asarray(frequency, dtype=float)

    def density(values):
        return np.exp(np.interp(np.log(frequency), np.log(noise.frequency), np.log(values)))

    power = (density(noise.core) ** 2
             + np.abs(noise.vbp_to_vref(frequency)) ** 2 * density(noise.vbp) ** 2
             + np.abs(noise.vbn_to_vref(frequency)) ** 2 * density(noise.vbn) ** 2
             + np.abs(core.vreg_to_vref(frequency)) ** 2 * density(noise.vreg) ** 2)
    return np.sqrt(power)


def integrated(density_of, low, high, points_per_decade=200):
    # rms over [low, high] of a density in V/rtHz, on a log grid
    if not 0 < low < high:
        raise ValueError("the band must have 0 < low < high")
    count = max(2, int(np.ceil(points_per_decade * np.log10(high / low))) + 1)
    frequency = np.geomspace(low, high, count)
    power = np.asarray(density_of(frequency), dtype=float) ** 2
    return float(np.sqrt(np.trapezoid(power, frequency)))


# DRIFT
# vref is the halved sum of M13's gate voltage and M12's, each fitted as a
# quadratic in temperature at the current that the bias gives it.
@dataclass(frozen=True)
class Drift:
    nmos: tuple          # V_GS13 = a + b dT + c dT^2, dT from 27 C
    pmos: tuple          # V_SG12
    divider: float       # vref over top at 27 C


def fit_quadratic(temperature, voltage):
    temperature = np.asarray(temperature, dtype=float)
    if len(temperature) < 4:
        raise ValueError("too few temperatures for a quadratic fit")
    c, b, a = np.polyfit(temperature - 27.0, voltage, 2)
    return (a, b, c)


def gate_voltage(coefficients, temperature):
    a, b, c = coefficients
    delta = np.asarray(temperature, dtype=float) - 27.0
    return a + b * delta + c * delta ** 2


def vref_drift(drift, temperature):
    return drift.divider * (gate_voltage(drift.nmos, temperature) + gate_voltage(drift.pmos, temperature))


def box_tc_ppm(temperature, vref):
    # box method: spread of vref over the range, against vref at 27 C
    temperature = np.asarray(temperature, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if temperature.min() > 27 or temperature.max() < 27:
        raise ValueError("the range must hold 27 C")
    at_27 = np.interp(27.0, temperature, vref)
    span = temperature.max() - temperature.min()
    return float((vref.max() - vref.min()) / (at_27 * span) * 1e6)
