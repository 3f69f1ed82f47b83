"""The model bench's readings of its AC and .noise plots, on plots with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model as bench  # noqa: E402
from harness import BenchError  # noqa: E402
from karbiquad.rawfile import Plot  # noqa: E402

FREQUENCY = np.logspace(5, 7, 81)  # dec 40, as the bench sweeps


def plot(**vectors):
    result = Plot("test", "AC Analysis", True, {"frequency": FREQUENCY.astype(complex)})
    result.vectors.update(vectors)
    return result


def test_pole_and_zero_of_a_follower():
    b, tz, tp = 0.82, 1 / (2 * math.pi * 40e6), 1 / (2 * math.pi * 9e6)
    s = 2j * np.pi * FREQUENCY
    follower = plot(**{"v(w1)": b * (1 + s * tz) / (1 + s * tp)})
    gain, zero, pole = bench.pole_and_zero(follower, "v(w1)", 1.0e6)
    assert gain == pytest.approx(b, rel=1e-3)   # read at 100 kHz, where the pole costs 1e-4
    assert pole == pytest.approx(tp, rel=2e-2)
    assert zero == pytest.approx(tz, rel=5e-2)


def test_pole_and_zero_refuses_a_lead():
    s = 2j * np.pi * FREQUENCY
    leading = plot(**{"v(w1)": 0.8 * (1 + s / (2 * math.pi * 5e6))})
    with pytest.raises(BenchError):
        bench.pole_and_zero(leading, "v(w1)", 1.0e6)


def test_one_pole_of_a_lagging_transconductance():
    gm, lag = 30e-6, 3.0
    value = gm / complex(1, math.tan(math.radians(lag)))
    assert bench.one_pole(value) == pytest.approx((gm, lag), rel=1e-9)


def test_value_between_sweep_points():
    s = 2j * np.pi * FREQUENCY
    capacitor = plot(**{"i(vz1)": -s * 1.5e-12})
    value = bench.at_frequency(capacitor, "i(vz1)", 1.234e6)
    assert value.imag == pytest.approx(-2 * math.pi * 1.234e6 * 1.5e-12, rel=1e-3)
    with pytest.raises(BenchError):
        bench.at_frequency(capacitor, "i(vz1)", 20e6)


def noise_plot(vectors, total=None):
    frequency = np.array([1e5, 1e6, 1e7])
    data = {"frequency": frequency}
    data.update({name: np.full(3, value) for name, value in vectors.items()})
    data["onoise_spectrum"] = np.full(3, math.sqrt(sum(v * v for v in vectors.values()))
                                      if total is None else total)
    return Plot("test", "Noise Spectral Density Curves", False, data)


FOLLOWERS = {"kbq_vdba1": {"x0", "xfollower"}, "kbq_vdba2": {"xfollower"}}
DEVICE = "msky130_fd_pr__nfet_01v8"


def test_noise_of_each_block_lands_where_it_acts():
    outputs = []
    for output in bench.NOISE_RUNS:
        outputs.append(noise_plot({
            f"onoise.m.xvdba1.xinput1.{DEVICE}": 3e-12,
            f"onoise.m.xvdba1.x0.{DEVICE}": 4e-12,          # on w1, so follower 1
            f"onoise.m.xvdba1.x0.{DEVICE}.id": 4e-12,       # a part of the total above
            f"onoise.m.xvdba2.xsink1.{DEVICE}": 1e-12,
            f"onoise.m.xvdba2.xfollower.{DEVICE}": 2e-12,
            f"onoise.m.xbias.xdiode1.{DEVICE}": 5e-12,
            f"onoise.m.xout.xsink1.{DEVICE}": 6e-12,
            "onoise_r.xresistor.rbody": 7e-12,
            f"onoise.m.xen.xp1.{DEVICE}": 1e-15,
            f"onoise.m.xloop6.xn2.{DEVICE}": 1e-15,
        }, total=math.sqrt(3**2 + 4**2 + 1 + 2**2 + 5**2 + 6**2 + 7**2 + 2e-6) * 1e-12))
    sources = bench.noise_sources(outputs, FOLLOWERS, 27.0)
    found = {(s.block, s.node): s.density[0] for s in sources}
    assert found[("vdba1", "z1")] == pytest.approx(3e-12)
    assert found[("follower1", "w1")] == pytest.approx(4e-12)
    assert found[("vdba2", "z2")] == pytest.approx(1e-12)
    assert found[("follower2", "w2")] == pytest.approx(2e-12)
    assert found[("driver", "out")] == pytest.approx(6e-12)
    assert found[("R", "z2")] == pytest.approx(7e-12)
    assert found[("source", "source")] == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * 5e3))


def test_noise_that_does_not_add_up_fails():
    outputs = [noise_plot({f"onoise.m.xvdba1.xinput1.{DEVICE}": 3e-12}, total=5e-12)] * 6
    with pytest.raises(BenchError, match="does not add up"):
        bench.noise_sources(outputs, FOLLOWERS, 27.0)


def test_noise_of_an_unknown_device_fails():
    outputs = [noise_plot({f"onoise.m.xstray.xm1.{DEVICE}": 3e-12})] * 6
    with pytest.raises(BenchError, match="unknown device"):
        bench.noise_sources(outputs, FOLLOWERS, 27.0)
