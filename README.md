# karbiquad

karbiquad is a microwatt 1.0 MHz bandpass biquad with a Q of 2 for the low-IF channel of a
duty-cycled wake-up receiver, on SKY130 at 1.8 V. Two voltage differencing buffered amplifiers
(VDBAs) form the two-VDBA universal biquad in its bandpass connection. Each VDBA is a PMOS-input
differential flipped voltage follower (DFVF) transconductor in moderate inversion followed by
an NMOS source follower. A constant-gm bias makes gm follow 1/R, so f0 follows 1/(RC) and Q
depends on ratios. A 4-bit code trims the remaining RC spread through a current DAC, which also
takes a 7-bit code of finer steps and wider range for an on-chip tuning loop. vref comes from
the bias rather than from vdd, and the input quads sit in an n-well of their own that is
filtered from vdd, so that the supply reaches the output about 50 dB below the signal at f0.
For calibration the biquad itself oscillates at its own f0: with `osc` high VDBA2's n input
moves from w2 to vref, kbq_osc cancels the damping at z2 under an amplitude loop, and kbq_comp
squares w1. The tuning logic kbq_tune (SystemVerilog) counts those cycles against a 32.768 kHz
reference and sets the loop code by a successive-approximation search. VDBA1, VDBA2, the
output driver and the DAC are drawn, and every bench simulates their extraction.

```
             inp --5k-- C1 bottom plate               en   code[3:0]   loop_select, loop[6:0]
                           |                          |       |          |
                           C1                     +------+ +---------------+
  vref --p [VDBA1] z1 -----+                      | bias |-|      DAC      |-- ib1 -> VDBA1
       +--n        w1 --+------------+            +------+ +---------------+-- ib2 -> VDBA2
       |                |            |         vref vrz nbias vcas well
       |       +--------+       [kbq_comp] -- cmp --------> kbq_tune (clk, rst_n, cal, auto, done)
       |       +--p [VDBA2] z2 ---+---- C2 -- vss                 |
       |   w2 -+--n (vref while   +---- R --- vrz                 +-- osc, loop_select, loop[6:0]
       |       |     osc is high) +---- [kbq_osc] (w1, w2; osc)
       |       |           |      +---- [output driver] -- out (1 pF)
       +-------+-----------+
             inn --5k-- (left open by the bandpass connection)
```

## Results

The figures are from the CI script run on a fresh clone of commit b7cf44d with an empty HOME on
2026-12-26 (`bash .ci/run`, which runs `signoff run` on the seven configurations of
`signoff/`). Its verdicts, its times and what it left open are below the table. The four
drawn cells (VDBA1, VDBA2, the output driver and the DAC) are extracted in every bench, and
kbq_bias, kbq_osc and kbq_comp are simulated from their schematics; the source column calls
this "four extracted". Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap
high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). Worst is over the three corners.

| figure | limit | tt | worst | source |
|---|---|---|---|---|
| f0 at the best code | 960 to 1040 kHz | 1002.6 kHz (code 8) | 992.0 kHz (ss_cold, code 12), 1010.5 kHz (ff_hot, code 4) | four extracted |
| Q at the trimmed code | 1.7 to 2.3 | 2.01 | 1.96 (ff_hot), 2.08 (ss_cold) | four extracted |
| supply current, trimmed | at most 30 uA (15 stretch) | 13.50 uA | | four extracted |
| output noise, 0.5 to 2 MHz | at most 250 uVrms | 154.2 uVrms | 171.4 uVrms (ff_hot) | four extracted |
| THD, 30 mVpp differential at f0 | at most -35 dBc | -56.3 dBc | -54.2 dBc (ss_cold) | four extracted |
| output offset sigma, 30 samples | at most 8 mV | 4.26 mV | | four extracted |
| output level sigma, 30 samples (own row) | at most 8 mV | 6.15 mV | | four extracted |
| bias settling after a 10 us supply ramp | at most 20 us | 0 us | 1.05 us (ss_cold) | four extracted |
| bias settling after en rises | at most 20 us | 2.48 us | 2.71 us (ss_cold) | four extracted |
| out within 2 mV after en rises, worst of en low for 1 us, 5 us and 1 ms (own row) | at most 10 us | 5.49 us | 6.31 us (ff_hot) | four extracted |
| bias settling after a 10 ms ramp, en tied to vdd (own row) | at most 20 us | 0 us | 0 us | four extracted |
| bias settling after a 200 us dip to 0.4 V, the later of a dip with 1 us and one with 100 ns edges (own row) | at most 20 us | 7.78 us | 7.78 us (tt) | four extracted |
| forward bias of a quiet-well p+ diffusion over the ramp and both dips (own row, pending) | at most 300 mV | 524 mV | 534 mV (ss_cold) | four extracted |
| Q at code 8, 30 mismatch samples (own row) | every sample 1.7 to 2.3 | 1.80 to 2.12 | | four extracted |
| f0 at code 8, 30 mismatch samples, sigma over mean (own row, pending) | at most 3 % (target) | 5.06 % | | four extracted |
| f0 at the best loop code, 30 mismatch samples at each range-end crossing (own row, `signoff/yield.toml`) | every sample 960 to 1040 kHz | | met (SIGNOFF PASS) | four extracted |
| supply rejection at f0, input-referred (own row) | at least 40 dB | 54.2 dB | 52.6 dB (ss_cold) | four extracted |
| supply to out at 100 kHz (printed) | target below -35 dB | -37.1 dB | -37.1 dB | four extracted |
| VDBA gm peaking | at most 1.0 dB | 0.009 dB | 0.011 dB (ss_cold) | four extracted |
| VDBA1 and VDBA2 gm peaking, each cell alone (block rows, pending until kbq_bias is drawn) | at most 1.0 dB | | 0.002 dB (VDBA1), 0.011 dB (VDBA2, at ff, res and cap high, -20 C) | extracted, bias from its schematic |
| rejection of 0.125 and 8 MHz tones | at least 18 dB (tt), 14 dB | 24.7 dB | 20.8 dB (ss_cold) | four extracted |
| tuning span at tt, codes 0 and 15 | 750 and 1350 kHz (stretch) | 593 and 1344 kHz | | four extracted |
| DC supply current with en low (own row) | at most 10 nA | 0.50 nA | 4.87 nA (ff_hot, osc high with en low) | four extracted |
| calibration oscillator start, loop codes 0, 64 and 127 (own row) | at most 20 us | 9.17 us | 11.3 us (ss_cold, code 0) | four extracted |
| oscillation against AC f0 after the design ratio (own row, pending) | within 1 % | -1.41 % | -1.61 % (ff_hot, code 0) | four extracted |
| comparator edges a cycle of the oscillation (own rows) | exactly 1 | 1 | 1 | four extracted |
| calibration-only current, oscillator alone at loop codes 0, 64 and 127 (printed) | budget 3 uA | 3.76 uA | 5.00 uA (ff_hot) | four extracted |
| comparator current, delay (own rows; delay pending) | 1 uA, 50 ns | 0.63 uA, 186 ns | 0.87 uA (ff_hot), 186 ns (tt) | schematic |
| f0 after one whole calibration, the logic in d_cosim (tune_f0) | 960 to 1040 kHz | 992.0 kHz (loop code 31) | 992.0 kHz (ss_cold, code 48), 997.1 kHz (ff_hot, code 15) | four extracted |
| calibration time, osc rising to done (printed) | plan 1.28 ms, budget 2 ms | 1312 us | 1312 us | four extracted |
| calibration-only current during the calibration (printed) | budget 3 uA | 3.65 uA | 5.22 uA (ff_hot) | four extracted |
| f0 after one whole calibration at ff, res and cap high, -20 C, 1.8 V (own row, `signoff/calibration.toml`) | 960 to 1040 kHz | | 986.4 kHz (loop code 59) | four extracted |
| w1 amplitude 170 to 200 us after osc rises at loop code 64, the same crossing (own row) | at most 50 mV | | 20.4 mV | four extracted |
| a 1 us en pulse in the first calibration window, logic in d_cosim (own row) | osc low, done low, code kept | met: osc low 76 us after the pulse, loop code 32 | | four extracted |
| tuning logic: failures and unknown outputs after reset (logic bench, 101 cases) | 0 and 0 | 0 and 0 | | Icarus |
| tuning logic through the OpenROAD flow: violations, setup and hold slack at slow and fast, 5 % derate | 0, at least 0 ns | 0; 8.90 / 0.54 ns (slow), 9.58 / 0.18 ns (fast) | | routed |
| model against transistors, f0 over the 16 codes | within 3 % | 0.79 % | 0.84 % (ss_cold) | model |
| DRC (KLayout and Magic), LVS of the four drawn cells | zero errors, match | pass | | layout |

The passband gain from the differential input is -9.8 dB at tt, because the filter answers to
the inp half only. The VDBA bench gives gm1 = 29.5 uS, gm2 = 11.9 uS, follower gains of 0.823
and 0.819 and lags at 1 MHz of 3.1 and 4.9 degrees at tt (VDBA2's rose from 4.2 degrees when
it was drawn, which lifted Q by 0.07 until R went from 224 to 200 kOhm). Over the 30 mismatch
samples at tt f0 at code 8 spreads with a sigma of 5.1 %, which the trim code takes up; the
loop's code, whose steps are a quarter of the pins' LSB, trims every sample of both range-end
crossings into 960 to 1040 kHz (990.5 to 1008.0 kHz, the yield configuration, SIGNOFF PASS
in the run). The closed loop, with the logic acting in d_cosim, ends at 992.0, 992.0 and
997.1 kHz at tt, ss_cold and ff_hot.

The supply current at tt is 13.50 uA against 11.67 uA before the supply rejection and
mismatch repairs: the reference takes 1.2 uA, the cascode level 0.1 uA and the bias core,
at twice its units for the f0 spread, 0.5 uA more. The design notes give the path shares of
the supply's signal at out before and after, and each attempt on the way. The rejection rests
partly on cancellation between the vref, vrz and VDBA1 follower paths, each near -47 dB at f0;
before the blocks were drawn, the seven crossings and 30 mismatch samples at tt (run by hand)
kept it at 41.5 dB or more, and that run was not repeated with the drawn blocks.

The model (`karbiquad/model.py`) predicts the filter from its blocks: the model bench
(`benches/model.py`) holds the blocks at the whole filter's operating point and reads each
VDBA's transconductances and lags, the z and w admittances, the followers, R with the vrz
node, the capacitors, every block's noise where it acts and cubic fits of their DC transfers,
for all 16 codes. In the CI run its f0 lies within 0.79 % (tt), 0.84 % (ss_cold) and 0.74 %
(ff_hot) of the transistors over the 16 codes, its Q within 0.97 % and its gain within
0.05 dB. At the trimmed code it gives 154.5, 139.6 and 171.7 uVrms of output noise at tt,
ss_cold and ff_hot beside the trim bench's 154.2, 139.2 and 171.4, THD of -59.5, -59.7 and
-58.2 dBc beside -56.3, -54.2 and -57.3, and 1 dB compression at 328, 275 and 397 mVpp.

### The CI run

The run of commit b7cf44d ended green: `signoff/yield.toml` and `signoff/calibration.toml` in
SIGNOFF PASS, and the other five configurations in SIGNOFF OPEN, every failed item on the
pending list. kbq_vdba1, kbq_vdba2, kbq_outbuf and kbq_dac pass DRC in both decks and LVS, and
each cell's row is met at every corner of its lock, but with kbq_bias (for the DAC and the
driver also kbq_osc and kbq_comp) from its schematic, which the sign-off does not count until
those blocks are drawn.
In `signoff/karbiquad.toml` 34 of 38 rows passed, among them tune_f0 and osc_start at the
three corners; the four open rows are well_forward, comp_delay, f0_mismatch and osc_frequency,
each after three recorded attempts. The four planted faults were caught (three in this
configuration, one in kbq_vdba1's).

| configuration | wall minutes | CPU minutes |
|---|---|---|
| `signoff/kbq_vdba1.toml` | 1.4 | 0.7 |
| `signoff/kbq_vdba2.toml` | 1.4 | 0.7 |
| `signoff/kbq_outbuf.toml` | 11.8 | 6.5 |
| `signoff/kbq_dac.toml` | 16.2 | 8.9 |
| `signoff/yield.toml` | 29.0 | 36.8 |
| `signoff/calibration.toml` | 34.6 | 32.7 |
| `signoff/karbiquad.toml` | 43.0 | 192.6 |

CPU minutes are user and system time of each `signoff run` with its simulators, from
`/usr/bin/time` in `.ci/run`. The whole script took 43 min 5 s on 8 cores and 279 CPU-minutes,
against the 30 minutes planned and the 46 minutes of the run before. The four whole
calibrations cost it: the tune bench's three took 30 to 32 minutes each beside the rest (23 at
tt alone) and the calibration configuration's one 34.5 minutes, and the filter's run ended
with the tune bench and the planted faults after it (5.5 minutes). At about 23 CPU-minutes a
calibration alone, the four are some 90 of the 279 CPU-minutes. The design notes ("CI time")
say what was cut and what was tried.

The crossings of the supply and temperature ranges with the process and passive corners are
run outside CI by `make crossings`, and doc/crossings.rst records them. `make osc-crossings`
runs the calibration oscillator at loop codes 0, 64 and 127 over a grid of 54 crossings (ss, tt
and ff, res and cap low and high, three supplies, three temperatures), also recorded there.
`make records` runs the model bench at the seven crossings for the datasheet's tuning record.

## Getting started

On a fresh machine, from the project's root:

```
make demo    # the whole filter at tt: f0, Q and gain of all 16 codes, and doc/response.png
make test    # the measurement code's tests
```

Both install the Python packages of `requirements.txt` first. The demo needs ngspice, the
SKY130 kit under `PDK_ROOT` and the `signoff` command, because it draws the four drawn blocks
and simulates their extraction. `doc/response.png` is written by `make demo`. The tests need
no simulator; the logic's own bench needs Icarus Verilog (`make sim BENCH=logic`).

![response at tt](doc/response.png)

## Records and datasheet

```
make signoff                              # the sign-off run whose figures the datasheet reads
signoff run signoff/kbq_vdba1.toml        # each drawn cell's own run, for its area (also
                                          # kbq_vdba2, kbq_outbuf and kbq_dac)
signoff run signoff/calibration.toml      # the calibration at its crossing (also yield.toml)
make records                              # the model bench at the seven crossings (outside CI)
make osc-crossings                        # the calibration oscillator over 54 crossings
                                          # (outside CI, about 8 CPU-hours)
make loop-yield                           # the tuning loop on 30 mismatch samples at the two
                                          # range-end crossings (outside CI, about 23 CPU-hours)
make datasheet RUN='...' RECORDS_RUN='...'  # doc/datasheet.rst and its plots, naming both runs
```

`doc/datasheet.py` writes the datasheet and its plots from those runs; it types in no figure.
The datasheet in the repository was written from the CI run above (its run folders, read with
the script's --spec and --blocks options) and from `make records` on the same commit. Its
tuning section gives the closed loop's f0 at the three corners, the calibration time and
current, the oscillator's ratio to f0, the calibration at ff with res and cap high, -20 C and
1.8 V, the logic's area and leakage from the flow, and a plot of one calibration. `make
loop-yield`, the closed loop over mismatch, was not run: at about 23 minutes a calibration its
60 runs need some 23 CPU-hours. Its stand-in in the datasheet and above is the yield
configuration, the loop code nearest 1.0 MHz over the same samples: 990.5 to 1008.0 kHz in the
CI run.

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's
limits at every corner. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed is on the pending list (`signoff/pending`), which also lists the
parts not built yet. The `*.limits.toml` files are locked copies and are never edited.

| configuration | kind | what it runs |
|---|---|---|
| `signoff/karbiquad.toml` | models | every bench of the filter at tt, ss_cold and ff_hot (30 mismatch samples where a row asks for them), the logic's self-checking bench, the logic through the stock OpenROAD flow (`flow/flow.sh`, two threads, about 2 minutes), one whole calibration at each corner with the logic in d_cosim (the tune bench, about 23 minutes a corner alone), the abort run, and the planted faults |
| `signoff/yield.toml` | models | 30 mismatch samples trimmed on the loop's code at the two range-end crossings (no locked row) |
| `signoff/calibration.toml` | models | at ff, res and cap high, -20 C and 1.8 V: one whole calibration with the logic in d_cosim, and the oscillator at loop code 64 read 170 to 200 us after osc rises (no locked row) |
| `signoff/kbq_vdba1.toml`, `signoff/kbq_vdba2.toml` | analog | DRC in both decks, LVS, extraction and the cell's stability row (four corners); kbq_vdba1's planted layout fault |
| `signoff/kbq_outbuf.toml` | analog | DRC, LVS, extraction and the filtering row with the drawn driver |
| `signoff/kbq_dac.toml` | analog | DRC, LVS, extraction and the trim row with the drawn DAC |

Every configuration lists each drawn leaf with its layout, so every bench simulates the four
drawn cells extracted. `make signoff` draws the layout and runs the first; CI runs all six side
by side. The planted faults (`tests/faults/`): a start-up device gated from the wrong net, which
the start-up row catches; a VDBA2 bias diode drawn as one unit instead of two, in schematic
and layout, which takes Q at the trimmed code out of its window; a quad gate drawn on the wrong
net in kbq_vdba1, which LVS catches; and a search in kbq_tune that keeps a bit on the wrong side
of the comparison, which the logic bench catches. While designing, one bench at one corner is
run with `make sim BENCH=trim CORNER=ss_cold`. Two benches hold no row and run only that way:
`paths` (the share of each path in the supply's signal at out) and `dac` (ib1 and ib2 of the 16
pin codes and the 128 loop codes).

## Layout of the drawn blocks

kbq_vdba1, kbq_vdba2, kbq_outbuf and kbq_dac are drawn by one short klayout.db script each in
`layout/` (`make layout`, which writes `build/gds/CELL.gds`), and the scripts share the unit
device, strap, tap, via and label helpers of `layout/devices.py`. A drawn block has no wire
loads in its schematic, which LVS compares with its layout, and every bench simulates its
extraction.

- kbq_vdba1 and kbq_vdba2: the sixteen input and output pfets of the two DFVF cells form one
  common-centroid array in one orientation, with dummies at the row ends and a dummy at the
  centre, so that the p-gated and n-gated groups share a centroid. Only this quad and its
  dummies sit in the quiet n-well (`well`, which the bias feeds from vdd through an RC
  filter); the flipped devices, the supply switches and the enable pfet sit in a well at vdd,
  with a substrate ring at vss between the two wells and round the quiet one. The ib diodes
  are interdigitated with the DFVF sinks, the mirror pairs sit side by side between dummies,
  and the follower sinks form one array. The control, common and mirror nodes run on short
  met3 trunks over the quad, because their capacitance adds lag at 1 MHz. kbq_vdba2's
  calibration switches sit beside its n input.
- kbq_outbuf: the fifteen sinks in one array, the follower and its cascode side by side at
  the cell's left edge, which faces VDBA2's follower in the macro.
- kbq_dac: the ib1 and ib2 unit sources interleaved in one array with dummies, each stack's
  units in one column, the switches and select gates in a row under the array.
  `cells/kbq_dac.py` writes the schematic; the layout script reads the same unit list and
  neither writes the other.

Their areas, from the sign-off of their own configurations in the CI run above: kbq_vdba1
683.7 um2 (18.2 x 37.6 um), kbq_vdba2 700.9 um2 (18.9 x 37.0 um), kbq_outbuf 250.4 um2
(23.1 x 10.8 um) and kbq_dac 3613.6 um2 (28.2 x 128.1 um); 5248.6 um2 in all, before the bias,
the calibration cells, C1, C2 and R. The same runs extract 115.3 fF of wiring in kbq_vdba1,
103.1 fF in kbq_vdba2, 16.5 fF in kbq_outbuf and 851.2 fF in kbq_dac; VDBA1's control and
mirror nodes carry 7.4 and 12.1 fF (`signoff extract signoff/kbq_vdba1.toml kbq_vdba1`,
2026-12-25, after the quiet-well redraw).

`make picture` draws the four cells side by side at one scale (`layout/picture.py`):

![the drawn blocks](doc/layout.png)

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | CMOS input | 1 runs the filter, 0 turns every current off, each rising edge restarts the bias |
| code0 to code3 | CMOS input, static | tuning code, code3 is the most significant bit |
| loop_select | CMOS input, static | 0: the DAC takes code0 to code3, exactly as before; 1: it takes loop0 to loop6 |
| loop0 to loop6 | CMOS input, static | the tuning loop's code L, 12 + L/4 LSB: loop2 to loop5 switch the sources of code0 to code3, loop0 and loop1 a quarter and a half LSB, loop6 16 LSB |
| inp | input | bandpass input, lifts C1 through the mixer's 5 kOhm half |
| inn | input | the mixer's other half, left open |
| out | output | bandpass output near vref (0.20 to 0.25 V, from the bias), drives 1 pF |
| osc | CMOS input, from kbq_tune | 1 turns the biquad into an oscillator at its own f0 for calibration: VDBA2's n input moves from w2 to vref and kbq_osc and kbq_comp run; 0 in normal operation |
| cmp | CMOS output, to kbq_tune | w1 squared by kbq_comp while osc is high, one rising edge a cycle; low while osc or en is low |

kbq_tune (`rtl/kbq_tune.sv`), the tuning logic, runs from its own always-on supply and drives
osc, loop_select and loop0 to loop6 of the filter from cmp and its own pins:

| pin of kbq_tune | direction | function |
|---|---|---|
| vccd, vssd | supply | the logic's supply, 1.8 V, on while the receiver sleeps so that the loop code is kept |
| clk | input | reference clock, 32.768 kHz |
| rst_n | input | asynchronous reset, active low; the loop code returns to the currents of pin code 8 (L = 32) |
| cal | input | a rising edge with en high starts a calibration; a second one during a calibration is ignored |
| auto | input | 1: kbq_dac takes the loop's code; 0: the pins code0 to code3. During a calibration the loop's code is taken whatever auto is |
| en | input | the filter's en; a low level at any time during a calibration aborts it |
| cmp | input | from the filter |
| done | output | calibration finished, loop code valid; low after an abort |
| osc, loop_select, loop0 to loop6 | outputs | to the filter |

A calibration counts cmp's rising edges over four clk periods for each trial code of a
successive-approximation search from the top loop bit down, with one clk period of settling
before each window, and keeps whichever of the two codes that straddle the target count lies
nearer. It is abandoned, keeping the previous loop code with done and osc low, when en falls,
when a window's count lies below 61 (0.5 MHz) or the window does not close, or on rst_n.

A receiver ties auto high and raises cal once after power-up, with en high and the 32.768 kHz
clock running, and again whenever its supply or its temperature has moved (f0 at a fixed code
drifts by 2 to 4 % between -20 and 85 C). A calibration takes about 1.3 ms, seven windows of
four clk periods each with its settling, during which the filter oscillates and does not
filter; done then rises and the filter runs on the loop's code. With auto low the pins code0
to code3 set the DAC, as in a part without the logic, and a pin code holds f0 only at the
supply and temperature at which it was found.

## Blocks

| cell | contents | ports | current at tt |
|---|---|---|---|
| kbq_bias | constant-gm beta multiplier (K = 8, ten units a side, Rb of 87 kOhm), dynamic start-up, en gating, vref from twelve pbias units in two RC stages, RC filter on nbias, cascode level, RC-filtered n-well supply, vrz replica stack | vdd vss en pbias nbias vref vrz vcas well | 3.9 uA |
| kbq_dac | base of 12 LSB plus binary 1-2-4-8 sources of pbias units, loop only sources of a quarter, a half and 16 LSB, a static CMOS select between the pins and the loop, outputs ib1 and ib2 near 5:2; drawn | vdd vss pbias code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 ib1 ib2 | in the VDBAs |
| kbq_vdba1 | two PMOS-input DFVF cells, self-cascode NMOS mirror, NMOS follower, enable switches, quad alone in the quiet n-well; drawn | vdd vss p n z w ib nbias en well | 5.1 uA |
| kbq_vdba2 | the same circuit at 2/5 of the transconductor current, larger bias devices, a cascode on the follower drain, and nfet switches that move its n input from w2 to vref while osc is high; drawn | vdd vss p n z w ib nbias en cascode well vref osc | 2.9 uA |
| kbq_outbuf | NMOS follower, a copy of the VDBA2 follower with its cascode, driving 1 pF; drawn | vdd vss in out nbias cascode | 1.45 uA |
| kbq_osc | calibration-only conductance at z2: PMOS pairs from w2 against vref whose currents, mirrored into z2, cancel the filter's damping, their tail set by a slow amplitude loop that holds w1 near 20 mV peak, whose control starts at the steering's balance and stops once the negative pair has its whole tail; every source gated off while osc or en is low | vdd vss en osc pbias w1 w2 vref z2 | about 3 uA with osc high (with kbq_comp), none otherwise |
| kbq_comp | continuous-time comparator: PMOS pair, preamp, latch with a few mV of hysteresis, CMOS output held low while osc or en is low | vdd vss in ref pbias en osc out | 0.63 uA with osc high, none otherwise |

The top level `cells/karbiquad.spice` holds the blocks, C1 (1.46 pF) and C2 (3.65 pF) as MIM
capacitors and R (200 kOhm, res_high_po). The block currents are those of the block benches run
while the blocks were brought up, except kbq_bias's, which adds to its bring-up figure of
2.1 uA the 1.83 uA by which the whole filter's current at tt rose with the repairs.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block and the top level `karbiquad.spice`; `kbq_dac.spice` is written by `cells/kbq_dac.py` |
| benches/ | ngspice decks, their post scripts and the trim, loop trim, paths and model command benches; `core.spice` holds the design core level that decks and scripts read, `blocks.spice` the blocks of the model bench, `loop.spice` the loop pins' drivers (low unless a bench sets them) |
| layout/ | one klayout.db script a drawn block, their shared device helpers (`devices.py`) and the script that draws their picture |
| rtl/ | the tuning logic kbq_tune and its self-checking Icarus bench |
| karbiquad/ | Python: raw-file reader, f0 and Q fit, tone amplitudes, THD, integrated noise, picks, and the filter model (`model.py`) |
| tests/ | pytest, with own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| signoff/ | the six configurations, the locked limits copies and the pending list |
| crossings/ | the configurations of `make crossings`, `make osc-crossings` and `make loop-yield`, outside CI |
| doc/ | datasheet with the script that writes it and its plots, design review, design notes, the crossings record |

The raw files are read by our own reader (`karbiquad/rawfile.py`) rather than spicelib's
RawRead, because on a file cut short RawRead reports only that the file "does not have an
axis", and a failed simulation must be told apart from a garbled file.
