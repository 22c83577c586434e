"""The reference design's closed-form results, derived again in sympy from the thesis expressions.

The expressions are those of Nilsson, "Applying Microwave Technology in Short Range Radio
Communication and Sensing Systems", Sect. 2.4.1: the LNA gains with an active inductor and with a
resistive load, the RC tank of Table 2.2, and the bias splits of eq. (2.4) and eq. (2.6).
"""

import argparse
import sys
from dataclasses import dataclass

import sympy as sp

from bellow import cli
from bellow.errors import Refusal

# Parameter set of Sect. 2.4.1
F_RF_HZ = 2.5e9
C_MIN_F = 1e-15
GAIN = 10

TOLERANCE = 0.01

gm, omega, c, r, gain = sp.symbols("g_m omega C R A_V", positive=True)
id1, id2, id3, itot = sp.symbols("I_d1 I_d2 I_d3 I_tot", positive=True)
v0, vrf, q, k, t, bandwidth, cd = sp.symbols("V_0 V_RF Q_L k T B_BB C_d", positive=True)


class ThesisError(Refusal):
    """A derivation that gives no single answer, or a split that is no minimum."""


@dataclass
class Result:
    name: str
    value: float
    thesis: float
    unit: str

    @property
    def error(self):
        return self.value / self.thesis - 1

    @property
    def agrees(self):
        return agrees(self.value, self.thesis)


def agrees(value, thesis, tolerance=TOLERANCE):
    return abs(value / thesis - 1) <= tolerance


def only_root(equation, symbol):
    roots = sp.solve(equation, symbol)
    if len(roots) != 1:
        raise ThesisError(f"{equation} gives {len(roots)} roots for {symbol}, one expected")
    return roots[0]


def angular(frequency_hz):
    return 2 * sp.pi * frequency_hz


def active_inductor_gm(voltage_gain=GAIN, frequency_hz=F_RF_HZ, load_f=C_MIN_F):
    """gm for A_V = (gm / (omega C))^2, the LNA with an active-inductor load."""
    solved = only_root(sp.Eq(gain, (gm / (omega * c)) ** 2), gm)
    return float(solved.subs({gain: voltage_gain, omega: angular(frequency_hz), c: load_f}))


def resistive_gm(voltage_gain=GAIN, frequency_hz=F_RF_HZ, load_f=C_MIN_F):
    """gm for A_V = gm / (omega C), the resistive load of eq. (2.7) with R_L = 1 / (omega C)."""
    solved = only_root(sp.Eq(gain, gm / (omega * c)), gm)
    return float(solved.subs({gain: voltage_gain, omega: angular(frequency_hz), c: load_f}))


def rc_tank_ohm(frequency_hz=F_RF_HZ, load_f=C_MIN_F):
    """R of an RC tank whose pole sits at the carrier, R = 1 / (omega C) (Table 2.2)."""
    solved = only_root(sp.Eq(r * omega * c, 1), r)
    return float(solved.subs({omega: angular(frequency_hz), c: load_f}))


def lna_detector_term():
    """First term of eq. (2.6), the detector noise of the TRF with LNA."""
    return 2 * v0**7 * (omega * c) ** 4 / (id2 * id1**4 * vrf**2 * q**4)


def baseband_term():
    """Second term of eq. (2.4), the baseband amplifier noise of the TRF without LNA."""
    return 4 * sp.pi**2 * cd**2 * bandwidth**2 * v0 / (3 * id3 * id2**2)


def split(term, share, other):
    """The share of the total current that makes the term stationary, and the term's curvature there.

    The other current is the rest of the total, so the term becomes a function of share alone.
    Returns (share / total, sign of the second derivative).
    """
    fraction = sp.symbols("x", positive=True)
    along = term.subs({share: fraction * itot, other: (1 - fraction) * itot})
    points = [point for point in sp.solve(sp.diff(along, fraction), fraction) if 0 < point < 1]
    if len(points) != 1:
        raise ThesisError(f"the term has {len(points)} stationary splits inside (0, 1), one expected")
    point = points[0]
    curvature = sp.simplify(sp.diff(along, fraction, 2).subs(fraction, point))
    return point, sp.sign(curvature)


def minimum_split(term, share, other):
    point, sign = split(term, share, other)
    if sign != 1:
        raise ThesisError(f"the split {point} is a stationary point but no minimum")
    return point


def is_minimum(term, share, other, fraction, tolerance=TOLERANCE):
    """True when fraction of the total in share gives the least term, within the tolerance."""
    return abs(float(minimum_split(term, share, other)) - fraction) <= tolerance * fraction


def results():
    lna_split = minimum_split(lna_detector_term(), id1, id2)
    baseband_split = minimum_split(baseband_term(), id3, id2)
    return [
        Result("active-inductor LNA gm for a voltage gain of 10 at 2.5 GHz, 1 fF", active_inductor_gm() * 1e6, 50.0, "uS"),
        Result("resistive-load LNA gm for the same gain", resistive_gm() * 1e6, 157.0, "uS"),
        Result("RC tank at 2.5 GHz with 1 fF", rc_tank_ohm() / 1e3, 63.7, "kOhm"),
        Result("LNA share Id1 / Itot that minimises the detector term of eq. (2.6)", float(lna_split), 0.8, ""),
        Result("baseband share Id3 / Itot that minimises the second term of eq. (2.4)", float(baseband_split), 1 / 3, ""),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.thesis",
                                     description="the thesis results of Sect. 2.4.1, derived again")
    parser.add_argument("--within", type=float, default=TOLERANCE * 100,
                        help="percent by which a result may differ from the thesis")
    arguments = parser.parse_args(argv)
    if not 0 < arguments.within < 100:
        raise ThesisError(f"--within {arguments.within:g} is no percentage between 0 and 100")
    failed = False
    for result in results():
        close = agrees(result.value, result.thesis, arguments.within / 100)
        mark = "agrees" if close else "DIFFERS"
        print(f"{result.name}: {result.value:.4g} {result.unit} (thesis {result.thesis:.4g}, "
              f"{result.error * 100:+.2f} %, {mark})")
        failed |= not close
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(cli.run("sizing.thesis", main))
