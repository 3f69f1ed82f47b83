import math

import numpy as np
import pytest

from karbiquad.model import Biquad, Cubic, ModelError, NoiseSource, Parameters, resistor_noise

# An ideal two-VDBA biquad: unit followers and driver, no lag, no parasitics, no source
# resistance, R open and vrz grounded. By hand, with b = 1:
#   (s C1)(s C2 + gm2n) + gm1 gm2p = 0  gives  w0^2 = gm1 gm2p / (C1 C2),  w0 / Q = gm2n / C2
#   and the gain from (vinp - vinn) at f0 is (1/2) gm2p / gm2n.
IDEAL = dict(gm1=30e-6, phase1=0, gm2p=12e-6, phase2p=0, gm2n=12e-6, phase2n=0,
             g1=0, c1p=0, g2=0, c2p=0,
             b1=1, tzb1=0, tpb1=0, b2=1, tzb2=0, tpb2=0, bo=1, tzo=0, tpo=0,
             c1=1.6e-12, c2=4e-12, r=1e30, cr=0, gv=1e3, cv=0, rs=0)
W0 = math.sqrt(30e-6 * 12e-6 / (1.6e-12 * 4e-12))


def ideal(**changes):
    return Biquad({**IDEAL, **changes})


# F0, Q AND GAIN
def test_ideal_biquad_by_hand():
    f0, q, gain = ideal().bandpass()
    assert f0 == pytest.approx(W0 / (2 * math.pi), rel=1e-6)   # 1.194 MHz
    assert q == pytest.approx(W0 * 4e-12 / 12e-6, rel=1e-6)     # 2.5
    assert gain == pytest.approx(0.5, rel=1e-6)


def test_natural_frequencies_agree_for_the_ideal_biquad():
    f0, q = ideal().poles()
    assert f0 == pytest.approx(W0 / (2 * math.pi), rel=1e-6)
    assert q == pytest.approx(2.5, rel=1e-6)


def test_swapped_transconductances_change_q_not_f0():
    f0, q, _ = ideal(gm1=12e-6, gm2p=30e-6, gm2n=30e-6).bandpass()
    assert f0 == pytest.approx(W0 / (2 * math.pi), rel=1e-6)
    assert q == pytest.approx(W0 * 4e-12 / 30e-6, rel=1e-6)     # 1.0, not 2.5


def test_follower_gain_and_r_enter_as_the_equations_say():
    b, r = 0.83, 224e3
    f0, q, gain = ideal(b1=b, b2=b, r=r).bandpass()
    w0 = b * W0
    assert f0 == pytest.approx(w0 / (2 * math.pi), rel=1e-6)
    assert q == pytest.approx(w0 * 4e-12 / (b * 12e-6 + 1 / r), rel=1e-6)
    # out / vs = bo b1 gm2p s C1 / (s C1 (s C2 + G2)) at w0, with G2 = b gm2n + 1/R
    assert gain == pytest.approx(0.5 * b * 12e-6 / (b * 12e-6 + 1 / r), rel=1e-6)


def test_doubled_capacitors_halve_f0():
    f0, q, _ = ideal(c1=3.2e-12, c2=8e-12).bandpass()
    assert f0 == pytest.approx(W0 / (4 * math.pi), rel=1e-6)
    assert q == pytest.approx(2.5, rel=1e-6)


def test_lag_raises_q():
    _, q, _ = ideal(phase1=2.0, phase2p=2.0).bandpass()
    assert q > 2.6


def test_response_of_the_ideal_biquad_is_a_bandpass():
    f = np.array([0.5, 1.0, 2.0]) * W0 / (2 * math.pi)
    h = ideal().response(f)
    assert abs(h[1]) == pytest.approx(0.5, rel=1e-9)
    assert abs(h[0]) == pytest.approx(abs(h[2]), rel=1e-9)


# PARAMETERS
def test_missing_parameter_fails_clearly():
    values = dict(IDEAL)
    del values["gm2p"]
    with pytest.raises(ModelError, match="missing: gm2p"):
        Biquad(values)


def test_negative_capacitance_fails_clearly():
    with pytest.raises(ModelError, match="c2p must not be negative"):
        ideal(c2p=-1e-15)


def test_unknown_or_non_numeric_parameter_fails():
    with pytest.raises(ModelError, match="unknown parameters: gm3"):
        Biquad({**IDEAL, "gm3": 1e-6})
    with pytest.raises(ModelError, match="gm1"):
        Parameters.from_dict({**IDEAL, "gm1": float("nan")})


# DISTORTION
def test_cubic_fit_recovers_known_coefficients():
    x = np.linspace(-0.05, 0.05, 41)
    cubic = Cubic.fit(x, 2.0 * x + 0.3 * x ** 2 - 5.0 * x ** 3)
    assert (cubic.c1, cubic.c2, cubic.c3) == pytest.approx((2.0, 0.3, -5.0), rel=1e-9)


def test_cubic_fit_refuses_a_one_sided_sweep():
    x = np.linspace(0.0, 0.05, 21)
    with pytest.raises(ModelError):
        Cubic.fit(x, x)


LINEAR = {name: Cubic(1.0, 0.0, 0.0) for name in ("vdba1", "vdba2", "follower1", "follower2")}


def test_hd3_of_a_cubic_driver():
    # Only the driver bends: out = z2 - 2 z2^3. At f0 the ideal biquad puts z2 at half the
    # differential amplitude, so HD3 = 2 |z2|^2 / 4 exactly.
    biquad = ideal()
    f0 = W0 / (2 * math.pi)
    amplitude = 0.1
    hd2, hd3 = biquad.harmonics({**LINEAR, "driver": Cubic(1.0, 0.0, -2.0)}, amplitude, f0)
    assert hd3 == pytest.approx(2.0 * (amplitude / 2) ** 2 / 4, rel=1e-9)
    assert hd2 == pytest.approx(0.0, abs=1e-15)


def test_hd2_of_a_square_law_driver():
    biquad = ideal()
    f0 = W0 / (2 * math.pi)
    hd2, hd3 = biquad.harmonics({**LINEAR, "driver": Cubic(1.0, 0.4, 0.0)}, 0.1, f0)
    assert hd2 == pytest.approx(0.4 * 0.05 / 2, rel=1e-9)
    assert hd3 == pytest.approx(0.0, abs=1e-15)


def test_harmonics_need_every_cubic():
    with pytest.raises(ModelError, match="driver"):
        ideal().harmonics(LINEAR, 0.03, 1e6)


def test_compression_of_a_cubic_driver():
    # The driver alone compresses: gain 1 + 3/4 c3 |z2|^2 = 10^(-1/20) at |z2| = A / 2
    c3 = -2.0
    f0 = W0 / (2 * math.pi)
    amplitude = ideal().compression_1db({**LINEAR, "driver": Cubic(1.0, 0.0, c3)}, f0)
    z2 = math.sqrt((1 - 10 ** (-1 / 20)) / (-0.75 * c3))
    assert amplitude == pytest.approx(2 * z2, rel=1e-4)


# NOISE
def test_white_noise_at_out_integrates_over_the_band():
    f = np.geomspace(1e5, 1e7, 21)
    source = NoiseSource("driver", "out", f, np.full(len(f), 10e-9))
    rms, share = ideal().integrated_noise([source])
    assert rms == pytest.approx(10e-9 * math.sqrt(1.5e6), rel=1e-6)
    assert share == {"driver": pytest.approx(rms)}


def test_source_resistor_noise_follows_the_gain():
    # Rs noise enters where vs does: at f0 it reaches out with the gain from vs, twice that
    # from the differential input.
    biquad = ideal(rs=5e3)
    f0, _, gain = biquad.bandpass()
    source = resistor_noise("source", "source", 5e3, 27.0, [f0 / 2, f0 * 2])
    total, _ = biquad.noise([source], [f0])
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * 5e3)
    assert math.sqrt(total[0]) == pytest.approx(2 * abs(biquad.response([f0])[0]) * density,
                                                rel=1e-9)


def test_noise_outside_its_sweep_fails():
    f = np.geomspace(1e6, 1e7, 11)
    source = NoiseSource("vdba1", "z1", f, np.full(len(f), 1e-12))
    with pytest.raises(ModelError, match="vdba1"):
        ideal().integrated_noise([source])


def test_noise_at_an_unknown_node_fails():
    with pytest.raises(ModelError, match="unknown node"):
        NoiseSource("vdba1", "z3", np.array([1e5, 1e7]), np.array([1e-12, 1e-12]))
