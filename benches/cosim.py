"""The whole filter with kbq_tune running in d_cosim: the deck and its readings, shared by the
abort and tune benches.

The filter is transistors. kbq_tune (rtl/kbq_tune.sv, compiled by Icarus into the run folder)
runs in d_cosim; its outputs reach osc, loop_select and loop0 to loop6 through the bench's pin
drivers, and the comparator's cmp enters through an adc_bridge whose delay is set and whose one
threshold lies at half the supply. clk is 32.768 kHz from a pin driver with real edges, its
first rising edge at 15.3 us, and enters through the same bridge. en rises with
the supply ramp (0 to 10 us) and rst_n at 20 us, after one clk edge with it low, so that the
logic's flops are reset in simulation as in the part; the reset is released on the second clk
edge after it (76.3 us). cal rises at 110 us, after the cal synchroniser, which is reset high,
has seen it low on the edge at 106.8 us (a cal that is already high then starts nothing);
osc rises at 198.4 us.
"""

import subprocess

import numpy as np

from harness import ROOT, BenchError, run_ngspice
from karbiquad import read_raw
from karbiquad.rawfile import RawFileError

CLK_HZ = 32768.0
RST_S = 20e-6
CAL_S = 110e-6
RESET_CODE = 32      # pin code 8: 12 + 32/4 = 20 LSB
# the logic's ports in the order of its module, as d_cosim maps them: inputs, then outputs,
# a bus most significant bit first
INPUTS = ["clk", "rst_n", "cal", "auto", "en", "cmp"]
OUTPUTS = ["done", "osc", "loop_select"] + [f"loop{bit}" for bit in range(6, -1, -1)]
SAVED = ["cmp", "osc", "done_d", "loop_select"] + [f"loop{bit}" for bit in range(7)]


def compile_logic(folder):
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "kbq_tune.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", vvp.name, str(ROOT / "rtl" / "kbq_tune.sv")],
                          cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not vvp.exists():
        raise BenchError(f"iverilog failed: {done.stdout}{done.stderr}")
    return vvp


def deck(setup, vvp, title, stop, auto=0, en_pulse=None, save=(), step=20e-9):
    """The deck: en_pulse is (fall, rise) in seconds or None; save adds vectors to SAVED."""
    vdd = setup["vdd"]
    period = 1.0 / CLK_HZ
    en = f"0 0 10u {vdd}"
    if en_pulse:
        fall, rise = en_pulse
        en += f" {fall} {vdd} {fall + 5e-9} 0 {rise} 0 {rise + 5e-9} {vdd}"
    drivers = "\n".join(f"x{name} {name}_d {name} vdrv 0 kbq_pin_driver" for name in OUTPUTS[1:])
    digital_in = " ".join(f"{name}_dig" for name in INPUTS)
    digital_out = " ".join(f"{name}_dig" for name in OUTPUTS)
    analog_out = " ".join(f"{name}_d" for name in OUTPUTS)
    vectors = " ".join([f"v({name})" for name in SAVED] + list(save))
    return f"""karbiquad {title}, kbq_tune in d_cosim
.include {setup['header']}
.include {setup['netlist']}
.include {ROOT}/cells/karbiquad.spice
.include {ROOT}/benches/fixture.spice

* SUPPLIES
vdd vdd 0 pwl(0 0 10u {vdd})
vdrv vdrv 0 pwl(0 0 10u {vdd})

* BENCH PINS: en, the code pins at 0, and the logic's clk, rst_n, cal and auto
ven enin 0 pwl({en})
xen enin en vdrv 0 kbq_pin_driver
vlow low 0 0
xc0 low code0 vdrv 0 kbq_pin_driver
xc1 low code1 vdrv 0 kbq_pin_driver
xc2 low code2 vdrv 0 kbq_pin_driver
xc3 low code3 vdrv 0 kbq_pin_driver
vclk clkin 0 pulse(0 {vdd} {period / 2} 5n 5n {period / 2 - 5e-9} {period})
xclk clkin clk vdrv 0 kbq_pin_driver
vrst rstin 0 pwl(0 0 {RST_S} 0 {RST_S + 5e-9} {vdd})
xrst rstin rst_n vdrv 0 kbq_pin_driver
vcal calin 0 pwl(0 0 {CAL_S} 0 {CAL_S + 5e-9} {vdd})
xcal calin cal vdrv 0 kbq_pin_driver
vauto autoin 0 {auto * vdd}
xauto autoin auto vdrv 0 kbq_pin_driver

* LOGIC
* The input bridge switches at half the supply, with in_low equal to in_high. Between the two
* an adc_bridge gives an unknown, and Icarus takes 0 to x and then x to 1 as two rising edges:
* with thresholds at a third and two thirds of the supply, every clk or cmp edge that had a
* time point inside that band was seen twice (design notes, "One whole calibration in
* ngspice"). A CMOS input has one switching level and gives no unknown. The bridges' delays
* are set to the 1 ns of a sky130_fd_sc_hd input or output buffer rather than left at their
* defaults.
.model tologic adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1n fall_delay=1n)
.model fromlogic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n)
.model tune d_cosim simulation="ivlng" sim_args=["{vvp}"]
ain [{' '.join(INPUTS)}] [{digital_in}] tologic
atune [{digital_in}] [{digital_out}] tune
aout [{digital_out}] [{analog_out}] fromlogic
* the logic's outputs drive the filter's pins through the bench's transistor drivers; done
* is read from its bridge
{drivers}

* MIXER AND FILTER
vcm cm 0 {{vdd/2}}
xmix cm cm inp inn kbq_mixer
xdut vdd 0 en code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 osc cmp inp inn out karbiquad
cload out 0 1p

* ngspice lowers trtol from 7 to 1 for the whole circuit when it holds XSPICE devices. Here
* those are the bridges and d_cosim, which integrate nothing, so the filter keeps the default
* of the benches without them (xtrtol): a whole calibration at tt chose the same code, with
* the same f0 and window counts within one edge, at 7 as at 1, in 56 % of the time. The
* maximum step of 20 ns is 50 points a cycle at 1 MHz.
.control
set num_threads=1
set xtrtol=7
save {vectors} v(xdut.xbias.ncore)
tran 10n {stop} 0 {step}
write {title}.raw
.endc
.end
"""


def simulate(setup, title, stop, minutes=40, **options):
    """Compile the logic, run the deck, return its transient plot."""
    vvp = compile_logic(setup["dir"])
    run_ngspice(setup, title, deck(setup, vvp.name, title, stop, **options), minutes=minutes)
    try:
        plot = read_raw(setup["dir"] / f"{title}.raw")[0]
    except RawFileError as error:
        raise BenchError(str(error)) from None
    if plot.axis.real[-1] < 0.99 * stop:
        raise BenchError(f"the run ended at {plot.axis.real[-1] * 1e6:.1f} us")
    return plot


def level(plot, name, at, vdd):
    """The logic level of v(name) at time at: 1, 0, or an error when it sits between."""
    value = float(np.interp(at, plot.axis.real, plot[f"v({name})"].real))
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise BenchError(f"v({name}) = {value:.3f} V at {at * 1e6:.1f} us is no logic level")


def loop_code(plot, at, vdd):
    return sum(level(plot, f"loop{bit}", at, vdd) << bit for bit in range(7))


def crossings(plot, name, threshold, start, stop, rising=True):
    """Times at which v(name) crosses threshold upwards (or downwards) within start to stop."""
    time = plot.axis.real
    signal = plot[f"v({name})"].real
    above = signal > threshold if rising else signal < threshold
    edges = np.nonzero(~above[:-1] & above[1:])[0] + 1
    times = time[edges]
    return times[(times >= start) & (times < stop)]
