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

We ran it on 2026-12-24 from commit 7d523b0, on the schematics of every block and the top level
(VDBA1 has no layout yet). Note that the kbq_vdba1 schematic carries no wire loads since it was
handed over to layout, while every other block keeps 2 fF on each internal net. The whole run of
28 bench runs took 7 min 29 s of wall time on 8 cores (19 min 40 s of CPU time). Every bench ran
at every crossing and no simulation failed.

Trim
----

================  ====  =========  =====  ========  ===========  ======  ===========  ============
crossing          code  f0 (kHz)   Q      IDD (uA)  noise        THD     f0 code 0    f0 code 15
                                                    (uVrms)      (dBc)   (kHz)        (kHz)
================  ====  =========  =====  ========  ===========  ======  ===========  ============
ss_cold_vdd_high  5     1010.3     1.923  10.80     151.3        -54.7   713.0        1564.7
ss_hot            7     990.7      2.023  13.73     188.2        -50.0   642.2        1366.4
ff_hot_vdd_low    10    989.7      2.015  12.46     186.6        -52.7   550.1        1199.8
ss_rc_low_cold    2     991.0      1.881  11.32     155.2        -48.7   848.5        1856.6
ss_rc_low_hot     2     979.3      1.931  14.43     191.7        -46.4   848.3        1779.6
ff_rc_high_cold   13    994.6      2.003  9.40      149.2        -48.1   475.1        1070.5
ff_rc_high_hot    14    999.3      2.024  12.40     181.5        -56.5   465.4        1035.8
================  ====  =========  =====  ========  ===========  ======  ===========  ============

Every crossing trims into the f0 window with Q inside 1.88 to 2.03. The trim range is used from
code 2 to code 14. At ff_rc_high_hot one code is left above the best, and code 15 reaches
1035.8 kHz, which is 7.3 % above the 960 kHz edge of the window. Any capacitance that the
extracted layout adds to the filter eats into this margin.

VDBA
----

================  ===============  ===============  =========  =========  ===========  ===========
crossing          VDBA1 peaking    VDBA2 peaking    gm1 (uS)   gm2 (uS)   VDBA1 lag    VDBA2 lag
                  (dB)             (dB)                                   (degrees)    (degrees)
================  ===============  ===============  =========  =========  ===========  ===========
ss_cold_vdd_high  0.0007           0.0014           34.32      13.55      2.65         3.67
ss_hot            0.0009           0.0019           30.12      12.12      3.47         4.54
ff_hot_vdd_low    0.0009           0.0018           26.00      10.73      3.60         4.73
ss_rc_low_cold    0.0006           0.0014           36.63      14.36      2.75         3.67
ss_rc_low_hot     0.0008           0.0016           35.23      14.04      3.17         4.12
ff_rc_high_cold   **1.275**        0.0017           25.70      10.39      3.16         4.40
ff_rc_high_hot    0.0010           0.0019           24.92      10.26      3.33         4.58
================  ===============  ===============  =========  =========  ===========  ===========

VDBA1 misses the VDBA stability row at ff_rc_high_cold. Its transconductance peaks by 1.275 dB at
63 MHz, which is 0.275 dB over the 1.0 dB limit. The peak comes from the DFVF loop of VDBA1 and
grows with fast devices, low temperature and high resistance (low bias current). VDBA2 shows no
peak at any crossing. We reran the vdba bench at nearby cases to see how far the peak reaches:

====================================  ===============
case                                  VDBA1 peaking
====================================  ===============
ff, res and cap high, 1.98 V, -20 C   1.275 dB at 63 MHz
ff, res and cap high, 1.62 V, -20 C   1.156 dB at 56 MHz
ff, typical passives, 1.98 V, -20 C   0.918 dB at 67 MHz
ff, res and cap low, 1.98 V, -20 C    0.489 dB at 75 MHz
tt, res and cap high, 1.98 V, -20 C   0.533 dB at 60 MHz
ff, res and cap high, 1.98 V, 27 C    0.377 dB at 60 MHz
ff_hot (sign-off corner)              0.001 dB, no peak
====================================  ===============

In a copy of the ff_rc_high_cold deck, 2 fF from each DFVF control node of VDBA1 to vss (the wire
load that VDBA2 still carries) removes the peak (0.0008 dB) and adds 0.11 degree of lag at 1 MHz.
No cell was changed for this note, so the row stands missed.

Off state
---------

================  ================  ==================  =======
crossing          whole filter      VDBAs, inputs       row
                  (nA)              swept, worst (nA)
================  ================  ==================  =======
ss_cold_vdd_high  0.104             0.253               met
ss_hot            0.188             0.402               met
ff_hot_vdd_low    0.239             0.514               met
ss_rc_low_cold    0.079             0.191               met
ss_rc_low_hot     0.188             0.402               met
ff_rc_high_cold   0.106             0.254               met
ff_rc_high_hot    0.269             0.596               met
================  ================  ==================  =======

Edges
-----

================  ==========  ==========  =======  ============  ============  ==============
crossing          after ramp  after dip   started  core after    core after    start-up pull
                  (us)        (us)                 ramp (mV)     dip (mV)      after start (fA)
================  ==========  ==========  =======  ============  ============  ==============
ss_cold_vdd_high  0           1.64        both     81.5          81.5          0.38
ss_hot            0           2.16        both     107.2         107.2         427
ff_hot_vdd_low    0           2.13        both     96.3          96.3          1195
ss_rc_low_cold    0           1.80        both     81.1          81.1          0.35
ss_rc_low_hot     0           1.87        both     108.6         108.6         425
ff_rc_high_cold   0           2.02        both     71.4          71.4          1.7
ff_rc_high_hot    0           1.78        both     97.2          97.2          1272
================  ==========  ==========  =======  ============  ============  ==============

The core starts during the 10 ms ramp and comes back within 2.2 us of the end of the dip at
every crossing. The edges bench has no row of its own yet. The current left in the start-up pull
device rises to about 1.3 pA at 85 C on ff, which is leakage of the pull device.

Rows
----

Every row of the sign-off configuration whose bench ran was judged at every crossing. With
``--corner`` a crossing takes the place of each row's own corners, so the rows that the
specification sets at typical only (supply current and the two tuning rows) are judged here too.

- f0 at the best code, Q at the trimmed code, output noise, THD, supply current (30 uA) and DC
  supply current with en low are met at every crossing.
- The VDBA stability row is missed at ff_rc_high_cold by 0.275 dB (1.275 dB against at most
  1.0 dB) and met at the other six.
- The stretch supply current row (15 uA) is met at every crossing, with 14.43 uA at
  ss_rc_low_hot the highest.
- The stretch tuning rows, which the specification sets at typical, are missed where the RC
  spread moves the span as expected. Code 0 stays above 750 kHz at ss_rc_low_cold (848.5 kHz)
  and ss_rc_low_hot (848.3 kHz). Code 15 stays below 1350 kHz at ff_hot_vdd_low (1199.8 kHz),
  ff_rc_high_cold (1070.5 kHz) and ff_rc_high_hot (1035.8 kHz). These do not count against the
  crossings.
