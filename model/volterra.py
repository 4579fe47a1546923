"""Volterra model of the zamterm gain stage.

The IIP3 follows V. Aparin and L. E. Larson, "Linearization of Monolithic
LNAs Using Low-Frequency Low-Impedance Input Termination", sections 2 and 3:
equation 1 with equation 2 and the BJT column of Table I. Z1 is the whole
series impedance from the intrinsic base to the source EMF (rB included) and
Z2 the whole one from the intrinsic emitter to ground (rE included).
"""

from dataclasses import dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
T0_KELVIN = 290.0
R0_OHM = 50.0


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    """Small-signal and Taylor coefficients of the stage at its bias."""

    g1: float          # A/V
    g2: float          # A/V^2
    g3: float          # A/V^3
    r_base: float      # ohm
    r_emitter: float   # ohm
    beta: float
    tau_f: float       # s
    c_je: float        # F, junction plus every other base-emitter capacitance
    c_mu: float = 0.0  # F, base-collector, outside Table I

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"{field.name} is not a number: {value!r}")
            if not np.isfinite(value):
                raise ModelError(f"{field.name} is not finite")
        positive = ["g1", "beta"]
        not_negative = ["r_base", "r_emitter", "tau_f", "c_je", "c_mu"]
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive")
        for name in not_negative:
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative")

    @classmethod
    def from_dict(cls, values):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names
                   if name not in values and name != "c_mu"]
        if missing:
            raise ModelError("missing parameters: " + ", ".join(missing))
        extra = sorted(set(values) - set(names))
        if extra:
            raise ModelError("unknown parameters: " + ", ".join(extra))
        return cls(**{name: values[name] for name in names
                      if name in values})


def _impedance(value, name):
    z = complex(value)
    if not np.isfinite(z.real) or not np.isfinite(z.imag):
        raise ModelError(f"{name} is not finite")
    return z


# Table I, BJT column

def a1(stage, omega, z1, z2):
    zs = z1 + z2
    y_base = stage.g1 / stage.beta + 1j * omega * (stage.tau_f * stage.g1
                                                    + stage.c_je)
    return 1 / (1 + stage.g1 * z2 + y_base * zs)


def h(stage, omega, z1, z2):
    return (1 + 1j * omega * stage.c_je * (z1 + z2)) / stage.g1


def k(stage, omega, z1, z2):
    tracking = 1 / stage.beta + 1j * omega * stage.tau_f
    return a1(stage, omega, z1, z2) * (z2 + tracking * (z1 + z2))


# Equation 2

def epsilon(stage, k_spacing, k_second):
    return stage.g3 - 2 * stage.g2 ** 2 / 3 * (2 * k_spacing + k_second)


# Equation 1

def iip3_watts(re_z1, h_value, a1_value, epsilon_value):
    """Intercept as the power available from the EMF in series with Z1."""
    if re_z1 <= 0:
        raise ModelError("Re(Z1) must be positive")
    if epsilon_value == 0:
        raise ModelError("epsilon is zero: no third-order term")
    return 1 / (6 * re_z1 * abs(h_value) * abs(a1_value) ** 3
                * abs(epsilon_value))


def watts_to_dbm(power):
    return 10 * np.log10(power / 1e-3)


@dataclass(frozen=True)
class Terminations:
    """Z1 and Z2 at the tone, the spacing and the second harmonic.

    transfer is the EMF in series with Z1 over the EMF of the 50 ohm
    generator, at the tone.
    """

    f_tone: float
    f_spacing: float
    z1_tone: complex
    z2_tone: complex
    z1_spacing: complex
    z2_spacing: complex
    z1_second: complex
    z2_second: complex
    transfer: complex = 1.0

    def __post_init__(self):
        for name in ("f_tone", "f_spacing"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be a positive frequency")
        for field in fields(self):
            if field.name.startswith(("z", "transfer")):
                _impedance(getattr(self, field.name), field.name)
        if abs(complex(self.transfer)) == 0:
            raise ModelError("transfer must not be zero")


def stage_iip3(stage, terms, generator_ohm=R0_OHM):
    """IIP3 in dBm of each IM3 side, and the terms behind it.

    Lower side 2 f1 - f2 remixes the product at f1 - f2, the conjugate of the
    one at the spacing. Equation 1 refers the intercept to the EMF in series
    with Z1; referred to the generator, Re(Z1) becomes R0 |transfer|^2, which
    differs from Re(Z1) where rB and the input network dissipate.
    """
    omega = 2 * np.pi * terms.f_tone
    omega_spacing = 2 * np.pi * terms.f_spacing

    a1_tone = a1(stage, omega, terms.z1_tone, terms.z2_tone)
    h_tone = h(stage, omega, terms.z1_tone, terms.z2_tone)
    k_spacing = k(stage, omega_spacing, terms.z1_spacing, terms.z2_spacing)
    k_second = k(stage, 2 * omega, terms.z1_second, terms.z2_second)

    eps_upper = epsilon(stage, k_spacing, k_second)
    eps_lower = epsilon(stage, np.conj(k_spacing), k_second)
    re_z1 = generator_ohm * abs(complex(terms.transfer)) ** 2

    upper = watts_to_dbm(iip3_watts(re_z1, h_tone, a1_tone, eps_upper))
    lower = watts_to_dbm(iip3_watts(re_z1, h_tone, a1_tone, eps_lower))
    return {
        "iip3_dbm": min(upper, lower),
        "iip3_lower_dbm": lower,
        "iip3_upper_dbm": upper,
        "a1": a1_tone,
        "h": h_tone,
        "k_spacing": k_spacing,
        "k_second": k_second,
        "epsilon_lower": eps_lower,
        "epsilon_upper": eps_upper,
    }


# Stage with its base-collector capacitance

BASE, EMIT, COLL, BASE_IN, EMIT_IN = range(5)


def nodal_matrix(stage, omega, y_outside):
    """Admittance matrix of the stage in a three-port, with the intrinsic
    base and emitter as nodes 3 and 4.

    y_outside is the admittance matrix of everything outside the device at
    (base, emitter, collector). Cmu couples the collector swing back into
    the intrinsic base, which Table I leaves out.
    """
    base, emit, coll, base_in, emit_in = BASE, EMIT, COLL, BASE_IN, EMIT_IN
    y = np.zeros((5, 5), dtype=complex)
    y[:3, :3] = np.asarray(y_outside, dtype=complex)

    def branch(a, b, admittance):
        y[a, a] += admittance
        y[b, b] += admittance
        y[a, b] -= admittance
        y[b, a] -= admittance

    def transconductance(out_from, out_to, gm):
        # current gm * v(base_in, emit_in) flows out of out_from into out_to
        for node, sign in ((out_from, 1), (out_to, -1)):
            y[node, base_in] += sign * gm
            y[node, emit_in] -= sign * gm

    branch(base, base_in, 1 / max(stage.r_base, 1e-6))
    branch(emit, emit_in, 1 / max(stage.r_emitter, 1e-6))
    branch(base_in, emit_in, 1j * omega * stage.c_je)
    branch(base_in, coll, 1j * omega * stage.c_mu)
    tracking = 1 / stage.beta + 1j * omega * stage.tau_f
    transconductance(coll, emit_in, stage.g1)
    transconductance(base_in, emit_in, tracking * stage.g1)

    return y


def stage_nodes(stage, omega, y_outside, source_currents):
    """A1, k and H of the stage in a three-port, by nodal analysis.

    source_currents are the generator's Norton currents into the three
    nodes per volt of its EMF. With no Cmu and a diagonal y_outside this
    returns Table I, with H and A1 referred to the generator.
    """
    y = nodal_matrix(stage, omega, y_outside)
    tracking = 1 / stage.beta + 1j * omega * stage.tau_f
    coll, base_in, emit_in = COLL, BASE_IN, EMIT_IN
    drive = np.zeros(5, dtype=complex)
    drive[:3] = source_currents
    nonlinear = np.zeros(5, dtype=complex)
    nonlinear[coll] = -1
    nonlinear[base_in] = -tracking
    nonlinear[emit_in] = 1 + tracking

    by_source = np.linalg.solve(y, drive)
    by_current = np.linalg.solve(y, nonlinear)
    a1_value = by_source[base_in] - by_source[emit_in]
    k_value = -(by_current[base_in] - by_current[emit_in])
    if by_source[coll] == 0:
        raise ModelError("the generator does not reach the collector")
    return a1_value, k_value, by_current[coll] / by_source[coll]


def noise_figure_db(stage, omega, y_outside, source_currents,
                    collector_current, kelvin, generator_ohm=R0_OHM):
    """NF of the stage in its measured three-port, at the collector.

    The outside network is passive at kelvin, so its noise currents have
    the correlation 4kT Re(Y); the generator's share is taken out of it and
    counted at T0 instead, as the NF definition asks.
    """
    z = np.linalg.inv(nodal_matrix(stage, omega, y_outside))
    base, emit, coll, base_in, emit_in = BASE, EMIT, COLL, BASE_IN, EMIT_IN
    source_currents = np.asarray(source_currents, dtype=complex)
    kt4 = 4 * BOLTZMANN * kelvin

    def transfer(into, out_of):
        return z[coll, into] - (z[coll, out_of] if out_of is not None else 0)

    to_outside = z[coll, :3]
    generator = np.outer(source_currents, source_currents.conj())
    outside = kt4 * (np.real(np.asarray(y_outside)) - generator_ohm
                     * generator.real)
    # keep only the Hermitian part that the network's losses can carry
    outside = (outside + outside.conj().T) / 2
    base_current = collector_current / stage.beta

    at_collector = {
        "source": abs(to_outside @ source_currents) ** 2
        * 4 * BOLTZMANN * T0_KELVIN * generator_ohm,
        "outside": max(float(np.real(to_outside @ outside
                                     @ to_outside.conj())), 0.0),
        "r_base": abs(transfer(base_in, base)) ** 2 * kt4 / stage.r_base
        if stage.r_base > 0 else 0.0,
        "r_emitter": abs(transfer(emit_in, emit)) ** 2 * kt4
        / stage.r_emitter if stage.r_emitter > 0 else 0.0,
        "base_shot": abs(transfer(emit_in, base_in)) ** 2
        * 2 * ELECTRON * base_current,
        "collector_shot": abs(transfer(emit_in, coll)) ** 2
        * 2 * ELECTRON * collector_current,
    }
    total = sum(at_collector.values())
    nf = 10 * np.log10(total / at_collector["source"])
    return nf, {name: value / total for name, value in at_collector.items()}


def two_tone_iip3(stage, network_at, f1, f2, generator_ohm=R0_OHM):
    """IIP3 in dBm of each side of tones f1 < f2, each term at its frequency.

    network_at(f) gives (omega, y_outside, source_currents). With f1 and f2
    close together this is equation 1; apart, each tone has its own A1 and
    each product its own H, and the bench refers each product to the input
    with the gain at its own frequency, as H does here.
    """
    if not 0 < f1 < f2:
        raise ModelError("tones must satisfy 0 < f1 < f2")

    def nodes(freq):
        return stage_nodes(stage, *network_at(freq))

    a1_first = nodes(f1)[0]
    a1_second = nodes(f2)[0]
    k_spacing = nodes(f2 - f1)[1]
    k_first_double = nodes(2 * f1)[1]
    k_second_double = nodes(2 * f2)[1]
    h_lower = nodes(2 * f1 - f2)[2]
    h_upper = nodes(2 * f2 - f1)[2]

    eps_lower = epsilon(stage, np.conj(k_spacing), k_first_double)
    eps_upper = epsilon(stage, k_spacing, k_second_double)
    lower = 1 / (6 * generator_ohm * abs(eps_lower) * abs(a1_first) ** 2
                 * abs(a1_second) * abs(h_lower))
    upper = 1 / (6 * generator_ohm * abs(eps_upper) * abs(a1_first)
                 * abs(a1_second) ** 2 * abs(h_upper))
    lower, upper = watts_to_dbm(lower), watts_to_dbm(upper)
    return {
        "iip3_dbm": min(lower, upper),
        "iip3_lower_dbm": lower,
        "iip3_upper_dbm": upper,
        "k_spacing": k_spacing,
        "k_second": k_first_double,
        "epsilon_lower": eps_lower,
        "epsilon_upper": eps_upper,
    }
