"""The biquad from its units: node equations of hp, bp and lp, the third harmonic and the noise.

Every admittance is the current into a node's positive side per volt of differential voltage, so
a capacitor C on each side counts as j w C / 2.
"""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
NODES = ("hp", "bp", "lp")


@dataclass
class Units:
    """The units at a code, each at its own input common mode, and the integrators (three units with
    R_z and C each). forward holds one unit's gain for each of gk, ga1, ga0 and gmr, and
    integrator_forward the whole integrator's for int1 and int2."""

    frequency: np.ndarray
    forward: dict
    output: np.ndarray
    input: np.ndarray
    integrator_forward: dict
    integrator_output: np.ndarray
    integrator_input: np.ndarray
    loads: dict


def admittances(units):
    """The 3x3 node matrix and the input vector, so that matrix @ (hp, bp, lp) = vector * v_in."""
    f = units.frequency
    yk, ya1, ya0, yr = (units.forward[role] for role in ("gk", "ga1", "ga0", "gmr"))
    yo, yi = units.output, units.input
    y21, y21b = units.integrator_forward["int1"], units.integrator_forward["int2"]
    y22, y11 = units.integrator_output, units.integrator_input
    loads = units.loads

    matrix = np.zeros((len(f), 3, 3), dtype=complex)
    # hp: gK, ga1, three ga0 and three gmr drive it, and the gmr and integrator 1 inputs load it
    matrix[:, 0, 0] = 8 * yo + 3 * yr + 3 * yi + y11 + loads["hp"]
    matrix[:, 0, 1] = ya1
    matrix[:, 0, 2] = 3 * ya0
    # bp: integrator 1 drives it, and ga1, integrator 2 and the comparator load it
    matrix[:, 1, 0] = -y21
    matrix[:, 1, 1] = y22 + yi + y11 + loads["bp"]
    # lp: integrator 2 drives it, and three ga0 inputs load it
    matrix[:, 2, 1] = -y21b
    matrix[:, 2, 2] = y22 + 3 * yi + loads["lp"]
    vector = np.zeros((len(f), 3), dtype=complex)
    vector[:, 0] = yk
    return matrix, vector


def response(units):
    """Node voltages (hp, bp, lp) per volt of differential input, at each frequency."""
    matrix, vector = admittances(units)
    return np.linalg.solve(matrix, vector[..., None])[..., 0]


def injection(units, currents):
    """Node voltages for currents injected into (hp, bp, lp), with the input at rest."""
    matrix, _ = admittances(units)
    return np.linalg.solve(matrix, np.asarray(currents, dtype=complex)[..., None])[..., 0]


def odd_fit(voltage, current, span):
    """a1 and a3 of i = a1 v + a3 v^3 + a5 v^5 over |v| <= span."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = np.abs(voltage) <= span
    if np.count_nonzero(inside) < 7:
        raise ValueError(f"{np.count_nonzero(inside)} points within {span} V, need 7")
    basis = np.stack([voltage[inside] ** k for k in (0, 1, 3, 5)], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, current[inside], rcond=None)
    return coefficients[1], coefficients[2]


def compression(voltage, current, level):
    """Current at the level over the small-signal current there: below 1 as the pair saturates."""
    a1, _ = odd_fit(voltage, current, 0.05)
    if not (voltage.min() <= -level and level <= voltage.max()):
        raise ValueError(f"the transfer does not reach {level} V")
    swing = np.interp(level, voltage, current) - np.interp(-level, voltage, current)
    return swing / (2 * a1 * level)


def describing_gain(voltage, current, amplitude):
    """The fundamental of the current for a sine of the amplitude over the small-signal current."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    a1, _ = odd_fit(voltage, current, 0.05)
    if not (voltage.min() <= -amplitude and amplitude <= voltage.max()):
        raise ValueError(f"the transfer does not reach {amplitude} V")
    phase = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    wave = np.interp(amplitude * np.sin(phase), voltage, current)
    return 2 * np.mean(wave * np.sin(phase)) / (a1 * amplitude)


def hd3(fundamental, third, cubic_ratio, amplitude):
    """HD3 of bp for a differential sine of the given peak at the first Units' frequency.

    Each unit's cubic term makes a third-harmonic current a3 V^3 / 4 (V its input phasor), which
    flows into its output node; cubic_ratio is a3 / a1 and scales each unit's own forward term.
    """
    nodes = response(fundamental)[0] * amplitude
    hp, bp, lp = nodes
    g = {role: value[0] for role, value in fundamental.forward.items()}
    gi = {role: value[0] for role, value in fundamental.integrator_forward.items()}

    def third_current(gain, phasor):
        return cubic_ratio * gain.real * phasor ** 3 / 4

    currents = np.zeros(3, dtype=complex)
    currents[0] = (third_current(g["gk"], amplitude) + third_current(g["ga1"], -bp)
                   + 3 * third_current(g["ga0"], -lp) + 3 * third_current(g["gmr"], -hp))
    currents[1] = third_current(gi["int1"], hp)
    currents[2] = third_current(gi["int2"], bp)
    harmonic = injection(third, currents[None, :])[0]
    return abs(harmonic[1]) / abs(bp)


def noise_rms(units, density, count=(8, 3, 3), band=(0.5e6, 2e6)):
    """Output noise at bp from each unit's own output current noise (density in A/rtHz, the half of
    i_p - i_n), over the band, by the trapezoid rule over units.frequency."""
    f = units.frequency
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 10:
        raise ValueError("fewer than ten frequencies inside the noise band")
    total = np.zeros(len(f))
    for node, units_on_node in enumerate(count):
        currents = np.zeros((len(f), 3), dtype=complex)
        currents[:, node] = 1.0
        transfer = injection(units, currents)[:, 1]
        total += units_on_node * np.abs(transfer) ** 2 * density ** 2
    return float(np.sqrt(np.trapezoid(total[inside], f[inside])))


def biquad(fo_hz, q, gain, frequency):
    """The ideal bandpass K (w/Q) s / (s^2 + (w/Q) s + w^2)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w = 2 * np.pi * fo_hz
    return gain * (w / q) * s / (s ** 2 + (w / q) * s + w ** 2)
