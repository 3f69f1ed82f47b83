"""Abort bench: a 1 us en pulse inside the first calibration window, with kbq_tune in d_cosim.

The whole filter is transistors. kbq_tune (rtl/kbq_tune.sv, compiled by Icarus into the run
folder) runs in d_cosim; its outputs reach osc, loop_select and loop0 to loop6 through the
bench's pin drivers, and the comparator's cmp enters through an adc_bridge whose delay is set.
The clock is 32.768 kHz from a pin driver. The run:

    0 to 10 us      supply ramp; en rises with it
    20 us           rst_n rises (released on the second clk edge after it)
    100 us          cal rises; osc rises at the sixth clk edge (183.1 us), the first window
                    opens one clk period later (213.6 us) and would close at 335.7 us
    260 to 261 us   en low for 1 us, between the clk edges at 244.1 and 274.7 us

The plan's abort: the pulse sets the abort flag at once, the flag reaches clk through its
synchroniser, and osc falls with done low and the loop code back at the code that was valid
before the calibration (pin code 8, loop code 32, after reset). The bench prints the edges
that cmp gave before the pulse (the filter oscillated), the time from the pulse to osc low,
done, the loop code and loop_select at the end, and the number of failed checks.
"""

import subprocess

import numpy as np

from harness import BenchError, check_bias, corner, main, run_ngspice, ROOT
from karbiquad import read_raw
from karbiquad.rawfile import RawFileError

CLK_HZ = 32768.0
CAL_S = 100e-6
PULSE_S = (260e-6, 261e-6)
STOP_S = 400e-6
RESET_CODE = 32      # pin code 8: 12 + 32/4 = 20 LSB
# the logic's outputs, most significant first, as d_cosim maps its output vector
OUTPUTS = ["done", "osc", "loop_select"] + [f"loop{bit}" for bit in range(6, -1, -1)]
INPUTS = ["clk", "rst_n", "cal", "auto", "en", "cmp"]


def deck(setup, vvp):
    vdd = setup["vdd"]
    period = 1.0 / CLK_HZ
    drivers = "\n".join(f"x{name} {name}_d {name} vdrv 0 kbq_pin_driver" for name in OUTPUTS[1:])
    bridged = " ".join(f"{name}_dig" for name in OUTPUTS)
    analog = " ".join("done_d" if name == "done" else f"{name}_d" for name in OUTPUTS)
    return f"""karbiquad abort: a 1 us en pulse inside the first calibration window, kbq_tune in d_cosim
.include {setup['header']}
.include {setup['netlist']}
.include {ROOT}/cells/karbiquad.spice
.include {ROOT}/benches/fixture.spice

* SUPPLIES
vdd vdd 0 pwl(0 0 10u {vdd})
vdrv vdrv 0 pwl(0 0 10u {vdd})

* BENCH PINS: en with its pulse, the code pins at 0, and the logic's clk, rst_n, cal, auto
ven enin 0 pwl(0 0 10u {vdd} {PULSE_S[0]} {vdd} {PULSE_S[0] + 5e-9} 0 {PULSE_S[1]} 0 {PULSE_S[1] + 5e-9} {vdd})
xen enin en vdrv 0 kbq_pin_driver
vlow low 0 0
xc0 low code0 vdrv 0 kbq_pin_driver
xc1 low code1 vdrv 0 kbq_pin_driver
xc2 low code2 vdrv 0 kbq_pin_driver
xc3 low code3 vdrv 0 kbq_pin_driver
vclk clkin 0 pulse(0 {vdd} {period / 2} 5n 5n {period / 2 - 5e-9} {period})
xclk clkin clk vdrv 0 kbq_pin_driver
vrst rstin 0 pwl(0 0 20u 0 20.005u {vdd})
xrst rstin rst_n vdrv 0 kbq_pin_driver
vcal calin 0 pwl(0 0 {CAL_S} 0 {CAL_S + 5e-9} {vdd})
xcal calin cal vdrv 0 kbq_pin_driver
xauto low auto vdrv 0 kbq_pin_driver

* LOGIC
* Thresholds at a third and two thirds of the supply; cmp's bridge delay is set to the 1 ns
* of a sky130_fd_sc_hd input buffer rather than left at its default.
.model tologic adc_bridge(in_low={vdd / 3:.4f} in_high={2 * vdd / 3:.4f} rise_delay=1n fall_delay=1n)
.model fromlogic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n)
.model tune d_cosim simulation="ivlng" sim_args=["{vvp}"]
ain [{' '.join(INPUTS)}] [{' '.join(f'{name}_dig' for name in INPUTS)}] tologic
atune [{' '.join(f'{name}_dig' for name in INPUTS)}] [{bridged}] tune
aout [{bridged}] [{analog}] fromlogic
* the logic's outputs drive the filter's pins through the bench's transistor drivers
{drivers}

* MIXER AND FILTER
vcm cm 0 {{vdd/2}}
xmix cm cm inp inn kbq_mixer
xdut vdd 0 en code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 osc cmp inp inn out karbiquad
cload out 0 1p

.control
set num_threads=1
save v(en) v(cmp) v(osc) v(done_d) v(loop_select) {' '.join(f'v(loop{bit})' for bit in range(7))} v(xdut.xbias.ncore)
tran 10n {STOP_S} 0 20n
write abort.raw
.endc
.end
"""


def compile_logic(folder):
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "kbq_tune.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", vvp.name, str(ROOT / "rtl" / "kbq_tune.sv")],
                          cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not vvp.exists():
        raise BenchError(f"iverilog failed: {done.stdout}{done.stderr}")
    return vvp


def level(plot, name, time, at, vdd):
    """A logic level of v(name) at time at: 1, 0, or an error when it sits between."""
    value = float(np.interp(at, time, plot[f"v({name})"].real))
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise BenchError(f"v({name}) = {value:.3f} V at {at * 1e6:.1f} us is no logic level")


def rises(time, signal, threshold, start, stop):
    above = signal > threshold
    edges = np.nonzero(~above[:-1] & above[1:])[0] + 1
    times = time[edges]
    return times[(times >= start) & (times < stop)]


def body():
    setup = corner()
    vdd = setup["vdd"]
    vvp = compile_logic(setup["dir"])
    run_ngspice(setup, "abort", deck(setup, vvp.name), minutes=30)
    try:
        plot = read_raw(setup["dir"] / "abort.raw")[0]
    except RawFileError as error:
        raise BenchError(str(error)) from None
    time = plot.axis.real
    if time[-1] < 0.99 * STOP_S:
        raise BenchError(f"the run ended at {time[-1] * 1e6:.1f} us")
    check_bias(float(np.interp(PULSE_S[0], time, plot["v(xdut.xbias.ncore)"].real)), "before the pulse")

    failures = 0
    osc_rises = rises(time, plot["v(osc)"].real, vdd / 2, CAL_S, STOP_S)
    if len(osc_rises) != 1:
        failures += 1
        started = CAL_S
    else:
        started = osc_rises[0]
    cmp_edges = rises(time, plot["v(cmp)"].real, vdd / 2, started, PULSE_S[0])
    if len(cmp_edges) < 10:
        failures += 1  # the filter did not oscillate before the pulse
    osc_falls = rises(time, -plot["v(osc)"].real, -vdd / 2, PULSE_S[0], STOP_S)
    failures += int(len(osc_falls) != 1)
    end = time[-1]
    done = level(plot, "done_d", time, end, vdd)
    select = level(plot, "loop_select", time, end, vdd)
    code = sum(level(plot, f"loop{bit}", time, end, vdd) << bit for bit in range(7))
    failures += int(done != 0) + int(select != 0) + int(code != RESET_CODE)
    failures += int(level(plot, "osc", time, end, vdd) != 0)

    yield "osc_rise_us", started * 1e6
    yield "cmp_edges_before_pulse", len(cmp_edges)
    if len(osc_falls) == 1:
        yield "osc_fall_after_pulse_us", (osc_falls[0] - PULSE_S[0]) * 1e6
    yield "done", done
    yield "loop_select", select
    yield "loop_code", code
    yield "failures", failures


if __name__ == "__main__":
    main(body)
