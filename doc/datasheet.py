"""Writes doc/datasheet.rst and its plots from one sign-off run and the crossings' model runs.

    python3 doc/datasheet.py --run TEXT --records-run TEXT [--spec DIR] [--blocks DIR]
                             [--crossings DIR]

--spec is the spec folder of a `signoff run` of signoff/karbiquad.toml, --blocks the folder that
holds the runs of the other configurations (the drawn blocks' signoff/CELL.toml,
signoff/yield.toml and signoff/calibration.toml), --crossings the folder of
`make records`. --run and --records-run name those runs in the datasheet. Every figure is read from those runs; none is typed in here.
"""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from karbiquad import read_raw  # noqa: E402
from karbiquad.model import Biquad, Cubic, ModelError, NoiseSource  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from startup_post import RAMP_END, enable_windows  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
DRAWN = ("kbq_vdba1", "kbq_vdba2", "kbq_outbuf", "kbq_dac")
DOC = ROOT / "doc"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)
PLOT_SIZE = (6.4, 3.6)


class DatasheetError(Exception):
    """A run that lacks a figure or a file that the datasheet needs."""


# READING THE RUNS
def printed(folder, name):
    """Every value that a bench printed under a name in its run folder, in order."""
    values = []
    for log in ("command.log", "post.log", "run.log"):
        path = Path(folder) / log
        if path.exists():
            values += [float(v) for n, v in FIGURE.findall(path.read_text()) if n == name]
    return values


class Run:
    def __init__(self, spec, blocks):
        self.spec = Path(spec)
        if not (self.spec / "values.csv").exists():
            raise DatasheetError(f"{self.spec} has no values.csv: run `make signoff` first")
        with open(self.spec / "values.csv", newline="") as handle:
            self.rows = list(csv.DictReader(handle))
        self.blocks = Path(blocks)
        self.areas = {}
        for cell in DRAWN:
            report = Path(blocks) / cell / "report.json"
            if not report.exists():
                raise DatasheetError(f"{report} is missing: run `signoff run signoff/{cell}.toml`")
            self.areas[cell] = json.loads(report.read_text())["figures"][f"{cell}.area_um2"]

    def folder(self, bench, corner):
        path = self.spec / bench / corner
        if not path.is_dir():
            raise DatasheetError(f"the run has no {bench} at {corner} ({path})")
        return path

    def figure(self, bench, name, corner, index=-1):
        """The value that a bench printed under a name at a corner, by default its last."""
        values = printed(self.folder(bench, corner), name)
        if not values:
            raise DatasheetError(f"{bench} printed no {name} at {corner}")
        return values[index]

    def row(self, name, where):
        for row in self.rows:
            if row["row"] == name and row["where"].startswith(where):
                return float(row["value"])
        raise DatasheetError(f"values.csv has no row {name} at {where}")

    def model(self, corner):
        return json.loads((self.folder("model", corner) / "model.json").read_text())


def model_of(code):
    return Biquad(code["parameters"])


def sources_of(code):
    return [NoiseSource(n["block"], n["node"], np.array(n["frequency"]), np.array(n["density"]))
            for n in code["noise"]]


def cubics_of(code):
    return {name: Cubic(**c) for name, c in code["cubics"].items()}


# TABLE
def spread(values):
    """min, typ (tt) and max over the corners."""
    return min(values.values()), values["tt"], max(values.values())


def fmt(value, digits):
    return f"{value:.{digits}f}"


# key: bench, printed name and which of its values (the last, unless said)
FIGURES = {
    "f0": ("trim", "f0_khz"), "code": ("trim", "code"), "q": ("trim", "q"),
    "gain": ("trim", "gain_db"), "code0": ("trim", "f0_code0_khz"),
    "code15": ("trim", "f0_code15_khz"), "idd": ("trim", "idd_ua"),
    "off": ("offstate", "idd_na", 0),  # the whole filter with en low, before the VDBA sweep
    "noise": ("trim", "noise_uvrms"), "thd": ("trim", "thd_dbc"), "psrr": ("trim", "psrr_db"),
    "reject": ("function", "reject_db"), "settle": ("startup", "settle_us"),
    "enable": ("startup", "enable_us"), "turnon": ("startup", "turnon_us"),
    "model_noise": ("model", "noise_uvrms"),
    "model_thd": ("model", "thd_dbc"), "p1db": ("model", "p1db_mvpp"),
    "f0_err": ("model", "f0_err_pct"), "q_err": ("model", "q_err_pct"),
    "gain_err": ("model", "gain_err_db"),
}


def characteristics(run):
    per = {c: {key: run.figure(*where[:2], c, *where[2:]) for key, where in FIGURES.items()}
           for c in CORNERS}
    for f in per.values():
        f["input_noise"] = f["noise"] / 10 ** (f["gain"] / 20)
    rows = [
        ("f0 after trim", "best of the 16 codes", "f0", 1, "kHz", "extracted"),
        ("trimmed code", "", "code", 0, "", "extracted"),
        ("Q", "trimmed code", "q", 2, "", "extracted"),
        ("passband gain", "from vinp - vinn, trimmed code", "gain", 1, "dB", "extracted"),
        ("f0 at code 0", "tuning range", "code0", 0, "kHz", "extracted"),
        ("f0 at code 15", "tuning range", "code15", 0, "kHz", "extracted"),
        ("supply current, en high", "trimmed code", "idd", 2, "uA", "extracted"),
        ("supply current, en low", "DC", "off", 2, "nA", "extracted"),
        ("output noise", "0.5 to 2 MHz, trimmed code", "noise", 1, "uVrms", "extracted"),
        ("output noise", "the same, model", "model_noise", 1, "uVrms", "model"),
        ("input-referred noise", "output noise over the passband gain", "input_noise", 0,
         "uVrms", "extracted"),
        ("THD", "30 mVpp differential at f0", "thd", 1, "dBc", "extracted"),
        ("THD", "the same, model", "model_thd", 1, "dBc", "model"),
        ("1 dB compression", "differential input at f0", "p1db", 0, "mVpp", "model"),
        ("rejection", "0.125 and 8 MHz against 1 MHz, code 8", "reject", 1, "dB", "extracted"),
        ("PSRR", "at f0, supply against differential input", "psrr", 1, "dB", "extracted"),
        ("start-up", "bias within 5 % after a 10 us supply ramp", "settle", 2, "us",
         "extracted"),
        ("enable time", "bias within 5 % after en rises", "enable", 2, "us", "extracted"),
        ("turn-on time", "out within 2 mV after en rises, en low 1 us to 1 ms", "turnon", 1,
         "us", "extracted"),
        ("model f0 error", "worst of the 16 codes", "f0_err", 2, "%", "model"),
        ("model Q error", "worst of the 16 codes", "q_err", 1, "%", "model"),
        ("model gain error", "worst of the 16 codes", "gain_err", 2, "dB", "model"),
    ]
    lines = []
    for name, condition, key, digits, unit, tag in rows:
        low, typical, high = spread({c: per[c][key] for c in CORNERS})
        lines.append((name, condition, fmt(low, digits), fmt(typical, digits), fmt(high, digits),
                      unit, tag))
    offset = run.row("output_offset", "tt")
    lines.append(("output offset sigma", "30 mismatch samples, code 8", "", fmt(offset, 2), "",
                  "mV", "extracted"))
    return per, lines


# key: bench, printed name, digits, unit, condition
TUNING = [
    ("f0 after calibration", "one whole calibration, logic in d_cosim", "tune", "f0_khz", 1,
     "kHz"),
    ("loop code chosen", "", "tune", "loop_code", 0, ""),
    ("Q at that code", "", "tune", "q", 2, ""),
    ("calibration time", "osc rising to done rising", "tune", "cal_time_us", 0, "us"),
    ("calibration-only current", "mean while osc is high, less that after done", "tune",
     "cal_current_ua", 2, "uA"),
    ("oscillation start", "to 90 % of its amplitude, loop codes 0, 64 and 127", "osc",
     "start_us", 1, "us"),
    ("oscillation over AC f0", "mean of loop codes 0, 64 and 127", "osc", "ratio", 4, ""),
    ("frequency error", "after the design ratio, worst of those codes", "osc",
     "freq_error_pct", 2, "%"),
    ("w1 amplitude", "largest of those codes", "osc", "amplitude_w1_mv", 1, "mV"),
]


def tuning_rows(run):
    lines = []
    for name, condition, bench, figure, digits, unit in TUNING:
        low, typical, high = spread({c: run.figure(bench, figure, c) for c in CORNERS})
        lines.append((name, condition, fmt(low, digits), fmt(typical, digits), fmt(high, digits),
                      unit, "extracted"))
    return lines


def logic_rows(run):
    """The tuning logic through the stock OpenROAD flow, from the flow bench's own reports."""
    at = "tt"  # the flow bench runs once and reads its own slow and fast corners
    figure = lambda name: run.figure("flow", name, at)  # noqa: E731
    return [
        ("standard-cell area", "sky130_fd_sc_hd, routed", fmt(figure("area_um2"), 0), "um2"),
        ("leakage", "slow corner (ss, 1.60 V, 100 C)", fmt(figure("leakage_slow_nw"), 0), "nW"),
        ("leakage", "fast corner (ff, 1.95 V, -40 C)", fmt(figure("leakage_fast_nw"), 1), "nW"),
        ("setup slack", "slow corner, 5 % derate", fmt(figure("setup_slack_slow_ns"), 2), "ns"),
        ("hold slack", "fast corner, 5 % derate", fmt(figure("hold_slack_fast_ns"), 2), "ns"),
    ]


def loop_yield(blocks):
    """Worst f0 of the static loop trim over mismatch, from the yield configuration's run."""
    path = Path(blocks) / "yield" / "spec" / "values.csv"
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run `signoff run signoff/yield.toml`")
    with open(path, newline="") as handle:
        values = [float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "f0_loop"]
    if len(values) != 60:
        raise DatasheetError(f"{path} holds {len(values)} f0_loop values, not 60")
    return min(values), max(values)


def crossing_calibration(blocks):
    """f0 and loop code of the whole calibration, and w1's amplitude at loop code 64, from the
    run of signoff/calibration.toml."""
    figures = {}
    for bench, names in (("tune", ("f0_khz", "loop_code")), ("hold", ("amplitude_w1_mv",))):
        folders = [path for path in (Path(blocks) / "calibration" / "spec" / bench).glob("*")
                   if path.is_dir()]
        if len(folders) != 1:
            raise DatasheetError(f"{len(folders)} runs of {bench} in the calibration configuration, "
                                 "not 1: run `signoff run signoff/calibration.toml`")
        for name in names:
            values = printed(folders[0], name)
            if not values:
                raise DatasheetError(f"{bench} printed no {name} in the calibration configuration")
            figures[name] = values[-1]
    return figures


def plot_calibration(run):
    plot = read_raw(run.folder("tune", "tt") / "tune.raw")[0]
    time = plot.axis.real
    vdd = float(np.max(plot["v(osc)"].real))
    code = sum((plot[f"v(loop{bit})"].real > vdd / 2).astype(int) << bit for bit in range(7))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.step(time * 1e3, code, where="post", color="k", lw=1)
    top.set_ylabel("loop code")
    top.set_ylim(-4, 131)
    top.grid(True, lw=0.3)
    bottom.plot(time * 1e3, plot["v(xdut.w1)"].real, color="tab:blue", lw=0.3)
    bottom.set_ylabel("w1 (V)")
    bottom.set_xlabel("time (ms)")
    bottom.grid(True, lw=0.3)
    top.set_title("one calibration at tt: the logic's loop code and the oscillation at w1",
                  fontsize=9)
    save(figure, "datasheet_calibration.png")


def rst_table(header, rows):
    widths = [max(len(str(x)) for x in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * w for w in widths)
    out = [rule, "  ".join(str(h).ljust(w) for h, w in zip(header, widths)), rule]
    out += ["  ".join(str(x).ljust(w) for x, w in zip(row, widths)) for row in rows]
    out.append(rule)
    return "\n".join(out)


# PLOTS
def megahertz(axis):
    """Plain tick labels in MHz on a log frequency axis."""
    axis.xaxis.set_major_formatter(ticker.FuncFormatter(lambda x, _: f"{x / 1e6:g}"))
    axis.xaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_xlabel("frequency (MHz)")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=80)
    plt.close(figure)


def plot_response(run):
    plots = read_raw(run.folder("trim", "tt") / "search.raw")
    model = run.model("tt")
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    for code, plot in enumerate(plots):
        f = plot.axis.real
        h = plot["v(out)"] / (plot["v(srcp)"] - plot["v(srcn)"])
        axis.semilogx(f, 20 * np.log10(np.abs(h)), color=plt.cm.viridis(code / 15), lw=1)
        axis.semilogx(f, 20 * np.log10(np.abs(model_of(model["codes"][code]).response(f))),
                      color="k", lw=0.5, ls=":")
    axis.set_xlim(1e5, 1e7)
    axis.set_ylim(-50, -5)
    megahertz(axis)
    axis.set_ylabel("out / (vinp - vinn) (dB)")
    axis.set_title("codes 0 to 15 at tt: transistors (colour), model (dotted)", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    save(figure, "datasheet_response.png")


def plot_f0(run, crossings):
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    codes = np.arange(16)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        model = run.model(corner)
        axis.plot(codes, [model_of(c).bandpass()[0] / 1e3 for c in model["codes"]], color=colour,
                  label=f"{corner}, model")
        axis.plot(codes, [c["transistors"]["f0"] / 1e3 for c in model["codes"]], "o",
                  color=colour, ms=3, label=f"{corner}, transistors")
    for name, model in crossings.items():
        axis.plot(codes, [model_of(c).bandpass()[0] / 1e3 for c in model["codes"]], color="0.6",
                  lw=0.6)
    axis.axhspan(960, 1040, color="0.9")
    axis.set_xlabel("code")
    axis.set_ylabel("f0 (kHz)")
    axis.set_title("f0 against code (grey: model at the crossings)", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, lw=0.3)
    save(figure, "datasheet_f0_code.png")


def plot_noise(run):
    model = run.model("tt")
    code = model["codes"][model["trimmed_code"]]
    biquad = model_of(code)
    sources = sources_of(code)
    low = max(source.frequency[0] for source in sources)
    high = min(source.frequency[-1] for source in sources)
    f = np.geomspace(low, high, 200)
    total, blocks = biquad.noise(sources, f)
    noise = read_raw(run.folder("trim", "tt") / "noise.raw")[0]
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    axis.loglog(noise.axis.real, noise["onoise_spectrum"].real * 1e9, "k", lw=1.5,
                label="transistors, .noise")
    axis.loglog(f, np.sqrt(total) * 1e9, "C3--", lw=1, label="model")
    for name, power in sorted(blocks.items(), key=lambda item: -item[1].max()):
        axis.loglog(f, np.sqrt(power) * 1e9, lw=0.7, label=f"model, {name}")
    axis.axvspan(0.5e6, 2e6, color="0.93")
    axis.set_xlim(low, high)
    megahertz(axis)
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title(f"output noise density at tt, code {model['trimmed_code']}", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(True, which="both", lw=0.3)
    save(figure, "datasheet_noise.png")


def plot_thd(run, per):
    amplitudes = np.geomspace(3e-3, 0.6, 40)  # differential, peak to peak
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        model = run.model(corner)
        code = model["codes"][model["trimmed_code"]]
        biquad, cubics = model_of(code), cubics_of(code)
        f0 = biquad.bandpass()[0]
        thd = [biquad.thd_dbc(cubics, a / 2, f0) for a in amplitudes]
        axis.semilogx(amplitudes * 1e3, thd, color=colour, label=f"{corner}, model")
        axis.semilogx([30], [per[corner]["thd"]], "o", color=colour,
                      label=f"{corner}, transistors")
        if corner == "tt":
            hd = [biquad.harmonics(cubics, a / 2, f0) for a in amplitudes]
            axis.semilogx(amplitudes * 1e3, [20 * math.log10(h[0]) for h in hd], ":",
                          color=colour, lw=0.8, label="tt, model HD2")
            axis.semilogx(amplitudes * 1e3, [20 * math.log10(h[1]) for h in hd], "--",
                          color=colour, lw=0.8, label="tt, model HD3")
    axis.axhline(-35, color="0.5", lw=0.8)
    axis.set_xlabel("differential input at f0 (mVpp)")
    axis.set_ylabel("THD at out (dBc)")
    axis.set_title("THD against amplitude, trimmed code", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(True, which="both", lw=0.3)
    save(figure, "datasheet_thd.png")


def plot_startup(run):
    plot = read_raw(run.folder("startup", "tt") / "startup.raw")[0]
    time = plot.axis.real
    figure, (core, out) = plt.subplots(1, 2, figsize=PLOT_SIZE)
    early = time <= 150e-6
    core.plot(time[early] * 1e6, plot["v(xdut.xbias.ncore)"].real[early] * 1e3, "k", lw=1)
    windows = enable_windows(time, plot["v(enin)"].real)
    for start, stop in [(0, RAMP_END)] + [(rise - low, rise) for low, rise, _ in windows]:
        if stop <= 150e-6:
            core.axvspan(start * 1e6, stop * 1e6, color="0.9")
    core.set_xlabel("time (us)")
    core.set_ylabel("core voltage across Rb (mV)")
    core.set_title("supply ramp, en low 1 us and 5 us", fontsize=8)
    core.grid(True, lw=0.3)
    level = plot["v(out)"].real
    for (low, rise, end), colour in zip(windows, ("C0", "C1", "C2")):
        span = (time >= rise) & (time <= end)
        final = np.mean(level[(time >= end - 5e-6) & (time <= end)])
        low_text = f"{low * 1e6:.0f} us" if low < 1e-4 else f"{low * 1e3:.0f} ms"
        out.plot((time[span] - rise) * 1e6, (level[span] - final) * 1e3, color=colour, lw=1,
                 label=f"en low {low_text}")
    out.axhspan(-2, 2, color="0.9")
    out.set_xlim(0, 20)
    out.set_ylim(-20, 20)
    out.set_xlabel("time after en rises (us)")
    out.set_ylabel("out - final level (mV)")
    out.set_title("turn-on of out", fontsize=8)
    out.legend(fontsize=6)
    out.grid(True, lw=0.3)
    figure.suptitle("start-up and turn-on at tt", fontsize=9)
    save(figure, "datasheet_startup.png")


# AREA
def area_estimate(run):
    """Plates, resistor bodies and gates of the parts not drawn yet, from their netlists, and
    the drawn blocks' areas from their sign-off."""
    mim = resistor = gates = 0.0
    for name in ("karbiquad", "kbq_bias", "kbq_osc", "kbq_comp"):
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        for w, l in re.findall(r"cap_mim_m3_1 w=(\S+) l=(\S+)", text):
            mim += (float(w) + 3) * (float(l) + 3)  # 1.5 um around each plate
        for w, l in re.findall(r"res_x?high_po w=(\S+) l=(\S+)", text):
            resistor += 3 * (float(w) + 1.1) * float(l)  # serpentine: body, spacing, heads
        for w, l in re.findall(r"[np]fet_01v8 w=(\S+) l=(\S+)", text):
            gates += (float(w) + 1) * (float(l) + 1.2) * 2  # device, contacts and wiring
    area = {"MIM capacitors, estimate": mim, "poly resistors, estimate": resistor,
            "kbq_bias, kbq_osc and kbq_comp devices, estimate": gates}
    area.update({f"{cell}, drawn": value for cell, value in run.areas.items()})
    return area


# THE DOCUMENT
def crossing_rows(crossings):
    rows = []
    for name, model in crossings.items():
        codes = model["codes"]
        code = model["trimmed_code"]
        f = [model_of(c).bandpass()[0] for c in codes]
        biquad = model_of(codes[code])
        f0, q, gain = biquad.bandpass()
        noise = biquad.integrated_noise(sources_of(codes[code]))[0]
        error = max(abs(fm / c["transistors"]["f0"] - 1) for fm, c in zip(f, codes)) * 100
        rows.append((name, f"{f[0] / 1e3:.0f} to {f[-1] / 1e3:.0f}", code, f"{f0 / 1e3:.1f}",
                     f"{q:.2f}", f"{20 * math.log10(abs(gain)):.1f}", f"{noise * 1e6:.0f}",
                     f"{error:.2f}"))
    return rows


def write(run, crossings, label, records_label):
    per, lines = characteristics(run)
    plot_response(run)
    plot_f0(run, crossings)
    plot_noise(run)
    plot_thd(run, per)
    plot_startup(run)
    area = area_estimate(run)
    table = rst_table(("parameter", "condition", "min", "typ", "max", "unit", "source"), lines)
    area_table = rst_table(("part", "area (um2)"),
                           [(k, f"{v:.0f}") for k, v in area.items()] +
                           [("total", f"{sum(area.values()):.0f}")])
    cross = rst_table(("crossing", "f0 of codes 0 to 15 (kHz)", "code", "f0 (kHz)", "Q",
                       "gain (dB)", "noise (uVrms)", "f0 error (%)"), crossing_rows(crossings))
    plot_calibration(run)
    tuning = rst_table(("parameter", "condition", "min", "typ", "max", "unit", "source"),
                       tuning_rows(run))
    logic = rst_table(("parameter", "condition", "value", "unit"), logic_rows(run))
    low, high = loop_yield(run.blocks)
    crossing = crossing_calibration(run.blocks)
    ratio = re.search(r"^\.csparam osc_ratio=(\S+)$", (ROOT / "benches" / "core.spice").read_text(),
                      re.M)
    if not ratio:
        raise DatasheetError("benches/core.spice has no osc_ratio")
    text = TEMPLATE.format(run=label, records=records_label, table=table, area=area_table,
                           crossings=cross, tuning=tuning, logic=logic, ratio=ratio[1],
                           yield_low=f"{low:.1f}", yield_high=f"{high:.1f}",
                           cross_f0=f"{crossing['f0_khz']:.1f}",
                           cross_code=f"{crossing['loop_code']:.0f}",
                           cross_hold=f"{crossing['amplitude_w1_mv']:.1f}")
    (DOC / "datasheet.rst").write_text(text)


TEMPLATE = """.. Written by doc/datasheet.py from the runs named below; edit the script, not this file.

karbiquad datasheet
===================

karbiquad is a 1.0 MHz bandpass biquad with a Q of 2 for the low-IF channel of a duty-cycled
wake-up receiver, on SKY130 at 1.8 V. Two voltage differencing buffered amplifiers (VDBAs), each
a PMOS-input differential flipped voltage follower transconductor with an NMOS source follower,
form the two-VDBA biquad in its bandpass connection with two grounded MIM capacitors and one
grounded poly resistor. A constant-gm bias makes the transconductances follow 1/R, and a 4-bit
current DAC trims the remaining RC spread, from its 4-bit pin code or from the 7-bit loop
code that the tuning logic sets by calibration: the biquad then oscillates at its own
natural frequency (kbq_osc), and a comparator (kbq_comp) squares it for the logic's counter.
vref comes from the bias rather than from vdd, and the input quads sit in an n-well fed from
vdd through an RC filter.

::

               inp --5k-- C1 bottom plate               en   code[3:0]
                             |                          |       |
                             C1                     +------+ +-----+
    vref --p [VDBA1] z1 -----+                      | bias |-| DAC |-- ib1 -> VDBA1
         +--n        w1 --+                         +------+ +-----+-- ib2 -> VDBA2
         |                |                     vref vrz nbias vcas well
         |       +--------+
         |       +--p [VDBA2] z2 ---+---- C2 -- vss
         +-------+--n        w2     +---- R --- vrz
         |                   |      +---- [output driver] -- out (1 pF)
         +-------------------+

Sources
-------

Every figure below comes from {run}, unless its line says otherwise. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C,
res and cap low); min and max are over those three, typ is tt. Each figure is tagged:

- extracted: the whole filter in ngspice with kbq_vdba1, kbq_vdba2, kbq_dac and kbq_outbuf
  from their extracted layouts and kbq_bias, kbq_osc and kbq_comp from their schematics
  (with junction areas and estimated wire loads);
- model: the Python model (``karbiquad/model.py``) with its parameters from the block benches
  of the same run and corner (the model bench, ``benches/model.py``).

Pins and operating conditions
-----------------------------

==============  ==================  =======================================================
pin             kind                function
==============  ==================  =======================================================
vdd, vss        supply              1.62 to 1.98 V, -20 to 85 C
en              CMOS input          1 runs the filter, 0 turns every current off
code0 to code3  CMOS input, static  tuning code, code3 is the most significant bit
loop_select     CMOS input, static  0: the DAC takes code0 to code3; 1: loop0 to loop6
loop0 to loop6  CMOS input, static  the tuning loop's code, 12 + L/4 LSB
osc             CMOS input          1 turns the filter into its calibration oscillator; 0 in use
cmp             CMOS output         the oscillation squared against vref, for the logic's count
inp             input               bandpass input through the mixer's 5 kOhm half
inn             input               the mixer's other half, left open
out             output              near vref (0.20 to 0.25 V), drives 1 pF
==============  ==================  =======================================================

Electrical characteristics
--------------------------

{table}

The passband gain is that from the differential input, of which the bandpass connection uses
the inp half. The input-referred noise is the output noise over that gain. The offset is from
30 fixed-seed mismatch samples at tt. The model's THD comes from cubic fits of each block's DC
transfer at the filter's own operating point; its second harmonic is that of VDBA2 carrying
R's DC current (see the design notes). PSRR is the project's own row (at least 40 dB at every
corner), not one of the specification's.

Curves
------

.. image:: datasheet_response.png

.. image:: datasheet_f0_code.png

The model's f0 of every code lies within the model f0 error above of the transistors' at each
corner; the shaded band is the specification's 960 to 1040 kHz.

.. image:: datasheet_noise.png

.. image:: datasheet_thd.png

THD against amplitude comes from the model (its cubic fits of each block's DC transfer and a
describing function for compression), so it holds while the blocks stay near their cubics; the
points are the transistors' THD at 30 mVpp from the trim bench. The grey line is the
specification's limit of -35 dBc.

.. image:: datasheet_startup.png

Self-calibration
----------------

With ``osc`` high the biquad oscillates at its own natural frequency, and the tuning logic
(``rtl/kbq_tune.sv``) counts the comparator's rising edges over four periods of a 32.768 kHz
clock and sets the loop code by successive approximation; ``done`` rises at the end. A receiver
calibrates again after its supply or its temperature has moved, since f0 at a fixed code
follows both. The oscillation runs below the bandpass f0 at the same code, since VDBA2's n
input then sits at vref; the logic's target count takes the design ratio of {ratio}, measured
once at tt. The figures below are from the same run: the whole filter in transistors with the
logic in d_cosim (the tune bench), and the oscillator alone at loop codes 0, 64 and 127 (the
osc bench).

{tuning}

.. image:: datasheet_calibration.png

At ff with res and cap high, -20 C and 1.8 V (``signoff/calibration.toml`` in the same run),
one whole calibration ends on loop code {cross_code} at {cross_f0} kHz, and the oscillator alone
at loop code 64 holds {cross_hold} mV peak at w1 between 170 and 200 us after osc rises.

Over 30 mismatch samples at each of the two range-end crossings (ff, res and cap high, 85 C,
and ss, res and cap low, -20 C) the loop code nearest 1.0 MHz gives f0 from {yield_low} to
{yield_high} kHz (the yield configuration of the same run, each code's f0 from an AC fit).
That is the reach of the loop's code over mismatch, not the closed loop's yield, which
``make loop-yield`` runs outside CI.

The tuning logic through the stock OpenROAD flow (``flow/flow.sh``, platform sky130hd),
from the flow's own reports in the same run:

{logic}

Layout and area
---------------

kbq_vdba1, kbq_vdba2, kbq_outbuf and kbq_dac are drawn by their scripts in ``layout/``, and
their areas come from the sign-off of their own configurations (``signoff/CELL.toml``) in the
same run. kbq_bias, kbq_osc, kbq_comp and the top level's C1, C2 and R are not drawn yet; their area is an
estimate from the netlists (each MIM plate with 1.5 um around it, each poly resistor body at
three times its area for a serpentine, every other device at twice its gate and contact
extent), reported and not bound.

{area}

.. image:: layout.png

Tuning at the crossings (model record)
--------------------------------------

The model of every code at the seven crossings of ``crossings/karbiquad.toml``, from ``make
records``, which runs the model bench at each crossing outside CI; this table is from
{records}. The code is the one that the crossing's own transistor runs pick; the f0 error is
the model's worst over the 16 codes against those runs.

{crossings}
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="names the sign-off run in the datasheet")
    parser.add_argument("--records-run", required=True, help="names the crossings' model runs")
    parser.add_argument("--spec", default=ROOT / "build/signoff/karbiquad/spec")
    parser.add_argument("--blocks", default=ROOT / "build/signoff")
    parser.add_argument("--crossings", default=ROOT / "build/crossings")
    args = parser.parse_args()
    try:
        run = Run(args.spec, args.blocks)
        crossings = {}
        for path in sorted(Path(args.crossings).glob("*/spec/model/*/model.json")):
            crossings[path.parent.name] = json.loads(path.read_text())
        if not crossings:
            raise DatasheetError(f"no model runs under {args.crossings}: run `make records`")
        write(run, crossings, args.run, args.records_run)
    except (DatasheetError, ModelError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
