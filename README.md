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
       |                |                          vref vrz nbias
       |       +--------+
       |       +--p [VDBA2] z2 ---+---- C2 -- vss
       +-------+--n        w2     +---- R --- vrz
       |                   |      +---- [output driver] -- out (1 pF)
       +-------------------+
             inn --5k-- (left open by the bandpass connection)
```

## Results

All figures are from the schematic (no block is drawn yet), from the sign-off run of the CI
script on a fresh clone on 2026-12-24 (`signoff run signoff/karbiquad.toml`, 313 s for the
benches and 16 s for the fault run, 5 min 35 s for the whole `.ci/run` on 8 cores). Corners are
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C,
res and cap low). Worst is over the three corners.

| figure | specification | tt | worst | source |
|---|---|---|---|---|
| f0 at the best code | 960 to 1040 kHz | 1020.1 kHz (code 8) | 980.6 kHz (ff_hot, code 3) | schematic |
| Q at the trimmed code | 1.7 to 2.3 | 1.97 | 1.87 (ff_hot), 2.05 (ss_cold) | schematic |
| supply current, trimmed | at most 30 uA (15 stretch) | 11.68 uA | | schematic |
| output noise, 0.5 to 2 MHz | at most 250 uVrms | 168.1 uVrms | 185.6 uVrms (ff_hot) | schematic |
| THD, 30 mVpp differential at f0 | at most -35 dBc | -55.1 dBc | -53.6 dBc (ff_hot) | schematic |
| output offset sigma, 30 samples | at most 8 mV | 4.36 mV | | schematic |
| bias settling after the supply ramp | at most 20 us | 0 us (settled during the ramp) | 0.07 us (ss_cold) | schematic |
| bias settling after en rises | at most 20 us | 1.92 us | 2.11 us (ss_cold) | schematic |
| VDBA gm peaking | at most 1.0 dB | 0.002 dB | 0.002 dB | schematic |
| rejection of 0.125 and 8 MHz tones | at least 18 dB (tt), 14 dB | 24.2 dB | 20.9 dB (ss_cold) | schematic |
| tuning span at tt, codes 0 and 15 | 750 and 1350 kHz (stretch) | 611 and 1358 kHz | | schematic |
| DC supply current with en low (own row) | at most 10 nA | 0.24 nA | 0.60 nA (ff_hot) | schematic |
| model against transistors, f0 | within 3 % | not built yet | | model |

The supply current at tt is 11.68 uA against the plan's budget of 13.75 uA. The passband gain
from the differential input is -9.9 dB at tt, because the filter answers to the inp half only.
The VDBA bench gives gm1 = 29.5 uS, gm2 = 11.9 uS, a follower gain of 0.823 and lags at 1 MHz
of 3.1 and 4.1 degrees at tt. What is still open is listed in `signoff/pending`.

## Getting started

On a fresh machine, from the project's root:

```
make demo    # the whole filter at tt: f0, Q and gain of all 16 codes, and doc/response.png
make test    # the measurement code's tests
```

Both install the Python packages of `requirements.txt` first. The demo needs ngspice and the
SKY130 kit under `PDK_ROOT`. `doc/response.png` is written by `make demo`.

![response at tt](doc/response.png)

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's
limits at every corner. `make signoff` runs it whole. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list
(`signoff/pending`). `signoff/karbiquad.limits.toml` is a locked copy and is never edited.
While designing, one bench at one corner is run with
`make sim BENCH=trim CORNER=ss_cold`.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | CMOS input | 1 runs the filter, 0 turns every current off, each rising edge restarts the bias |
| code0 to code3 | CMOS input, static | tuning code, code3 is the most significant bit |
| inp | input | bandpass input, lifts C1 through the mixer's 5 kOhm half |
| inn | input | the mixer's other half, left open |
| out | output | bandpass output near vref (0.12 vdd), drives 1 pF |

## Blocks

| cell | contents | ports | current at tt |
|---|---|---|---|
| kbq_bias | constant-gm beta multiplier (K = 8, Rb of 174 kOhm), dynamic start-up, en gating, vref divider, vrz replica stack | vdd vss en pbias nbias vref vrz | 2.1 uA |
| kbq_dac | base of 12 LSB plus binary 1-2-4-8 sources of pbias units, outputs ib1 and ib2 near 5:2 | vdd vss pbias code0 code1 code2 code3 ib1 ib2 | in the VDBAs |
| kbq_vdba1 | two PMOS-input DFVF cells, self-cascode NMOS mirror, NMOS follower, enable switches | vdd vss p n z w ib nbias en | 5.1 uA |
| kbq_vdba2 | the same circuit at 2/5 of the transconductor current | vdd vss p n z w ib nbias en | 2.9 uA |
| kbq_outbuf | NMOS follower, a copy of the VDBA follower, driving 1 pF | vdd vss in out nbias | 1.45 uA |

The top level `cells/karbiquad.spice` holds the blocks, C1 (1.46 pF) and C2 (3.65 pF) as MIM
capacitors and R (224 kOhm, res_high_po). The block currents are those of the block benches run
while the blocks were brought up.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block and the top level `karbiquad.spice`; `kbq_dac.spice` is written by `cells/kbq_dac.py` |
| benches/ | ngspice decks, their post scripts and the trim command bench |
| karbiquad/ | Python: raw-file reader, f0 and Q fit, tone amplitudes, THD, integrated noise, picks |
| tests/ | pytest, with own inputs in `tests/cases/` and the planted fault in `tests/faults/` |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | design review, design notes and plots |

The raw files are read by our own reader (`karbiquad/rawfile.py`) rather than spicelib's
RawRead, because on a file cut short RawRead reports only that the file "does not have an
axis", and a failed simulation must be told apart from a garbled file.
