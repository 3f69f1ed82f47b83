"""Model bench: block parameters of every code feed the filter model, which is held against the
whole filter's AC runs at the same corner.

One ngspice start runs the whole filter's 16 AC analyses (the trim bench's search), which also
give the z levels of its operating point at each code. A second start holds the blocks of
benches/blocks.spice at those levels for all 16 codes: the AC runs that give each parameter of
karbiquad.model.Parameters, the DC sweeps for the cubic fits and the .noise runs that give
each block's noise density where it acts. The model then predicts f0, Q, gain and noise of
every code, and THD and compression at the trimmed code.
"""

import json
import math
import re
from pathlib import Path

import numpy as np

from harness import (ROOT, BenchError, alter_code, check_bias, corner, echoed, main, nodesets,
                     run_ngspice)
from karbiquad import best_code, read_raw
from karbiquad.model import Biquad, Cubic, ModelError, NoiseSource, Parameters, resistor_noise
from trim import THD_AMPLITUDE, TARGET_HZ, search

REFERENCE_HZ = 1.0e6
ITERATIONS = 4  # reads of the parameters at the model's own f0
SWING = 0.06  # half range of the DC sweeps for the cubic fits, V
STEP = 0.020  # 7 points a sweep: each is an operating point from a cold start (harness.nodesets)
NOISE_SWEEP = "dec 10 200k 5meg 1"

# AC runs of each code, in the order they are written: the source that carries AC 1 in each
AC_RUNS = {
    "gm1": "vn1",    # VDBA1 from its n input
    "gm2p": "vp2",   # VDBA2 from its p input
    "gm2n": "vn2",   # VDBA2 from its n input
    "z1": "vz1",     # z1 driven: VDBA1's z admittance and follower 1
    "z2": "vz2",     # z2 driven: VDBA2's z admittance, follower 2 and the driver
    "w1": "iw1",     # 1 A into w1: follower 1's output admittance
    "w2": "iw2",     # 1 A into w2
}
AC_SOURCES = tuple(AC_RUNS.values())
AC_VECTORS = "i(vz1) i(vz2) v(w1) v(w2) v(out) v(n1) v(p2) v(n2)"

# DC sweeps of each code: vn1, vp2, vz1 and vz2
SWEEPS = 4

# .noise runs of each code: output, and which blocks' noise is read there and where it acts.
# The bias and DAC reach several outputs; the model adds those shares as uncorrelated.
# The bench's pin drivers are not part of the filter and are left out.
PIN_DRIVERS = {"xen", "xc0", "xc1", "xc2", "xc3", "xloop_select"} | {f"xloop{bit}" for bit in range(7)}
NOISE_RUNS = {
    "hz1": {"vdba1": "z1", "bias": "z1"},
    "hz2": {"vdba2": "z2", "bias": "z2"},
    "w1": {"follower1": "w1"},
    "w2": {"follower2": "w2"},
    "out": {"driver": "out", "bias": "out"},
    "hzr": {"R": "z2", "bias": "z2"},
}

# copied from the top level so that the blocks see the filter's passives and wire loads
PASSIVE = re.compile(r"^(xc1|xc2|xr) (\S+) (\S+) (.*)$", re.M)
WIRE = re.compile(r"^(cw_\w+) (\w+) vss (\S+)$", re.M)


def top_level_copies():
    """C1, C2 and R on their own sources, and the wire loads, from cells/karbiquad.spice."""
    text = (ROOT / "cells" / "karbiquad.spice").read_text()
    devices = {m.group(1): m.group(4) for m in PASSIVE.finditer(text)}
    wires = WIRE.findall(text)
    if set(devices) != {"xc1", "xc2", "xr"} or not wires:
        raise BenchError("cells/karbiquad.spice has no C1, C2 and R lines or no wire loads")
    resistor = re.sub(r"^vss ", "0 ", devices["xr"])
    lines = ["* PASSIVES AND WIRE LOADS, copied from cells/karbiquad.spice by benches/model.py",
             "vcap1 c1top 0 dc 0 ac 0", f"xcap1 c1top 0 {devices['xc1']}",
             "vcap2 c2top 0 dc 0 ac 0", f"xcap2 c2top 0 {devices['xc2']}",
             "* R from a node held at z2's level to vrz, as in the filter",
             "vzr zr 0 dc 0.9 ac 0", f"xresistor zr vrz {resistor}"]
    lines += [f"{name} {net} 0 {value}" for name, net, value in wires]
    return "\n".join(lines)


def follower_devices(netlist):
    """Instance names (lower case) of each VDBA's devices with a drain or source on w, or on
    the drain between VDBA2's follower and its cascode."""
    text = Path(netlist).read_text().lower()
    result = {}
    for cell in ("kbq_vdba1", "kbq_vdba2"):
        body = re.search(rf"^\.subckt {cell} (.*?)^\.ends", text, re.M | re.S)
        if not body:
            raise BenchError(f"the netlist has no {cell}")
        names = {line.split()[0] for line in body.group(1).splitlines()
                 if line.startswith("x") and {"w", "followerdrain"} & {line.split()[1], line.split()[3]}}
        if not names:
            raise BenchError(f"{cell} has no device on w")
        result[cell] = names
    return result


def start_levels(setup, levels):
    """.nodeset lines from the blocks' operating point at code 8, from which every DC point of
    the block deck starts (see harness.nodesets)."""
    z1, z2 = levels[8]
    control = "\n".join([alter_code(8), f"alter @vz1[dc] = {z1:.6f}", f"alter @vz2[dc] = {z2:.6f}",
                         f"alter @vzr[dc] = {z2:.6f}", "op", "write start.raw all"])
    return nodesets(setup, "start", block_circuit(setup, control))


def block_deck(setup, levels, start):
    """levels holds z1 and z2 of each code at the whole filter's operating point; start holds
    the .nodeset lines of start_levels."""
    steps = ["set appendwrite"]
    for code, (z1, z2) in enumerate(levels):
        steps += [
            f"* CODE {code}",
            alter_code(code),
            f"alter @vz1[dc] = {z1:.6f}", f"alter @vz2[dc] = {z2:.6f}",
            f"alter @vzr[dc] = {z2:.6f}",
            "op",
            'echo "ncore = $&v(xbias.ncore)"',
        ]
        # DC transfers for the cubic fits: z current against the input, w and out against z
        steps += [f"dc vn1 {-SWING} {SWING} {STEP}", "write sweeps.raw i(vz1)",
                  f"dc vp2 {-SWING} {SWING} {STEP}", "write sweeps.raw i(vz2)",
                  f"dc vz1 {z1 - SWING:.6f} {z1 + SWING:.6f} {STEP}", "write sweeps.raw v(w1)",
                  f"dc vz2 {z2 - SWING:.6f} {z2 + SWING:.6f} {STEP}",
                  "write sweeps.raw v(w2) v(out)"]
        # AC runs, one source at a time
        for source in AC_SOURCES:
            steps += [f"alter @{s}[acmag] = {1 if s == source else 0}" for s in AC_SOURCES]
            steps += ["ac dec 40 100k 10meg", f"write ac.raw {AC_VECTORS}"]
        steps += [f"alter @{s}[acmag] = 0" for s in AC_SOURCES]
        # noise where each block acts
        for output in NOISE_RUNS:
            steps += ["destroy all", f"noise v({output}) vn1 {NOISE_SWEEP}", "setplot noise1",
                      "write noise.raw all"]
        steps += ["destroy all"]
    # the passives do not depend on the code
    steps += ["alter @vzr[acmag] = 1", "alter @vcap1[acmag] = 1", "alter @vcap2[acmag] = 1",
              "ac dec 40 100k 10meg", "write passives.raw i(vzr) v(vrz) i(vcap1) i(vcap2)"]
    return block_circuit(setup, "\n".join(steps), start)


def block_circuit(setup, control, extra=""):
    return f"""karbiquad model parameters of the blocks, codes 0 to 15
.include {setup['header']}
.include {setup['netlist']}
.include {ROOT}/benches/fixture.spice
.include {ROOT}/benches/core.spice
.include {ROOT}/benches/blocks.spice
{top_level_copies()}
{extra}

.control
set num_threads=1
{control}
.endc
.end
"""


def at_frequency(plot, vector, frequency):
    """A complex AC value at any frequency of the sweep, linear in log f between points."""
    axis = np.log(plot.axis.real)
    if not axis[0] <= math.log(frequency) <= axis[-1]:
        raise BenchError(f"{frequency:g} Hz is outside the AC sweep")
    values = plot[vector]
    return complex(np.interp(math.log(frequency), axis, values.real),
                   np.interp(math.log(frequency), axis, values.imag))


def lag_deg(value):
    return -math.degrees(math.atan2(value.imag, value.real))


def one_pole(value):
    """Low-frequency gain and lag of the one pole through a complex value."""
    lag = lag_deg(value)
    return abs(value) / math.cos(math.radians(lag)), lag


def pole_and_zero(plot, vector, frequency):
    """Gain, zero and pole time constants of b (1 + s tz) / (1 + s tp) through the sweep's
    value at its lowest frequency and at the given one.

    b + s b tz - s H tp = H is linear in b, b tz and tp; the two complex values give four real
    equations for the three, solved by least squares.
    """
    points = [(plot.axis.real[0], complex(plot[vector][0])),
              (frequency, at_frequency(plot, vector, frequency))]
    rows, right = [], []
    for f, h in points:
        s = 2j * math.pi * f
        for part in (lambda z: z.real, lambda z: z.imag):
            rows.append([part(1 + 0j), part(s), part(-s * h)])
            right.append(part(h))
    (b, b_tz, tp), *_ = np.linalg.lstsq(np.array(rows), np.array(right), rcond=None)
    if b <= 0 or tp <= 0 or b_tz / b >= tp:
        raise BenchError(f"{vector} is not a lagging follower at {frequency:g} Hz")
    return float(b), float(b_tz / b), float(tp)


def parameters_of(ac, passives, frequency):
    """The model's parameters at one frequency from one code's seven AC plots."""
    run = dict(zip(AC_RUNS, ac))
    omega = 2 * math.pi * frequency

    def at(plot, vector):
        return at_frequency(plot, vector, frequency)

    # each transconductance over the voltage that reaches its gate, since the gate current
    # that the test source feeds also moves the w node behind it
    gm1_complex = -at(run["gm1"], "i(vz1)") / at(run["gm1"], "v(n1)")
    gm2p_complex = at(run["gm2p"], "i(vz2)") / at(run["gm2p"], "v(p2)")
    gm2n_complex = -at(run["gm2n"], "i(vz2)") / at(run["gm2n"], "v(n2)")
    gm1, phase1 = one_pole(gm1_complex)
    gm2p, phase2p = one_pole(gm2p_complex)
    gm2n, phase2n = one_pole(gm2n_complex)
    # z1 driven: w1 follows, w2 and out take a little of it
    b1_complex = at(run["z1"], "v(w1)")
    k21 = at(run["z1"], "v(w2)")
    ko1 = at(run["z1"], "v(out)")
    yz1 = -at(run["z1"], "i(vz1)") - gm1_complex * k21
    # z2 driven: w2 and out follow, w1 takes a little of it, and VDBA2's own inputs move
    b2_complex = at(run["z2"], "v(w2)")
    k12 = at(run["z2"], "v(w1)")
    yz2 = -at(run["z2"], "i(vz2)") - gm2n_complex * b2_complex + gm2p_complex * k12
    yw1 = 1 / at(run["w1"], "v(w1)")
    yw2 = 1 / at(run["w2"], "v(w2)")
    b1, tzb1, tpb1 = pole_and_zero(run["z1"], "v(w1)", frequency)
    b2, tzb2, tpb2 = pole_and_zero(run["z2"], "v(w2)", frequency)
    bo, tzo, tpo = pole_and_zero(run["z2"], "v(out)", frequency)
    # R from a node held at 1 V: its body current makes vrz move, the rest is its capacitance
    into_r = -at(passives, "i(vzr)")
    vrz = at(passives, "v(vrz)")
    r = (1 - vrz.real) / into_r.real
    yv = (1 - vrz) / (r * vrz)
    values = {
        "gm1": gm1, "phase1": phase1, "gm2p": gm2p, "phase2p": phase2p,
        "gm2n": gm2n, "phase2n": phase2n,
        "g1": yz1.real, "c1p": yz1.imag / omega, "g2": yz2.real, "c2p": yz2.imag / omega,
        "b1": b1, "tzb1": tzb1, "tpb1": tpb1, "b2": b2, "tzb2": tzb2, "tpb2": tpb2,
        "bo": bo, "tzo": tzo, "tpo": tpo,
        "c1": (-at(passives, "i(vcap1)")).imag / omega,
        "c2": (-at(passives, "i(vcap2)")).imag / omega,
        "r": r, "cr": (into_r.imag + vrz.imag / r) / omega, "gv": yv.real, "cv": yv.imag / omega,
        "fref": frequency,
        "k12": k12.real, "k12q": k12.imag, "k21": k21.real, "k21q": k21.imag,
        "ko1": ko1.real, "ko1q": ko1.imag,
    }
    # the w nodes, reported beside the model: output conductance and capacitance
    w_nodes = {"gf1": yw1.real, "gf2": yw2.real, "cw1": yw1.imag / omega,
               "cw2": yw2.imag / omega}
    return values, w_nodes


def noise_sources(plots, followers, celsius):
    """Each block's noise density where it acts, from one code's six .noise plots."""
    sources = []
    for output, plot in zip(NOISE_RUNS, plots):
        frequency = plot.axis.real
        power = {}
        for name, density in plot.vectors.items():
            if name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
                continue
            parts = name.split(".")
            if parts[:2] == ["onoise", "m"] and parts[-1].startswith("msky130_fd_pr__"):
                path = parts[2:-1]
            elif parts[0] == "onoise_r" and parts[-1] in ("rbody", "rhead"):
                path = parts[1:-1]
            else:
                continue  # the parts of one device's noise, already in its total
            instance = path[0]
            if instance in ("xvdba1", "xvdba2") and len(path) == 2:
                index = instance[-1]
                on_w = path[1] in followers[f"kbq_vdba{index}"]
                block = f"follower{index}" if on_w else f"vdba{index}"
            elif instance in ("xbias", "xdac"):
                block = "bias"
            elif instance == "xout":
                block = "driver"
            elif instance == "xresistor":
                block = "R"
            elif instance == "xosc":
                block = "vdba2"  # idle kbq_osc: its junctions' noise acts at z2 beside VDBA2's
            elif instance == "xcomp":
                block = "follower1"  # idle kbq_comp: its input's noise acts at w1
            elif instance in PIN_DRIVERS:
                block = "pins"
            else:
                raise BenchError(f"noise of an unknown device {name}")
            power[block] = power.get(block, 0) + np.square(density.real)
        total = plot["onoise_spectrum"].real ** 2
        if not np.allclose(sum(power.values()), total, rtol=1e-6, atol=0):
            raise BenchError(f"the device noise at {output} does not add up to its total")
        for block, node in NOISE_RUNS[output].items():
            if block not in power:
                raise BenchError(f"no noise of {block} at {output}")
            sources.append(NoiseSource(block, node, frequency, np.sqrt(power[block])))
    frequency = plots[0].axis.real
    # the mixer's 5 kOhm half in series with C1 (benches/fixture.spice)
    sources.append(resistor_noise("source", "source", 5e3, celsius, frequency))
    return sources


def cubics_of(sweeps):
    """Cubic fits of one code's DC transfers about the operating point."""
    vdba1, vdba2, follower1, drive2 = sweeps
    cubics = {}
    # z current out of z against p - n: VDBA1 is swept on n, VDBA2 on p
    x = vdba1.axis.real
    cubics["vdba1"] = Cubic.fit(-x, vdba1["i(vz1)"].real - np.interp(0, x, vdba1["i(vz1)"].real))
    x = vdba2.axis.real
    cubics["vdba2"] = Cubic.fit(x, vdba2["i(vz2)"].real - np.interp(0, x, vdba2["i(vz2)"].real))
    for block, plot, vector in (("follower1", follower1, "v(w1)"), ("follower2", drive2, "v(w2)"),
                                ("driver", drive2, "v(out)")):
        z = plot.axis.real
        centre = 0.5 * (z[0] + z[-1])
        y = plot[vector].real
        cubics[block] = Cubic.fit(z - centre, y - np.interp(centre, z, y))
    return cubics


def blocks(setup, levels):
    followers = follower_devices(setup["netlist"])
    for name in ("ac", "sweeps", "noise", "passives"):
        (setup["dir"] / f"{name}.raw").unlink(missing_ok=True)
    deck = block_deck(setup, levels, start_levels(setup, levels))
    log = run_ngspice(setup, "blocks", deck, minutes=25)
    for code, vcore in enumerate(echoed(log, "ncore")):
        check_bias(vcore, f"blocks, code {code}")
    ac = read_raw(setup["dir"] / "ac.raw")
    sweeps = read_raw(setup["dir"] / "sweeps.raw")
    noise = read_raw(setup["dir"] / "noise.raw")
    # the per-device noise file is large and is not kept once read
    (setup["dir"] / "noise.raw").unlink()
    passives = read_raw(setup["dir"] / "passives.raw")[0]
    runs, outputs = len(AC_RUNS), len(NOISE_RUNS)
    if len(ac) != 16 * runs or len(sweeps) != 16 * SWEEPS or len(noise) != 16 * outputs:
        raise BenchError(f"blocks wrote {len(ac)} AC, {len(sweeps)} DC and {len(noise)} noise "
                         "plots, not those of 16 codes")
    celsius = setup["temp"]
    result = []
    for code in range(16):
        try:
            biquad, w_nodes = own_f0(ac[code * runs:(code + 1) * runs], passives)
            sources = noise_sources(noise[code * outputs:(code + 1) * outputs], followers,
                                    celsius)
            cubics = cubics_of(sweeps[code * SWEEPS:(code + 1) * SWEEPS])
        except ModelError as error:
            raise BenchError(f"code {code}: {error}") from None
        result.append((biquad, w_nodes, sources, cubics))
    return result


def own_f0(ac, passives):
    """The model of one code, with its parameters read at the f0 that it predicts."""
    frequency = REFERENCE_HZ
    for _ in range(ITERATIONS):
        values, w_nodes = parameters_of(ac, passives, frequency)
        biquad = Biquad(Parameters.from_dict(values))
        frequency = biquad.bandpass()[0]
    return biquad, w_nodes


def record(setup, measured, fits, code):
    """The model of every code, as the records and the datasheet read it: model.json."""
    codes = []
    for c, (biquad, w_nodes, sources, cubics) in enumerate(measured):
        codes.append({
            "parameters": vars(biquad.p), "w_nodes": w_nodes,
            "cubics": {name: vars(cubic) for name, cubic in cubics.items()},
            "noise": [{"block": n.block, "node": n.node, "frequency": list(n.frequency),
                       "density": list(n.density)} for n in sources],
            "transistors": {"f0": fits[c].f0, "q": fits[c].q, "gain": fits[c].gain},
        })
    content = {"corner": setup["name"], "temp": setup["temp"], "vdd": setup["vdd"],
               "trimmed_code": code, "codes": codes}
    (setup["dir"] / "model.json").write_text(json.dumps(content, indent=1))


def figures():
    setup = corner()
    # the whole filter first: its AC runs, and the z levels of its operating point, at which
    # the blocks are then held
    fits = search(setup)
    log = (setup["dir"] / "search.log").read_text()
    levels = list(zip(echoed(log, "z1dc"), echoed(log, "z2dc")))
    if len(levels) != 16:
        raise BenchError(f"the search echoed {len(levels)} z levels, not 16")
    measured = blocks(setup, levels)
    code, _ = best_code({c: fit.f0 for c, fit in fits.items()}, TARGET_HZ)
    record(setup, measured, fits, code)
    errors = {"f0": [], "q": [], "gain": []}
    try:
        for c, (biquad, _, sources, _) in enumerate(measured):
            f0, q, gain = biquad.bandpass()
            fit = fits[c]
            errors["f0"].append(100 * (f0 / fit.f0 - 1))
            errors["q"].append(100 * (q / fit.q - 1))
            errors["gain"].append(20 * math.log10(abs(gain) / abs(fit.gain)))
            yield f"f0_code{c}_khz", f0 / 1e3
            yield f"q_code{c}", q
            yield f"gain_code{c}_db", 20 * math.log10(abs(gain))
            yield f"noise_code{c}_uvrms", biquad.integrated_noise(sources)[0] * 1e6
            yield f"f0_err_code{c}_pct", errors["f0"][-1]
            yield f"q_err_code{c}_pct", errors["q"][-1]
        yield "f0_err_pct", max(abs(e) for e in errors["f0"])
        yield "q_err_pct", max(abs(e) for e in errors["q"])
        yield "gain_err_db", max(abs(e) for e in errors["gain"])

        # the trimmed code, the one the trim bench picks from the same transistor runs
        biquad, w_nodes, sources, cubics = measured[code]
        f0, q, gain = biquad.bandpass()
        f_pole, q_pole = biquad.poles()
        rms, share = biquad.integrated_noise(sources)
        hd2, hd3 = biquad.harmonics(cubics, 2 * THD_AMPLITUDE, f0)
        compression = biquad.compression_1db(cubics, f0)
    except ModelError as error:
        raise BenchError(str(error)) from None
    yield "code", code
    yield "f0_khz", f0 / 1e3
    yield "q", q
    yield "gain_db", 20 * math.log10(abs(gain))
    yield "f0_pole_khz", f_pole / 1e3
    yield "q_pole", q_pole
    yield "noise_uvrms", rms * 1e6
    for block, value in sorted(share.items()):
        yield f"noise_{block}_uvrms", value * 1e6
    yield "hd2_dbc", 20 * math.log10(hd2)
    yield "hd3_dbc", 20 * math.log10(hd3)
    yield "thd_dbc", 20 * math.log10(math.hypot(hd2, hd3))
    yield "p1db_mvpp", 2e3 * compression

    # parameters at the trimmed code, read at its f0
    p = vars(biquad.p)
    for name in ("gm1", "gm2p", "gm2n", "g1", "g2", "gv"):
        yield f"{name}_us", p[name] * 1e6
    for name in ("gf1", "gf2"):
        yield f"{name}_us", w_nodes[name] * 1e6
    for name in ("c1p", "c2p", "cr", "cv"):
        yield f"{name}_ff", p[name] * 1e15
    for name in ("cw1", "cw2"):
        yield f"{name}_ff", w_nodes[name] * 1e15
    yield "c1_pf", p["c1"] * 1e12
    yield "c2_pf", p["c2"] * 1e12
    yield "r_kohm", p["r"] / 1e3
    for name in ("b1", "b2", "bo"):
        yield name, p[name]
    for name in ("phase1", "phase2p", "phase2n"):
        yield f"{name}_deg", p[name]
    for name, zero, pole in (("follower1", "tzb1", "tpb1"), ("follower2", "tzb2", "tpb2"),
                             ("driver", "tzo", "tpo")):
        yield f"{name}_lag_deg", math.degrees(math.atan(2 * math.pi * f0 * p[pole])
                                              - math.atan(2 * math.pi * f0 * p[zero]))
    yield "fref_khz", p["fref"] / 1e3


if __name__ == "__main__":
    main(figures)
