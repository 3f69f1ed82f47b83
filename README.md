# karbiquad

karbiquad is a microwatt 1.0 MHz bandpass biquad with a Q of 2 for the low-IF channel of a
duty-cycled wake-up receiver, on SKY130 at 1.8 V. Two voltage differencing buffered amplifiers
(VDBAs) form the two-VDBA universal biquad in its bandpass connection. Each VDBA is a PMOS-input
differential flipped voltage follower (DFVF) transconductor in moderate inversion followed by
an NMOS source follower. A constant-gm bias makes gm follow 1/R, so f0 follows 1/(RC) and Q
depends on ratios. A 4-bit code trims the remaining RC spread through a current DAC.

```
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
             inn --5k-- (left open by the bandpass connection)
```

## Results

The figures are from the CI script run on a fresh clone of commit 2248a16 with an empty HOME on
2026-12-25 (`bash .ci/run`, which runs `signoff run` on `signoff/karbiquad.toml` and
`signoff/kbq_vdba1.toml`; 4 min 14 s for the whole script on 8 cores). Both end in
SIGNOFF PASS, and `signoff/pending` is empty. kbq_vdba1 is drawn, and every bench of the
filter simulates its netlist extracted in that run, with the other blocks from their
schematics; the source column calls this "VDBA1 extracted". Corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low).
Worst is over the three corners. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives
minimum, typical and maximum of every figure with its curves.

| figure | specification | tt | worst | source |
|---|---|---|---|---|
| f0 at the best code | 960 to 1040 kHz | 1016.6 kHz (code 8) | 976.4 kHz (ff_hot, code 3) | VDBA1 extracted |
| Q at the trimmed code | 1.7 to 2.3 | 2.00 | 1.90 (ff_hot), 2.08 (ss_cold) | VDBA1 extracted |
| supply current, trimmed | at most 30 uA (15 stretch) | 11.67 uA | | VDBA1 extracted |
| output noise, 0.5 to 2 MHz | at most 250 uVrms | 169.3 uVrms | 187.0 uVrms (ff_hot) | VDBA1 extracted |
| THD, 30 mVpp differential at f0 | at most -35 dBc | -55.1 dBc | -53.6 dBc (ff_hot) | VDBA1 extracted |
| output offset sigma, 30 samples | at most 8 mV | 4.52 mV | | VDBA1 extracted |
| bias settling after a 10 us supply ramp | at most 20 us | 0 us (settled during the ramp) | 0.05 us (ss_cold) | VDBA1 extracted |
| bias settling after en rises | at most 20 us | 1.92 us | 2.11 us (ss_cold) | VDBA1 extracted |
| bias settling after a 10 ms ramp, en tied to vdd (own row) | at most 20 us | 0 us | 0 us | VDBA1 extracted |
| bias settling after a 200 us dip to 0.4 V (own row) | at most 20 us | 1.60 us | 2.13 us (ss_cold) | VDBA1 extracted |
| Q at code 8, 30 mismatch samples (own row) | every sample 1.7 to 2.3 | 1.87 to 2.19 | | VDBA1 extracted |
| VDBA gm peaking | at most 1.0 dB | 0.002 dB | 0.002 dB | VDBA1 extracted |
| VDBA1 gm peaking, cell alone | at most 1.0 dB | 0.002 dB | 0.002 dB (also at ff, res and cap high, -20 C) | extracted |
| rejection of 0.125 and 8 MHz tones | at least 18 dB (tt), 14 dB | 24.3 dB | 20.9 dB (ss_cold) | VDBA1 extracted |
| tuning span at tt, codes 0 and 15 | 750 and 1350 kHz (stretch) | 609 and 1354 kHz | | VDBA1 extracted |
| DC supply current with en low (own row) | at most 10 nA | 0.24 nA | 0.60 nA (ff_hot) | VDBA1 extracted |
| kbq_vdba1 DRC (KLayout and Magic), LVS | zero errors, match | pass | | layout |
| kbq_vdba1 area (reported, not bound) | | 638.8 um2 (18.2 x 35.1 um) | | layout |
| model against transistors, f0 over the 16 codes | within 3 % | 0.54 % | 0.67 % (ss_cold) | model |
| model against transistors, Q and gain (printed) | | 0.80 %, 0.03 dB | 0.87 %, 0.03 dB | model |
| PSRR at f0 (printed, not specified) | | 17.7 dB | 17.5 dB (ss_cold) | VDBA1 extracted |

The supply current at tt is 11.67 uA against the plan's budget of 13.75 uA. The passband gain
from the differential input is -9.8 dB at tt, because the filter answers to the inp half only.
The VDBA bench gives gm1 = 29.5 uS, gm2 = 11.9 uS, a follower gain of 0.822 and lags at 1 MHz
of 3.5 and 4.1 degrees at tt. The drawn VDBA1 lags 0.5 degree more than its schematic, which
raised Q at tt from 1.97 to 2.00. Over the 30 mismatch samples f0 at code 8 spreads from 899 to
1114 kHz (sigma 60 kHz, 6 %), which the trim code takes up; Q spreads from 1.87 to 2.19.

The model (`karbiquad/model.py`) predicts the filter from its blocks: the model bench
(`benches/model.py`) holds the blocks at the whole filter's operating point and reads each
VDBA's transconductances and lags, the z and w admittances, the followers, R with the vrz
node, the capacitors, every block's noise where it acts and cubic fits of their DC transfers,
for all 16 codes. At the trimmed code it gives 171.6, 154.9 and 188.5 uVrms of output noise
(tt, ss_cold, ff_hot) beside the trim bench's 169.3, 153.0 and 187.0, THD of -54.5, -54.8 and
-51.9 dBc beside -55.1, -54.1 and -53.6, and 1 dB compression at 337, 279 and 422 mVpp.

The crossings of the supply and temperature ranges with the process and passive corners are
run outside CI by `make crossings`, and doc/crossings.rst records them. In its run of 2026-12-25,
with VDBA1 extracted, every binding row holds at all seven crossings. `make records` runs the
model bench at the same crossings for the datasheet's tuning record.

## Getting started

On a fresh machine, from the project's root:

```
make demo    # the whole filter at tt: f0, Q and gain of all 16 codes, and doc/response.png
make test    # the measurement code's tests
```

Both install the Python packages of `requirements.txt` first. The demo needs ngspice, the
SKY130 kit under `PDK_ROOT` and the `signoff` command, because it draws kbq_vdba1 and simulates
its extraction. `doc/response.png` is written by `make demo`.

![response at tt](doc/response.png)

## Records and datasheet

```
make signoff                              # the sign-off run whose figures the datasheet reads
signoff run signoff/kbq_vdba1.toml        # the drawn cell, for its area
make records                              # the model bench at the seven crossings (outside CI)
make datasheet RUN='...' RECORDS_RUN='...'  # doc/datasheet.rst and its plots, naming both runs
```

`doc/datasheet.py` writes the datasheet and its plots from those runs; it types in no figure.
The datasheet in the repository was written from the CI run above and from `make records` of
2026-12-25.

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's
limits at every corner. There are two configurations. `signoff/karbiquad.toml` (kind models)
runs every bench of the filter, and `signoff/kbq_vdba1.toml` (kind analog) signs off the drawn
cell alone with DRC, LVS, extraction, its stability row and a planted layout fault. `make
signoff` draws the layout and runs the first, and CI runs both. The first holds two planted
circuit faults (`tests/faults/`): a start-up device gated from the wrong net, which the
start-up row catches, and a VDBA2 bias diode drawn as one unit instead of two, which moves the
model's gm2, f0 and Q and takes Q at the trimmed code out of its window. The second holds a
layout fault that LVS catches. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list (`signoff/pending`). The `*.limits.toml` files are locked copies and are never
edited. While designing, one bench at one corner is run with
`make sim BENCH=trim CORNER=ss_cold`.

## Layout of kbq_vdba1

kbq_vdba1 is drawn by `layout/kbq_vdba1.py` with klayout.db (`make layout`, which writes
`build/gds/kbq_vdba1.gds`). The sixteen input and output pfets of its two DFVF cells form one
common-centroid array in one n-well, with dummies at the row ends and a dummy at the centre,
so that the p-gated and n-gated groups share a centroid. The ib diodes are interdigitated with
the DFVF sinks, the self-cascode mirror pairs sit side by side between dummies, and the fifteen
follower sinks form one array of two rows. Tap rings surround the n-well and the NMOS rows.
The DFVF control and mirror nodes run on short met3 trunks over the array, because their
capacitance adds lag at 1 MHz. The cell is 18.2 x 35.1 um (638.8 um2, from the sign-off run
above). Its extraction (`signoff extract signoff/kbq_vdba1.toml kbq_vdba1`, 2026-12-25) puts about
7 fF on each control node and 12 fF on the mirror node. `make picture` draws the figure below
from the GDS (`layout/picture.py`).

![kbq_vdba1 layout](doc/kbq_vdba1_layout.png)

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

## Blocks

| cell | contents | ports | current at tt |
|---|---|---|---|
| kbq_bias | constant-gm beta multiplier (K = 8, Rb of 174 kOhm), dynamic start-up, en gating, vref divider, vrz replica stack | vdd vss en pbias nbias vref vrz | 2.1 uA |
| kbq_dac | base of 12 LSB plus binary 1-2-4-8 sources of pbias units, loop only sources of a quarter, a half and 16 LSB, a static CMOS select between the pins and the loop, outputs ib1 and ib2 near 5:2 | vdd vss pbias code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 ib1 ib2 | in the VDBAs |
| kbq_vdba1 | two PMOS-input DFVF cells, self-cascode NMOS mirror, NMOS follower, enable switches; drawn | vdd vss p n z w ib nbias en | 5.1 uA |
| kbq_vdba2 | the same circuit at 2/5 of the transconductor current | vdd vss p n z w ib nbias en | 2.9 uA |
| kbq_outbuf | NMOS follower, a copy of the VDBA follower, driving 1 pF | vdd vss in out nbias | 1.45 uA |

The top level `cells/karbiquad.spice` holds the blocks, C1 (1.46 pF) and C2 (3.65 pF) as MIM
capacitors and R (224 kOhm, res_high_po). The block currents are those of the block benches run
while the blocks were brought up.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block and the top level `karbiquad.spice`; `kbq_dac.spice` is written by `cells/kbq_dac.py` |
| benches/ | ngspice decks, their post scripts and the trim and model command benches; `core.spice` holds the design core level that decks and scripts read, `blocks.spice` the blocks of the model bench, `loop.spice` the loop pins' drivers (low unless a bench sets them) |
| layout/ | the klayout.db script of kbq_vdba1 and the script that draws its picture |
| karbiquad/ | Python: raw-file reader, f0 and Q fit, tone amplitudes, THD, integrated noise, picks, and the filter model (`model.py`) |
| tests/ | pytest, with own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| signoff/ | the two configurations, the locked limits copies and the pending list |
| crossings/ | the configuration of `make crossings`, outside CI |
| doc/ | datasheet with the script that writes it and its plots, design review, design notes, the crossings record |

The raw files are read by our own reader (`karbiquad/rawfile.py`) rather than spicelib's
RawRead, because on a file cut short RawRead reports only that the file "does not have an
axis", and a failed simulation must be told apart from a garbled file.
