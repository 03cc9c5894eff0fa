"""Hand equations of the bulk-driven three-stage class-AB OTA, in SI units.

"thesis" is "Performance enhancement in the design of amplifier and amplifier-less circuits
in modern CMOS technologies", "TCAS-I paper" is "0.7-V Three-Stage Class-AB CMOS
Operational Transconductance Amplifier".
"""

import math

BOLTZMANN = 1.380649e-23  # J/K


def _check(unit: str, positive: bool = True, allow_inf: bool = False, **values) -> None:
    """Every value must be a real number, above 0 when positive and finite unless allow_inf."""
    for parameter, value in values.items():
        allowed = f"{'0' if positive else '-inf'} < {parameter} {'<=' if allow_inf else '<'} inf {unit}".rstrip()
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{parameter} = {value!r} is not a number; allowed {allowed}")
        above = value > 0 if positive else value > -math.inf
        below = value <= math.inf if allow_inf else value < math.inf
        if not (above and below):
            raise ValueError(f"{parameter} = {value} {unit}".rstrip() + f" is outside the allowed range {allowed}")


# Input device

def bulk_transconductance(gm: float, eta: float) -> float:
    """gmb = eta gm, thesis (2-4)."""
    _check("A/V", gm=gm)
    _check("", eta=eta)
    return eta * gm


def body_factor(gamma: float, phi_f2: float, vbs: float) -> float:
    """eta = |gamma| / (2 sqrt(2|phiF| + VBS)), thesis (2-4).

    gamma: body effect parameter in V^0.5, either sign
    phi_f2: 2|phiF| in V
    vbs: bulk-source voltage in V, positive when the junction is forward biased
    """
    _check("V^0.5", positive=False, gamma=gamma)
    _check("V", phi_f2=phi_f2)
    _check("V", positive=False, vbs=vbs)
    if phi_f2 + vbs <= 0:
        raise ValueError(f"vbs = {vbs} V is outside the allowed range vbs > -phi_f2 = {-phi_f2} V")
    return abs(gamma) / (2 * math.sqrt(phi_f2 + vbs))


def parallel(r1: float, r2: float) -> float:
    """R // ro. Either side may be inf, an open circuit."""
    _check("Ohm", allow_inf=True, r1=r1, r2=r2)
    if math.isinf(r1):
        return r2
    if math.isinf(r2):
        return r1
    return r1 * r2 / (r1 + r2)


# First stage

def first_stage_gain(gmb: float, r: float, ro1: float = math.inf) -> float:
    """Ad = gmb (R // ro1) / 2, thesis (2-8).

    ro1: rds1 // rds3 as in the footnote of thesis Section 2.3.1.1. The default inf
    gives the printed gmb R / 2.
    """
    _check("A/V", gmb=gmb)
    _check("Ohm", r=r)
    _check("Ohm", allow_inf=True, ro1=ro1)
    return gmb * parallel(r, ro1) / 2


def first_stage_cmrr(gm3: float, r: float) -> float:
    """CMRR = gm3 R / 2, thesis (2-10)."""
    _check("A/V", gm3=gm3)
    _check("Ohm", r=r)
    return gm3 * r / 2


# Frequency response

def dc_gain(gmb: float, gm5: float, gm7: float, r: float, ro1: float, ro2: float, ro3: float) -> float:
    """A0 = gmb gm5 gm7 (R // ro1) ro2 ro3 / 2, TCAS-I paper (8a).

    Thesis (2-23) writes R Ro1 / (R + Ro1) for the same R // ro1.
    """
    _check("A/V", gmb=gmb, gm5=gm5, gm7=gm7)
    _check("Ohm", r=r, ro1=ro1, ro2=ro2, ro3=ro3)
    return gmb * gm5 * gm7 * parallel(r, ro1) * ro2 * ro3 / 2


def dominant_pole(gm5: float, gm7: float, r: float, ro1: float, ro2: float, ro3: float, cc1: float) -> float:
    """p1 = 2 / (gm5 gm7 (R // ro1) ro2 ro3 CC1), TCAS-I paper (8b)."""
    _check("A/V", gm5=gm5, gm7=gm7)
    _check("Ohm", r=r, ro1=ro1, ro2=ro2, ro3=ro3)
    _check("F", cc1=cc1)
    return 2 / (gm5 * gm7 * parallel(r, ro1) * ro2 * ro3 * cc1)


def zero(gm3: float, gm5: float, cc1: float, cc2: float) -> float:
    """z1 = gm5 gm3 / (2 CC1 gm5 - CC2 gm3), TCAS-I paper (8c).

    Thesis (2-23) prints gm5 gm3 / (gm5 CC1 - gm3 CC2) without the factor 2. We follow
    the paper. A positive result is a left-half-plane zero at s = -z1 in TCAS-I paper (7),
    a negative one is in the right half plane, and inf means the zero is at infinity.
    """
    _check("A/V", gm3=gm3, gm5=gm5)
    _check("F", cc1=cc1, cc2=cc2)
    denominator = 2 * cc1 * gm5 - cc2 * gm3
    if denominator == 0:
        return math.inf
    return gm5 * gm3 / denominator


def pole_coefficients(gm3: float, gm5: float, gm7: float, ro2: float,
                      cc1: float, cc2: float, cl: float) -> tuple[float, float]:
    """Coefficients a (of s^2) and b (of s) of the complex pole pair, TCAS-I paper (9a), (9b)."""
    _check("A/V", gm3=gm3, gm5=gm5, gm7=gm7)
    _check("Ohm", ro2=ro2)
    _check("F", cc1=cc1, cc2=cc2, cl=cl)
    a = cc2 * cl * (2 * gm5 + gm3) / (gm3 * gm5 * gm7)
    b = (cc1 * cl + cc2 * cl * gm5 * ro2) / (cc1 * gm5 * gm7 * ro2)
    return a, b


def damping(gm3: float, gm5: float, gm7: float, ro2: float, cc1: float, cc2: float, cl: float) -> float:
    """xi = b / (2 sqrt(a)), TCAS-I paper (10)."""
    a, b = pole_coefficients(gm3, gm5, gm7, ro2, cc1, cc2, cl)
    return b / (2 * math.sqrt(a))


def gain_bandwidth(gmb: float, cc1: float) -> float:
    """omega_GBW = gmb / CC1 in rad/s, TCAS-I paper (11)."""
    _check("A/V", gmb=gmb)
    _check("F", cc1=cc1)
    return gmb / cc1


# White noise

def input_noise_density(gm1: float, gm3: float, gmb: float, r: float, ro1: float, temp_k: float) -> float:
    """Input-referred white noise PSD in V^2/Hz, middle line of TCAS-I paper (12).

    The second term is the noise of both resistors R, TCAS-I paper (A6).
    """
    _check("A/V", gm1=gm1, gm3=gm3, gmb=gmb)
    _check("Ohm", r=r, ro1=ro1)
    _check("K", temp_k=temp_k)
    kt4 = 4 * BOLTZMANN * temp_k
    devices = 2 * (2 / 3) * kt4 / gmb * (gm1 / gmb + gm3 / gmb)
    resistors = kt4 * r * (1 / (gmb * ro1)) ** 2 * (1 + (1 + 2 * ro1 / r) ** 2)
    return devices + resistors


def pair_noise_density(gm1: float, gmb: float, temp_k: float) -> float:
    """Input pair alone, (16/3) kT / (gm1 eta^2) with eta = gmb / gm1, TCAS-I paper (13)."""
    _check("A/V", gm1=gm1, gmb=gmb)
    _check("K", temp_k=temp_k)
    eta = gmb / gm1
    return 16 / 3 * BOLTZMANN * temp_k / (gm1 * eta ** 2)


def to_db(gain: float) -> float:
    _check("V/V", gain=gain)
    return 20 * math.log10(gain)
