"""Model of the karbiquad bandpass filter: f0, Q, gain, noise and distortion from block parameters.

The filter is the two-VDBA biquad in its bandpass connection:

    VDBA1: p = vref, n = w2, z = z1, w = w1      VDBA2: p = w1, n = w2, z = z2, w = w2
    C1 from z1 to inp, and inp fed from the source vs through Rs
    C2 and R from z2 to AC ground; the output driver follows z2 into out

Each VDBA drives its z with i = gm_p vp - gm_n vn, counted out of z. Kirchhoff at z1 and z2:

    z1:  (Y1 + Yz1) z1 + gm1 w2 = Y1 vs              Y1 = s C1 / (1 + s C1 Rs)
    z2:  -gm2p w1 + gm2n w2 + Yz2 z2 = 0              Yz1 = g1 + s C1p,  Yz2 = g2 + s (C2 + C2p + C_R) + Y_R

and R runs to vrz, whose own admittance is gv + s cv, so Y_R = 1 / (R + 1 / (gv + s cv)),

with the followers w1 = b1(s) z1 + k12 z2 and w2 = b2(s) z2 + k21 z1, and the driver
out = bo(s) z2 + ko1 z1. The small k terms are what each w and out carry of the other z: the
p and n gates of VDBA2 couple w1 and w2 through its DFVF common nodes, and the follower and
driver sinks share nbias. With every k zero,

    out / vs = bo b1 gm2p Y1 / ((Y1 + Yz1)(Yz2 + b2 gm2n) + b1 b2 gm1 gm2p)

Every transconductance carries its excess phase at fref as one pole, gm(s) = gm / (1 + s tau)
with tan(phase) = 2 pi fref tau. Each follower, and the output driver, is b (1 + s tz) /
(1 + s tp): its gate-source capacitance feeds z forward, and its output conductance works
against the capacitance that it drives.

f0, Q and the gain are read from the response as a measurement reads them (see bandpass);
the gain is out / (vinp - vinn), where vs = (vinp - vinn) / 2. poles() gives the dominant
pair of natural frequencies, the roots of the denominator.

Noise sources are placed where they act: currents at z1 and z2 (transconductors, R and bias),
voltages at w1 and w2 (followers), at out (driver) and at the source (Rs). Distortion comes
from cubic fits of each block's DC transfer, injected at the harmonics where the block acts.
"""

import math
from dataclasses import dataclass, fields

import numpy as np
from numpy.polynomial import Polynomial
from scipy.optimize import brentq, minimize_scalar

from karbiquad.measure import integrate_noise

BOLTZMANN = 1.380649e-23
REFERENCE_HZ = 1.0e6  # fref when a parameter set gives none


class ModelError(Exception):
    """A parameter set that the model cannot use."""


# PARAMETERS
@dataclass(frozen=True)
class Parameters:
    """One code at one corner, in SI units; phases in degrees of lag at fref.

    Conductances and capacitances are the real and imaginary parts of admittances at fref, and
    each transconductance with its phase defines one pole, so the equations are exact at fref.
    The bench reads them at the filter's own f0 (1 MHz to start with).
    """

    gm1: float          # VDBA1, from its n input
    phase1: float
    gm2p: float         # VDBA2, from its p input (w1)
    phase2p: float
    gm2n: float         # VDBA2, from its n input (its own w2)
    phase2n: float
    g1: float           # conductance at z1 besides C1: VDBA1's z, follower gate, wire; the
                        # real part at fref, which a lagging follower can make negative
    c1p: float          # capacitance at z1 besides C1
    g2: float           # conductance at z2 besides R: VDBA2's z, follower, driver input, wire
    c2p: float          # capacitance at z2 besides C2 and R
    b1: float           # follower gains, w over z, at low frequency
    tzb1: float         # and their zero and pole time constants: a follower passes
    tpb1: float         # (gm + s Cgs) / (gm + gmb + s (Cgs + Cw)) with Cw on its output
    b2: float
    tzb2: float
    tpb2: float
    bo: float           # output driver gain into 1 pF, with its zero and pole
    tzo: float
    tpo: float
    c1: float           # the filter's passives at the corner
    c2: float
    r: float
    cr: float           # capacitance of R at its z2 end
    gv: float           # admittance of the vrz node that R runs to: the replica stack and
    cv: float           # its bypass capacitor
    rs: float = 5e3     # the mixer's half source resistance in series with C1
    k12: float = 0.0    # w1 over z2, in phase and in quadrature at fref
    k12q: float = 0.0
    k21: float = 0.0    # w2 over z1
    k21q: float = 0.0
    ko1: float = 0.0    # out over z1
    ko1q: float = 0.0
    fref: float = REFERENCE_HZ  # the frequency at which the block benches read every value

    NONNEGATIVE = ("c1p", "c2p", "cr", "cv", "rs", "tpb1", "tpb2", "tpo")
    POSITIVE = ("gm1", "gm2p", "gm2n", "b1", "b2", "bo", "c1", "c2",
                "r", "gv", "fref")

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {item.name} is {value!r}, not a finite number")
        for name in self.POSITIVE:
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive, not {getattr(self, name):g}")
        for name in self.NONNEGATIVE:
            if getattr(self, name) < 0:
                raise ModelError(f"parameter {name} must not be negative, not {getattr(self, name):g}")
        for name in ("phase1", "phase2p", "phase2n"):
            if not -45 < getattr(self, name) < 45:
                raise ModelError(f"{name} of {getattr(self, name):g} degrees is not an excess phase")

    @classmethod
    def from_dict(cls, values):
        names = [item.name for item in fields(cls)]
        optional = ("rs", "fref", "k12", "k12q", "k21", "k21q", "ko1", "ko1q")
        missing = [name for name in names if name not in values and name not in optional]
        if missing:
            raise ModelError(f"parameters missing: {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(unknown)}")
        return cls(**{name: float(value) for name, value in values.items()})


@dataclass(frozen=True)
class Cubic:
    """y = c1 x + c2 x^2 + c3 x^3 about the operating point."""

    c1: float
    c2: float
    c3: float

    @classmethod
    def fit(cls, x, y):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.shape != y.shape or len(x) < 7 or not np.all(np.isfinite(y)):
            raise ModelError("a cubic fit needs at least 7 finite points")
        if not (x.min() < 0 < x.max()):
            raise ModelError("the sweep must straddle the operating point")
        coefficients = Polynomial.fit(x, y, 3).convert().coef
        return cls(*(float(c) for c in coefficients[1:4]))


@dataclass(frozen=True)
class NoiseSource:
    """A noise density where it acts: 'z1' or 'z2' (A/rtHz), 'w1', 'w2', 'out' or 'source' (V/rtHz)."""

    block: str
    node: str
    frequency: np.ndarray
    density: np.ndarray

    NODES = ("z1", "z2", "w1", "w2", "out", "source")

    def __post_init__(self):
        if self.node not in self.NODES:
            raise ModelError(f"noise of {self.block} acts at unknown node '{self.node}'")
        if np.shape(self.frequency) != np.shape(self.density) or len(self.frequency) < 2:
            raise ModelError(f"noise of {self.block}: density and frequency do not match")
        if np.any(np.asarray(self.density) < 0) or not np.all(np.isfinite(self.density)):
            raise ModelError(f"noise of {self.block} has a negative or non-finite density")

    def at(self, frequency):
        """Power density at the given frequencies, log-log between the measured points."""
        f = np.asarray(self.frequency, dtype=float)
        if np.min(frequency) < f[0] * (1 - 1e-9) or np.max(frequency) > f[-1] * (1 + 1e-9):
            raise ModelError(f"noise of {self.block} is not given over {np.min(frequency):g} to "
                             f"{np.max(frequency):g} Hz")
        power = np.maximum(np.square(np.asarray(self.density, dtype=float)), 1e-60)
        return np.exp(np.interp(np.log(frequency), np.log(f), np.log(power)))


def resistor_noise(block, node, resistance, celsius, frequency):
    """Thermal noise of a resistor as a voltage density, 4 k T R."""
    density = math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * resistance)
    return NoiseSource(block, node, np.asarray(frequency, dtype=float),
                       np.full(len(frequency), density))


# RATIONAL FUNCTIONS OF s, for the natural frequencies
class _Rational:
    def __init__(self, num, den=(1.0,)):
        self.num = Polynomial(num)
        self.den = Polynomial(den)

    def __add__(self, other):
        other = _as_rational(other)
        return _Rational((self.num * other.den + other.num * self.den).coef,
                         (self.den * other.den).coef)

    __radd__ = __add__

    def __mul__(self, other):
        other = _as_rational(other)
        return _Rational((self.num * other.num).coef, (self.den * other.den).coef)

    __rmul__ = __mul__


def _as_rational(value):
    return value if isinstance(value, _Rational) else _Rational((float(value),))


def _tau(phase_deg, frequency):
    """Time constant of the one pole that lags by phase_deg at the given frequency."""
    return math.tan(math.radians(phase_deg)) / (2 * math.pi * frequency)


def _lagging(gain, tau):
    return _Rational((gain,), (1.0, tau))


def _coupling(in_phase, quadrature, frequency):
    """k + s k'' / (2 pi fref): equal to in_phase + j quadrature at fref."""
    return _Rational((in_phase, quadrature / (2 * math.pi * frequency)))


class Biquad:
    """The filter's equations for one parameter set."""

    def __init__(self, parameters):
        if not isinstance(parameters, Parameters):
            parameters = Parameters.from_dict(parameters)
        self.p = p = parameters
        self.y1 = _Rational((0.0, p.c1), (1.0, p.c1 * p.rs))
        self.yz1 = _Rational((p.g1, p.c1p))
        # R in series with the impedance of vrz, 1 / (gv + s cv)
        self.yr = _Rational((p.gv, p.cv), (1 + p.r * p.gv, p.r * p.cv))
        self.yz2 = _Rational((p.g2, p.c2 + p.c2p + p.cr)) + self.yr
        self.gm1 = _lagging(p.gm1, _tau(p.phase1, p.fref))
        self.gm2p = _lagging(p.gm2p, _tau(p.phase2p, p.fref))
        self.gm2n = _lagging(p.gm2n, _tau(p.phase2n, p.fref))
        self.b1 = _Rational((p.b1, p.b1 * p.tzb1), (1.0, p.tpb1))
        self.b2 = _Rational((p.b2, p.b2 * p.tzb2), (1.0, p.tpb2))
        self.bo = _Rational((p.bo, p.bo * p.tzo), (1.0, p.tpo))
        self.k12 = _coupling(p.k12, p.k12q, p.fref)
        self.k21 = _coupling(p.k21, p.k21q, p.fref)
        self.ko1 = _coupling(p.ko1, p.ko1q, p.fref)

    # Linear response
    @staticmethod
    def _eval(rational, s):
        return rational.num(s) / rational.den(s)

    def _matrix(self, s, gains=None):
        """The 2 x 2 system in z1 and z2 at complex frequencies s; gains scale the blocks."""
        k = {"gm1": 1, "gm2": 1, "b1": 1, "b2": 1, "bo": 1} if gains is None else gains
        e = {name: self._eval(getattr(self, name), s)
             for name in ("y1", "yz1", "yz2", "gm1", "gm2p", "gm2n", "b1", "b2", "bo",
                          "k12", "k21", "ko1")}
        for name, key in (("gm1", "gm1"), ("gm2p", "gm2"), ("gm2n", "gm2"), ("b1", "b1"),
                          ("b2", "b2"), ("bo", "bo")):
            e[name] = k[key] * e[name]
        e["a11"] = e["y1"] + e["yz1"] + e["gm1"] * e["k21"]
        e["a12"] = e["gm1"] * e["b2"]
        e["a21"] = -e["gm2p"] * e["b1"] + e["gm2n"] * e["k21"]
        e["a22"] = e["yz2"] + e["gm2n"] * e["b2"] - e["gm2p"] * e["k12"]
        return e

    def solve(self, frequency, injections, gains=None):
        """z1, z2, w1, w2 and out for sources given as arrays over frequency.

        injections holds any of: 'source' (vs), 'z1', 'z2' (currents into the node), 'w1',
        'w2', 'out' (voltages in series with the follower or driver output).
        """
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        e = self._matrix(s, gains)
        zero = np.zeros_like(s)
        vs = injections.get("source", zero)
        ew1 = injections.get("w1", zero)
        ew2 = injections.get("w2", zero)
        r1 = e["y1"] * vs + injections.get("z1", zero) - e["gm1"] * ew2
        r2 = injections.get("z2", zero) + e["gm2p"] * ew1 - e["gm2n"] * ew2
        det = e["a11"] * e["a22"] - e["a12"] * e["a21"]
        z1 = (r1 * e["a22"] - e["a12"] * r2) / det
        z2 = (e["a11"] * r2 - e["a21"] * r1) / det
        return {"z1": z1, "z2": z2,
                "w1": e["b1"] * z1 + e["k12"] * z2 + ew1,
                "w2": e["b2"] * z2 + e["k21"] * z1 + ew2,
                "out": e["bo"] * z2 + e["ko1"] * z1 + injections.get("out", zero)}

    def response(self, frequency):
        """out over the differential source voltage vinp - vinn."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        return self.solve(frequency, {"source": np.full(len(frequency), 0.5)})["out"]

    def natural_frequencies(self):
        """Roots of the system's determinant, in rad/s."""
        a11 = self.y1 + self.yz1 + self.gm1 * self.k21
        a12 = self.gm1 * self.b2
        a21 = -1 * self.gm2p * self.b1 + self.gm2n * self.k21
        a22 = self.yz2 + self.gm2n * self.b2 + -1 * self.gm2p * self.k12
        det = a11 * a22 + -1 * a12 * a21
        return det.num.roots()

    def poles(self):
        """f0 (Hz) and Q of the dominant pair of natural frequencies."""
        roots = self.natural_frequencies()
        pair = [r for r in roots if r.imag > 0]
        if not pair:
            raise ModelError("the model has no complex pair of natural frequencies")
        dominant = min(pair, key=abs)
        if dominant.real >= 0:
            raise ModelError(f"the model's dominant pair is unstable ({dominant:.4g} rad/s)")
        return abs(dominant) / (2 * math.pi), abs(dominant) / (-2 * dominant.real)

    def bandpass(self):
        """f0, Q and signed gain as the response shows them: f0 at the geometric centre of
        the points 3 dB below the peak, Q as f0 over the bandwidth between them, the gain at
        the peak.

        For a second-order bandpass these are its f0, Q and gain. Here the vrz network, the
        source resistance and the lags add poles and zeros near the band, which tilt the
        response and move its centre off the natural frequency of the dominant pair
        (poles() gives that one).
        """
        f_pole, q_pole = self.poles()

        def magnitude(log_f):
            return abs(self.response([math.exp(log_f)])[0])

        low, high = math.log(f_pole / 3), math.log(f_pole * 3)
        peak = minimize_scalar(lambda x: -magnitude(x), bounds=(low, high), method="bounded",
                               options={"xatol": 1e-7})
        if not peak.success or not low + 1e-3 < peak.x < high - 1e-3:
            raise ModelError("the model's response has no peak near its natural frequency")
        top = magnitude(peak.x)
        edge = top / math.sqrt(2)
        try:
            lower = brentq(lambda x: magnitude(x) - edge, math.log(f_pole / 30), peak.x,
                           xtol=1e-10)
            upper = brentq(lambda x: magnitude(x) - edge, peak.x, math.log(f_pole * 30),
                           xtol=1e-10)
        except ValueError:
            raise ModelError("the model's response has no 3 dB points around its peak") from None
        f0 = math.exp(0.5 * (lower + upper))
        h = self.response([math.exp(peak.x)])[0]
        return f0, f0 / (math.exp(upper) - math.exp(lower)), float(math.copysign(abs(h), h.real))

    # Noise
    def noise(self, sources, frequency):
        """Output noise power density, in total and for each block, at the given frequencies."""
        frequency = np.asarray(frequency, dtype=float)
        total = np.zeros(len(frequency))
        blocks = {}
        for source in sources:
            transfer = self.solve(frequency, {source.node: np.ones(len(frequency))})["out"]
            power = np.abs(transfer) ** 2 * source.at(frequency)
            blocks[source.block] = blocks.get(source.block, 0) + power
            total = total + power
        return total, blocks

    def integrated_noise(self, sources, low=0.5e6, high=2e6, points=400):
        """RMS output noise over the band, with each block's share of it."""
        frequency = np.geomspace(low, high, points)
        total, blocks = self.noise(sources, frequency)
        share = {name: integrate_noise(frequency, np.sqrt(power), low, high)
                 for name, power in blocks.items()}
        return integrate_noise(frequency, np.sqrt(total), low, high), share

    # Distortion
    def _fundamental(self, amplitude, frequency, gains=None):
        """Phasors of the nodes for a differential tone of this amplitude (peak)."""
        return {k: v[0] for k, v in
                self.solve([frequency], {"source": np.array([amplitude / 2])}, gains).items()}

    def harmonics(self, cubics, amplitude, frequency):
        """HD2 and HD3 at out (ratios) for a differential tone of the given peak amplitude.

        cubics maps 'vdba1', 'vdba2' (z current against p - n), 'follower1', 'follower2' (w
        against z) and 'driver' (out against z2) to their Cubic. Each block's second and third
        harmonic, c2 X^2 / 2 and c3 X^3 / 4 of its input phasor X, is injected where the block
        acts and carried to out by the linear equations at 2 f and 3 f.
        """
        needed = {"vdba1", "vdba2", "follower1", "follower2", "driver"}
        if needed - set(cubics):
            raise ModelError(f"cubic fits missing: {', '.join(sorted(needed - set(cubics)))}")
        x = self._fundamental(amplitude, frequency)
        inputs = {"vdba1": (-x["w2"], "z1"), "vdba2": (x["w1"] - x["w2"], "z2"),
                  "follower1": (x["z1"], "w1"), "follower2": (x["z2"], "w2"),
                  "driver": (x["z2"], "out")}
        result = []
        for order, (power, scale) in ((2, (2, 0.5)), (3, (3, 0.25))):
            injections = {}
            for block, (phasor, node) in inputs.items():
                coefficient = cubics[block].c2 if order == 2 else cubics[block].c3
                injections[node] = injections.get(node, 0) + scale * coefficient * phasor ** power
            injected = {node: np.array([value]) for node, value in injections.items()}
            result.append(abs(self.solve([order * frequency], injected)["out"][0]))
        fundamental = abs(x["out"])
        return result[0] / fundamental, result[1] / fundamental

    def thd_dbc(self, cubics, amplitude, frequency):
        hd2, hd3 = self.harmonics(cubics, amplitude, frequency)
        return 20 * math.log10(math.hypot(hd2, hd3))

    def compression_1db(self, cubics, frequency, limit=1.0):
        """Differential peak input amplitude at which the gain at f has dropped by 1 dB.

        Each block's gain for the fundamental becomes c1 + 3/4 c3 |X|^2 (its describing
        function) over c1, solved by fixed-point iteration at each amplitude.
        """
        small = abs(self._fundamental(1e-6, frequency)["out"]) / 1e-6
        target = small * 10 ** (-1 / 20)

        def gain(amplitude):
            gains = {"gm1": 1.0, "gm2": 1.0, "b1": 1.0, "b2": 1.0, "bo": 1.0}
            for _ in range(200):
                x = self._fundamental(amplitude, frequency, gains)
                swings = {"gm1": x["w2"], "gm2": x["w1"] - x["w2"], "b1": x["z1"],
                          "b2": x["z2"], "bo": x["z2"]}
                blocks = {"gm1": "vdba1", "gm2": "vdba2", "b1": "follower1", "b2": "follower2",
                          "bo": "driver"}
                new = {}
                for key, block in blocks.items():
                    cubic = cubics[block]
                    new[key] = max(1 + 0.75 * cubic.c3 / cubic.c1 * abs(swings[key]) ** 2, 0.05)
                if all(abs(new[k] - gains[k]) < 1e-9 for k in gains):
                    return abs(x["out"]) / amplitude
                gains = {k: 0.5 * gains[k] + 0.5 * new[k] for k in gains}
            raise ModelError(f"describing functions did not settle at {amplitude:g} V")

        low, high = 1e-4, limit
        if gain(high) > target:
            raise ModelError(f"no 1 dB compression below {limit:g} V with these cubic fits")
        for _ in range(60):
            middle = math.sqrt(low * high)
            if gain(middle) > target:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)
