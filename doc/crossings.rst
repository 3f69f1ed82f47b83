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

The record below is from ``make crossings`` on 2026-12-25, from commit 28b89e6, with kbq_vdba1
simulated from its extracted layout and every other block from its schematic. The 28 bench
runs took 6 min 9 s of wall time on 8 cores (19 min 22 s of CPU time). Every bench ran at every
crossing, no simulation failed and the target exited 0.

Trim
----

================  ====  =========  =====  ========  ===========  ======  ===========  ============
crossing          code  f0 (kHz)   Q      IDD (uA)  noise        THD     f0 code 0    f0 code 15
                                                    (uVrms)      (dBc)   (kHz)        (kHz)
================  ====  =========  =====  ========  ===========  ======  ===========  ============
ss_cold_vdd_high  5     1006.8     1.961  10.80     152.6        -54.7   710.3        1558.9
ss_hot            7     986.8      2.068  13.72     190.1        -50.0   639.7        1361.1
ff_hot_vdd_low    10    985.9      2.054  12.46     188.6        -52.7   547.6        1195.0
ss_rc_low_cold    2     986.5      1.921  11.32     156.5        -48.5   844.6        1849.8
ss_rc_low_hot     2     974.9      1.972  14.43     193.6        -46.3   844.2        1771.5
ff_rc_high_cold   13    991.1      2.048  9.40      150.6        -48.0   473.4        1066.6
ff_rc_high_hot    14    996.5      2.063  12.40     183.5        -56.5   463.8        1032.4
================  ====  =========  =====  ========  ===========  ======  ===========  ============

Every crossing trims into the f0 window with Q inside 1.92 to 2.07. The trim range is used from
code 2 to code 14. At ff_rc_high_hot one code is left above the best, and code 15 reaches
1032.4 kHz, which is 7.5 % above the 960 kHz edge of the window.

VDBA
----

================  ===============  =========  =========  ===========  ===========
crossing          peaking, both    gm1 (uS)   gm2 (uS)   VDBA1 lag    VDBA2 lag
                  VDBAs (dB)                             (degrees)    (degrees)
================  ===============  =========  =========  ===========  ===========
ss_cold_vdd_high  0.0015           34.30      13.55      3.13         3.70
ss_hot            0.0021           30.11      12.12      3.97         4.57
ff_hot_vdd_low    0.0021           26.00      10.73      4.14         4.76
ss_rc_low_cold    0.0015           36.62      14.36      3.21         3.70
ss_rc_low_hot     0.0017           35.22      14.04      3.63         4.14
ff_rc_high_cold   0.0019           25.69      10.39      3.73         4.43
ff_rc_high_hot    0.0021           24.91      10.26      3.90         4.61
================  ===============  =========  =========  ===========  ===========

Neither VDBA peaks at any crossing. The lag of each VDBA spreads by about 1 degree over the
crossings, which the plan allows, and Q follows it.

Off state
---------

================  ================  ==================  =======
crossing          whole filter      VDBAs, inputs       row
                  (nA)              swept, worst (nA)
================  ================  ==================  =======
ss_cold_vdd_high  0.106             0.256               met
ss_hot            0.187             0.400               met
ff_hot_vdd_low    0.238             0.512               met
ss_rc_low_cold    0.081             0.193               met
ss_rc_low_hot     0.187             0.400               met
ff_rc_high_cold   0.108             0.257               met
ff_rc_high_hot    0.269             0.595               met
================  ================  ==================  =======

Edges
-----

================  ==========  ==========  =======  ============  ==============
crossing          after ramp  after dip   started  core after    start-up pull
                  (us)        (us)                 start (mV)    after start (fA)
================  ==========  ==========  =======  ============  ==============
ss_cold_vdd_high  0           1.63        both     81.5          0.38
ss_hot            0           2.13        both     107.2         427
ff_hot_vdd_low    0           2.12        both     96.3          1195
ss_rc_low_cold    0           1.80        both     81.1          0.35
ss_rc_low_hot     0           1.87        both     108.6         425
ff_rc_high_cold   0           1.93        both     71.4          1.7
ff_rc_high_hot    0           1.85        both     97.2          1272
================  ==========  ==========  =======  ============  ==============

The core starts during the 10 ms ramp and comes back within 2.2 us of the end of the dip at
every crossing. The current left in the start-up pull device rises to about 1.3 pA at 85 C on
ff, which is leakage of the pull device and below 1e-5 of the core current.

Rows
----

Every row of the sign-off configuration whose bench ran was judged at every crossing. With
``--corner`` a crossing takes the place of each row's own corners, so the rows that the
specification sets at typical only (supply current and the two tuning rows) are judged here too.

- f0 at the best code, Q at the trimmed code, output noise, THD, supply current (30 uA), VDBA
  stability, DC supply current with en low and both supply-edge rows are met at every crossing.
- The stretch supply current row (15 uA) is met at every crossing, with 14.43 uA at
  ss_rc_low_hot the highest.
- The stretch tuning rows, which the specification sets at typical, are missed where the RC
  spread moves the span as expected. Code 0 stays above 750 kHz at ss_rc_low_cold (844.6 kHz)
  and ss_rc_low_hot (844.2 kHz). Code 15 stays below 1350 kHz at ff_hot_vdd_low (1195.0 kHz),
  ff_rc_high_cold (1066.6 kHz) and ff_rc_high_hot (1032.4 kHz). These do not count against the
  crossings.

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
