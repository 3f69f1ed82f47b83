Crossings
=========

The sign-off run covers tt, ss_cold and ff_hot. The specification asks that each block's shortest
bench also runs once, outside CI, at the crossings that its supply range (1.62 to 1.98 V) and
temperature range (-20 to 85 C) allow, before the corners count as closed. We run four benches at
seven crossings:

- vdba: transconductance, follower gain and lag of both VDBAs at code 8
- offstate: DC supply current with en held low
- edges: core settling after a 10 ms supply ramp and after a 200 us dip to 0.4 V
- trim: f0 and Q of all 16 codes, then noise, THD and supply current at the best code

The calibration oscillator runs over a finer grid of its own, in the section "Calibration
oscillator" below.

Cases
-----

==================  =======  ======  ===========  ===========
crossing            process  supply  temperature  res and cap
==================  =======  ======  ===========  ===========
ss_cold_vdd_high    ss       1.98 V  -20 C        typical
ss_hot              ss       1.62 V  85 C         typical
ff_hot_vdd_low      ff       1.62 V  85 C         typical
ss_rc_low_cold      ss       1.62 V  -20 C        low
ss_rc_low_hot       ss       1.62 V  85 C         low
ff_rc_high_cold     ff       1.98 V  -20 C        high
ff_rc_high_hot      ff       1.98 V  85 C         high
==================  =======  ======  ===========  ===========

The last four set the passives against the transistors. With res low the constant-gm bias runs
its largest currents, and slow devices at 1.62 V then leave the least headroom in the DFVF cells
and the mirrors, so the ss cases take the low supply. With res and cap high the currents are
smallest and f0 is lowest, and the fast devices at 1.98 V see the largest overdrive and leakage,
so the ff cases take the high supply.

The crossings are corners of ``crossings/karbiquad.toml``, which includes the sign-off
configuration, so the benches, the library and every row come along unchanged. CI runs only the
configurations under ``signoff/`` and never this one. The whole run is::

    make crossings

It runs ``signoff sim`` once per crossing, four at a time, and writes ``build/crossings/NAME.log``
and the run folders beside it. The target fails if a bench errors or a row is missed, after every
crossing has finished and every log has been printed. The trim line in a log is shortened by
``signoff sim``, and all 16 codes are in ``build/crossings/NAME/spec/trim/NAME/command.log``.

Run
---

The record below is from the benches of ``make crossings`` with the model bench added, run by
hand on 2026-12-25 on commit aa756f8 (the cells of the supply rejection, mismatch and loop code
repairs), with kbq_vdba1 simulated from its extracted layout and every other block from its
schematic, four crossings at a time with two cores each::

    signoff sim crossings/karbiquad.toml vdba offstate edges trim model -j 2 --corner NAME

The seven crossings took 39 min of wall time on 8 cores. Every bench but the model ran at every
crossing and no simulation failed. The model bench ran past its 20 minutes at ss_rc_low_cold,
ff_rc_high_cold and ff_rc_high_hot, with eight ngspice runs sharing the cores. Run again alone
(``signoff sim crossings/karbiquad.toml model -j 1 --corner NAME``, three at a time), it
finished at ss_rc_low_cold (0.72 %) and ff_rc_high_hot (0.58 %), and ran past 20 minutes again
at ff_rc_high_cold, where the z sweeps of the vdba benches also needed far more Newton
iterations (design notes, "Slow z sweeps"). At the six crossings where it finished, the model
agrees with the transistors on f0 within 0.72 %. ff_rc_high_cold has no model figure.

Trim
----

================  ====  =========  =====  ========  ===========  ======  ======  ===========  ============
crossing          code  f0 (kHz)   Q      IDD (uA)  noise        THD     PSRR    f0 code 0    f0 code 15
                                                    (uVrms)      (dBc)   (dB)    (kHz)        (kHz)
================  ====  =========  =====  ========  ===========  ======  ======  ===========  ============
ss_cold_vdd_high  5     996.8      2.005  12.48     139.0        -55.3   47.2    700.7        1552.1
ss_hot            7     986.4      1.972  16.16     166.7        -58.8   50.4    624.3        1374.5
ff_hot_vdd_low    10    981.8      1.988  14.45     167.6        -57.2   53.2    533.7        1195.6
ss_rc_low_cold    2     987.2      1.921  13.43     141.4        -54.0   41.5    842.5        1870.0
ss_rc_low_hot     3     1032.2     1.915  17.69     170.6        -57.3   44.6    827.1        1796.2
ff_rc_high_cold   14    1012.5     2.124  10.72     139.0        -51.9   51.0    459.2        1050.7
ff_rc_high_hot    14    982.8      2.071  14.05     165.3        -56.0   50.8    452.0        1018.6
================  ====  =========  =====  ========  ===========  ======  ======  ===========  ============

Every crossing trims into the f0 window with Q inside 1.92 to 2.12, and the supply rejection at
f0 is 41.5 dB or more. The trim range is used from code 2 to code 14. At ss_rc_low_hot the best
code leaves 1032.2 kHz, 0.8 % inside the window, because the pins' steps are largest at the low
codes; the loop's code, in quarter steps, takes that up (signoff/yield.toml).

VDBA
----

================  ===============  =========  =========  ===========  ===========
crossing          peaking, both    gm1 (uS)   gm2 (uS)   VDBA1 lag    VDBA2 lag
                  VDBAs (dB)                             (degrees)    (degrees)
================  ===============  =========  =========  ===========  ===========
ss_cold_vdd_high  0.0045           34.36      13.54      2.90         4.01
ss_hot            0.0053           30.03      12.20      3.04         4.18
ff_hot_vdd_low    0.0056           25.95      10.73      3.28         4.48
ss_rc_low_cold    0.0041           36.60      14.66      2.77         3.76
ss_rc_low_hot     0.0044           35.12      14.17      2.73         3.73
ff_rc_high_cold   0.0060           25.79      10.29      3.54         4.90
ff_rc_high_hot    0.0061           24.90      10.09      3.45         4.79
================  ===============  =========  =========  ===========  ===========

Neither VDBA peaks at any crossing. The lag of each VDBA spreads by about 1.2 degrees over the
crossings, and Q follows it.

Off state
---------

================  ================  ==================  =======
crossing          whole filter      VDBAs, inputs       row
                  (nA)              swept, worst (nA)
================  ================  ==================  =======
ss_cold_vdd_high  0.411             0.109               met
ss_hot            0.587             0.197               met
ff_hot_vdd_low    0.730             0.249               met
ss_rc_low_cold    0.294             0.083               met
ss_rc_low_hot     0.587             0.197               met
ff_rc_high_cold   0.404             0.111               met
ff_rc_high_hot    0.862             0.280               met
================  ================  ==================  =======

Edges
-----

================  ==========  ==========  =======  ============  ==============
crossing          after ramp  after dip   started  core after    start-up pull
                  (us)        (us)                 start (mV)    after start (fA)
================  ==========  ==========  =======  ============  ==============
ss_cold_vdd_high  0           0.69        both     81.5          0.38
ss_hot            0           3.38        both     107.2         427
ff_hot_vdd_low    0           3.05        both     96.3          1195
ss_rc_low_cold    0           3.33        both     81.1          0.35
ss_rc_low_hot     0           3.20        both     108.6         425
ff_rc_high_cold   0           1.18        both     71.4          1.7
ff_rc_high_hot    0           0.90        both     97.2          1272
================  ==========  ==========  =======  ============  ==============

The core starts during the 10 ms ramp and comes back within 3.4 us of the end of the dip at
every crossing. The current left in the start-up pull device rises to about 1.3 pA at 85 C on
ff, which is leakage of the pull device and below 1e-5 of the core current.

Rows
----

Every row of the sign-off configuration whose bench ran was judged at every crossing. With
``--corner`` a crossing takes the place of each row's own corners, so the rows that the
specification sets at typical only (supply current and the two tuning rows) are judged here too.

- f0 at the best code, Q at the trimmed code, output noise, THD, supply current (30 uA), VDBA
  stability, DC supply current with en low, both supply-edge rows and supply rejection are met
  at every crossing. model_f0 is met at the six crossings where the model bench finished.
- The stretch supply current row (15 uA) is missed at ss_hot (16.16 uA) and ss_rc_low_hot
  (17.69 uA), where the bias runs its largest currents; it was met at every crossing before the
  repairs added 1.8 uA at tt.
- The stretch tuning rows, which the specification sets at typical, are missed where the RC
  spread moves the span as expected. Code 0 stays above 750 kHz at ss_rc_low_cold (842.5 kHz)
  and ss_rc_low_hot (827.1 kHz). Code 15 stays below 1350 kHz at ff_hot_vdd_low (1195.6 kHz),
  ff_rc_high_cold (1050.7 kHz) and ff_rc_high_hot (1018.6 kHz). These do not count against the
  crossings.

The record of the run before the repairs (commit 28b89e6, the same benches without the model)
is in the repository's history.

Calibration oscillator
----------------------

How fast the biquad grows in osc mode, and so how the amplitude loop starts, depends on the
process against the passives, on the supply and on the temperature together. ``make
osc-crossings`` runs the osc bench at loop codes 0, 64 and 127, 100 us each after osc rises,
at every combination of ss, tt and ff with res and cap low and high, 1.62, 1.8 and 1.98 V,
and -20, 27 and 85 C: 54 runs of ``crossings/osc.toml`` (the corners give the process and
passives, and the target's ``--at`` the supply and temperature). Its rows hold w1's settled
amplitude at 50 mV, the start within the 30 us before the calibration's first window, and one
cmp edge a cycle.

The record below is from that target on 2026-12-26, five runs at a time beside other runs
(99 minutes of wall time, 5.8 to 12.4 minutes a run), on the cells of commit 686f410, which
lack only the idle pull-up on the anti-windup's source node (off while osc is high). 52 runs
read the last 15 us of each code; at ff with res and cap high and 1.62 V (-20 and 27 C) code 0
runs at 391 to 392 kHz, 15 us held fewer than five cycles and the bench stopped while w1
oscillated at 20 mV, so those two ran again over the last 30 us, which the target now uses.
Each line gives the range over the nine supplies and temperatures and the three codes:

===========  ==============  =====================  ===========  =============  ============
corner       settled w1      largest cycle of w1    start (us)   calibration-   cmp edges a
             peak (mV)       after osc rises (mV)                only (uA)      cycle
===========  ==============  =====================  ===========  =============  ============
ss_rc_low    22.6 to 28.7    32.5 to 56.1           5.5 to 10.6  4.22 to 5.74   1
ss_rc_high   21.8 to 27.0    23.3 to 27.0           10.9 to 13.2 3.07 to 4.20   1
tt_rc_low    23.7 to 29.9    32.0 to 49.9           5.4 to 9.9   3.71 to 5.33   1
tt_rc_high   22.8 to 28.0    22.8 to 28.0           11.7 to 14.2 2.72 to 3.92   1
ff_rc_low    24.8 to 31.3    30.3 to 47.8           5.9 to 10.6  3.29 to 5.02   1
ff_rc_high   23.8 to 29.0    24.0 to 29.1           14.3 to 17.4 2.41 to 3.73   1
===========  ==============  =====================  ===========  =============  ============

Every oscillation settles at 21.8 to 31.3 mV peak at w1 and starts within 17.4 us, and every
row of the configuration is met in all 54 runs. The largest cycle anywhere, 56.1 mV, is at
code 127 with res and cap low (ss, -20 C, 1.62 V), where the biquad grows by itself while the
preset holds ctl at the balance; the loop brings it down within 5 us of the preset's end. The
limit cycle of the design notes ("Limit cycle after a late start") swings w1 by 290 mV. The
frequency after the design ratio errs by -2.28 to +1.61 % over the grid, the worst at code 0
with res and cap low, as at the sign-off corners (osc_frequency, pending).

Schematic run before the layout
-------------------------------

The first crossings run, on 2026-12-24 from commit 7d523b0, simulated every block from its
schematic. The kbq_vdba1 schematic had lost its 2 fF wire loads when it was handed over to
layout. That run found VDBA1 peaking by 1.275 dB at 63 MHz at ff_rc_high_cold, 0.275 dB over the
1.0 dB stability row. Its trimmed Q was 0.04 to 0.05 lower and its f0 0.3 to 0.5 % higher than
in the table above at every crossing.
The peak came from the DFVF loop of VDBA1, which is least damped with fast devices, low
temperature and the low bias current of high resistance:

====================================  ===============
case (vdba bench, VDBA1 schematic)    VDBA1 peaking
====================================  ===============
ff, res and cap high, 1.98 V, -20 C   1.275 dB at 63 MHz
ff, res and cap high, 1.62 V, -20 C   1.156 dB at 56 MHz
ff, typical passives, 1.98 V, -20 C   0.918 dB at 67 MHz
ff, res and cap low, 1.98 V, -20 C    0.489 dB at 75 MHz
tt, res and cap high, 1.98 V, -20 C   0.533 dB at 60 MHz
ff, res and cap high, 1.98 V, 27 C    0.377 dB at 60 MHz
====================================  ===============

In a copy of the deck, 2 fF from each DFVF control node of VDBA1 to vss removed the peak. The
drawn cell carries about 7 fF on each control node, and the crossing is now a corner of
``signoff/kbq_vdba1.toml``, where the stability row judges the extracted cell in every CI run
(0.002 dB). The design notes keep the case.
