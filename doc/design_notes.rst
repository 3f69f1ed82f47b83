Design notes
============

Failures met while the first cut was brought up, each with its cause and its fix. Figures
name the run that showed them.

Q of 2.65 with the planned R
----------------------------

With R = 700 kOhm the biquad of the two VDBAs gave Q = 2.65 and f0 = 954 kHz at tt (AC run of the
two VDBA cells in the filter, ideal R and C, during the VDBA bring-up). The VDBAs lag by 2.6 and
4.0 degrees at 1 MHz (transconductor plus follower), and each degree raises Q by about 4.3 %,
somewhat more than the 3.5 % of the hand estimate. We set R to 224 kOhm, which centres Q at tt
with the measured lag. The product x = b gm2 R drops from 7 to about 2.2, so the
vrz error now offsets VDBA2 by about half of itself. R is drawn at the width of Rb so that
gm2 R follows the bias over corners. The trim bench gives Q = 1.87 to 2.05 over the three
corners (sign-off run of 2026-12-24).

f0 low at code 8
----------------

The first whole-filter trim run at tt put code 8 at 933 kHz and code 15 at 1243 kHz. The
transconductances came out 1.4 % and 3 % under target at the design currents, and the lag and
the source resistance pull f0 down a little more. We scaled C1 and C2 down by 9.5 % (1.46 pF
and 3.65 pF), which keeps r = 2.5 and leaves Q alone. Code 8 is now at 1020 kHz and the span at
tt is 611 to 1358 kHz (make demo, tt). The integrated noise rose by about 4 %.

Slow vref with a 10 pF bypass
-----------------------------

A 10 pF bypass on the 0.5 uA divider needed 14 us at tt and 18 us at ss_cold to settle to 1 %
after the supply ramp (bias bench of the block bring-up). We use 4.6 pF, which settles in 7.4 us
at ss_cold and still puts the noise corner of the divider near 90 kHz, well below the 0.5 MHz
band edge.

Leakage of the enable switches at ff_hot
----------------------------------------

With minimum-length switches the bias block drew 26 nA with en low at ff_hot. The pull-up,
pull-down and divider switches are now 0.5 to 1 um long, and the block draws 0.18 nA there.

DAC fractions from scaled devices
---------------------------------

Current sources of other widths and lengths than the pbias unit (pfet w=1 l=4) fall in other
model bins and moved 10 to 30 % against pbias over the corners. Every DAC source is therefore a
copy of the unit, and fractions of a unit are series stacks of units. A five-high stack runs 1 to
7 % above a fifth of a unit, so the ib1 to ib2 ratio is 2.41 to 2.49 instead of 2.5. This shifts
gm2 by at most 3.5 % and is inside the Q window.

Dead bias reported as an error
------------------------------

The first start-up bench stopped with an error when the core never started. A planted start-up
fault then showed up as a crash, not as a failing row. The bench now reports a core that ends
below half its design value as settling at the end of its window, which fails the start-up
rows, and prints started = 0.

Supply current with en low
--------------------------

With en held low the first cut still drew 0.44 uA at tt and 1.6 uA at ff_hot (operating point of
the whole filter with en low). The VDBA sinks stop with ib, the DFVF control node floats low, the
flipped device turns on, and current flows through the output devices into the NMOS mirror. The
bias block alone draws 0.18 nA. Each VDBA now has an en input and a pfet switch in series with
each flipped device, on enb from a local inverter. A pull-up on the control node was tried in
review and rejected, because it feeds the same path through the input device. The offstate
bench now reads 0.24 nA at tt and 0.60 nA at ff_hot, and the trim figures moved by less than
0.2 % (signoff sim, offstate and trim at the three corners).

Start-up without a static branch
--------------------------------

The start-up node of the bias is dynamic. It is set high while en is low and is coupled up by
the supply through its 50 fF capacitor, and the running core discharges it. The first cut
claimed a restart only for supply ramps of up to 1 ms, without a run behind the limit. The
edges bench (``signoff sim signoff/karbiquad.toml edges`` at tt, ss_cold and ff_hot, and by
hand with ``--at``) shows that with en tied to the supply the core starts during 1, 10 and
100 ms ramps and has settled before the ramp ends. The start node follows the supply to 0.75
to 0.9 of it, and at ff_hot with a 100 ms ramp the core comes up on leakage alone. After
200 us dips of vdd to 0, 0.4 and 0.7 V with en held high, the core is back within 3 us of the
supply's return at every corner (0.9 to 3.0 us), and dips with 100 us and 1 ms edges pass too,
because the returning supply lifts the start node again. The 10 ms ramp and the 0.4 V dip are
rows at every corner (startup_slow_ramp, startup_dip). After start the branch carries 0.35 fA
at ss_cold, 30 fA at tt and 1.3 pA at ff_hot, about 2e-6 of the core current at worst, so no
static branch was added.

One case is still not covered. A core forced off while the supply and en both stay high
(nbias and pbias held at their rails for 10 us in a hand-edited copy of the edges deck) stayed
off for the next 2 ms at all three corners. Such a collapse needs an upset of the core nodes
themselves, because a supply dip, the usual cause, restarts the core as shown above. In a
duty-cycled receiver en rises every cycle, which bounds the case to one cycle.

Supply current in transient runs
--------------------------------

The supply current read from a transient rings by several tenths of a microampere with long
time steps, because of the large capacitors on and near the supply. The trim bench takes the
idle current as the mean over 5 us with steps of at most 20 ns, and it agrees with the operating
point within 0.2 % at tt (11.68 against 11.69 uA at code 8).

DFVF loop of VDBA1 without wire loads
-------------------------------------

When kbq_vdba1 went to layout its schematic lost the 2 fF wire load on each internal net. The
crossings run on that schematic (``make crossings`` on 2026-12-24, doc/crossings.rst) found
the VDBA1 transconductance peaking by 1.275 dB at 63 MHz at ff with res and cap high, 1.98 V
and -20 C, against the 1.0 dB limit. The DFVF loop is fastest with fast devices and cold, and
least damped at the low bias current of high resistance. A copy of the deck with 2 fF from each
control node to vss removed the peak. The drawn cell puts about 7 fF on each control node, and
its extraction peaks by 0.002 dB at that crossing (``signoff sim signoff/kbq_vdba1.toml vdba1
--corner ff_rc_high_cold``). We keep the crossing as a fourth corner of the kbq_vdba1
configuration, where the stability row judges the extraction in every CI run.

Control and mirror capacitance of the first layout
--------------------------------------------------

The first layout of kbq_vdba1 ran each quad row into long buses with their connections at the
sides of the array. That put 14 to 17 fF on the control and mirror nodes and added 1.33 degrees
of lag at 1 MHz over the schematic, which would raise Q by about 5 %. The nets now leave each
row on short met2 tracks into met3 trunks over the middle of the array, ordered so that
control1 is never next to control2 or mirror, whose coupling costs the most phase (0.10 and
0.08 degree per fF, against 0.025 degree per fF to ground). The drawn cell has 7.1 fF on each
control node and 11.9 fF on mirror, and lags by 3.36 degrees at tt against 2.84 for the
schematic without wire loads (vdba1 bench, extracted and ``--schematic``).

Model Q 6 % high with parameters read at 1 MHz
----------------------------------------------

The first cut of the model held the blocks with both w nodes at vref, read every block
parameter at 1 MHz, took each transconductance over the test source's voltage, and put R and
the vrz node into one conductance and capacitance. At tt it put f0 of code 0 2.2 % above the
transistors and Q of code 8 at 2.12 against 2.00; at ss with 85 C and 1.62 V, f0 of code 0 was
3.1 % low (``signoff sim`` of the model bench at tt and at that crossing, bring-up runs of
2026-12-25). Each cause was found by putting one measured entry of the blocks' two-port, z
currents against z voltages, in place of the model's:

- The filter does not hold its w nodes at vref. VDBA1 nulls its own z current, and VDBA2
  carries R's DC current, because vrz sits above z2 by the replica's error: 54 nA at tt and
  179 nA at ss, 85 C, 1.62 V, where VDBA2's inputs then sit apart and its gm and lag move. The
  bench now holds z1 and z2 at the levels of the whole filter's own operating point at each
  code, which its search run echoes.
- The test source in series with an input also feeds that input's gate current, which moves
  the w node behind it by about 1 % in quadrature. Each transconductance is now taken over the
  voltage that reaches its gate.
- R runs to vrz, whose replica and 2.1 pF bypass make a pole near 150 kHz. Read at one
  frequency it looked like 258 kOhm with 200 fF. The bench now reads R and the vrz admittance
  apart (224 kOhm, 1.93 uS and 2.09 pF at tt), and the model puts them in series.
- A follower passes its z through its gate-source capacitance as well, so its gain falls more
  slowly than one pole with its lag would say. Each follower and the driver are now a zero
  and a pole, through their gain at 100 kHz and at f0.
- The lags grow with frequency, and f0 spans 0.45 to 1.65 MHz over the codes and corners. The
  bench reads every parameter at the f0 that the model predicts, in four passes.

The model's f0 is the geometric centre of its 3 dB points and its Q is f0 over their spacing;
the dominant pair of natural frequencies is printed beside them. With the five changes the
model is within 0.67 % of the transistors on f0 over all codes at the three corners,
within 0.87 % on Q and 0.03 dB on gain (CI run on a fresh clone of commit 2248a16, 2026-12-25), and within 0.60 % on f0 at the
seven crossings (make records of 2026-12-25 on the same commit).

Second harmonic from the DC that VDBA2 carries
----------------------------------------------

Before the bench held the blocks at the filter's operating point, the model put THD at -63.4
dBc at tt against -55.1 dBc from the trim bench. Its third harmonic agreed (-65.9 against
-66.2 dBc at out, in a transient of the filter at code 8 with probes at every node, by hand),
its second did not (-67.0 against -55.5 dBc). A sense source in series with VDBA2's z showed
0.53 nA of second harmonic in 150 nA there, which VDBA2 driven alone at balanced levels does
not make. The cause is the DC current of R above: carrying it, VDBA2's inputs sit apart and
its transfer gains a second-order term. Held at the filter's levels, the model gives
-54.8 dBc of second harmonic at tt, and THD of -54.5 dBc against -55.1 dBc from the
trim bench (CI run on a fresh clone of commit 2248a16, 2026-12-25). The second harmonic grows where the replica's error grows: the crossing
at ss, 85 C, 1.62 V reaches -50.0 dBc on the transistors (doc/crossings.rst), still 15 dB
inside the specification's -35 dBc. A closer vrz replica would buy linearity there; the
circuit stays as it is because every row holds.

Loop code bits and their load on pbias
--------------------------------------

kbq_dac now takes a loop code L of 0 to 127 (12 + L/4 LSB) beside the pins' code, chosen by
loop_select through static CMOS gates (an and-or-invert gate for each bit that both share, a
nand for each loop only bit). The dac bench (benches/dac.sp, 128 loop codes and 16 pin codes
into copies of the VDBAs' ib diodes) gives loop code 127 at 43.8 LSB on ib1 and 44.7 to 45.0
LSB on ib2, a worst step of 2.20 to 2.22 % on ib1 and 2.25 to 2.27 % on ib2, every step
positive (at least 0.18 LSB, at the carry into the coarse bit), and pin code c equal to loop
code 4c within 3.3 ppm at tt, ff_hot and ss_cold. The fine stacks run above their fraction
(the quarter at 0.267 LSB on ib1 and 0.272 LSB on ib2 at tt), as the five-high stack does.

The pin codes keep their currents exactly, but the loop only sources add 130 unit gates on
pbias, on or off. That load alone moves the trim bench at the same code: at tt f0 by +0.05 %,
Q by +0.14 %, output noise by -0.33 %, THD from -55.1 to -54.7 dBc and PSRR from 17.7 to 17.1
dB. With the new sources' gates tied to vdd by hand (one AC run at code 8), f0 and Q return
to the old 1016.58 kHz and 1.9971. The bias also settles later after en rises (3.4 us against 1.9 us at tt, 3.7 us
at ss_cold). Gating the loop only sources' gates off pbias while loop_select is low would
remove the load at the pin codes, but switching 130 gates from vdd onto pbias would then pull
the core far off its level at every loop_select edge, so the load stays.

f0 spread under mismatch
------------------------

The qspread bench put f0 at code 8 between 899 and 1114 kHz over its 30 mismatch samples at tt,
a sigma of 60.2 kHz or 6.01 % of the mean (``signoff sim signoff/karbiquad.toml qspread
--corner tt -j 2``, 2026-12-25 03:39 UTC, commit ea44809). The target is at most 3 %, and
the row f0_mismatch now prints that figure in every sign-off run.

We found the contributors from the kit's mismatch model, which is a Vt shift per MOS device,
a sheet resistance error per poly resistor and an area error per MIM capacitor. One ngspice
start at tt without mismatch, on the schematics of all five blocks, gave each device in turn
its one-sigma delvto on top of its nominal value, ran op and AC at code 8, fitted f0 with
``fit_bandpass`` and restored the device. R, Rb, C1 and C2 got their one-sigma
values the same way. The sigma of f0 is the root sum of squares of the shifts, and a group's
share is its part of that sum. The deck and its script are scratch files under build/ and
were run by hand on 2026-12-25.

The shares before and after the resizing, in percent of the variance and in kHz of sigma:

===========================  ==========  ==========  =========  =========
group                        before (%)  before kHz  after (%)  after kHz
===========================  ==========  ==========  =========  =========
VDBA2 input quad             24.3        36.8        39.7       37.4
VDBA2 ib diode and sinks     19.4        32.8        5.9        14.4
VDBA2 lower mirror devices   14.0        27.9        3.1        10.5
bias core                    21.9        34.9        18.5       25.5
DAC ib2 sources              1.3         8.5         2.1        8.7
DAC ib1 sources              1.1         7.7         1.7        7.8
VDBA1 input quad             7.4         20.3        11.8       20.4
VDBA1 ib diode and sinks     6.1         18.4        9.7        18.5
VDBA1 lower mirror devices   4.5         15.8        7.2        15.9
all others                   0.2         3.0         0.1        2.2
total                        100         74.6        100        59.3
===========================  ==========  ==========  =========  =========

The sum (74.6 kHz, 7.3 %) is 24 % above the 30-sample sigma. The sum is taken on the schematic
of VDBA1 and the samples on its extraction, and a sigma from 30 samples is itself uncertain by
about 13 %. The suspected VDBA2 diode and sinks were a fifth of the variance, not the whole of
it. Every VDBA group acts through the same path: the DC current that each DFVF cell and the
mirror deliver at z sets where the input devices settle, and gm follows their current. In the
bias core the pbias diode dominates (14.6 kHz per unit), because every DAC source copies it.

We changed three groups:

- VDBA2's ib diode and sinks from w=0.8 l=2 to w=1.6 l=4, and the two lower mirror devices
  from w=0.42 l=1 to w=0.84 l=2. Both keep their current density at four times the area.
  The larger junctions and gates add 0.4 degree of lag to VDBA2 at 1 MHz (4.48 against 4.10
  degrees at tt, 4.94 against 4.53 at ss_cold, vdba bench), and gm peaking stays below
  0.01 dB at the three corners. Q at the trimmed code is 2.00 at tt and 2.08 at ss_cold, as
  before. VDBA1 lags less with the new bias core (3.34 against 3.52 degrees at tt), which
  takes up most of VDBA2's added lag.
- The bias core at twice the units (ten diodes on each side, sixteen K devices) with Rb as two
  of the old resistors in parallel. Every unit keeps its 100 nA and pbias and nbias keep their
  levels, so the DAC and the followers see the same bias. The supply current at tt rises from
  11.68 to 12.68 uA.

We also tried the VDBA2 quad at larger area. At w=2 l=2 the DFVF loop peaks by 10.9 dB in the
vdba bench at tt. At w=1.4 l=1.4 it stays flat, but VDBA2 lags a further 0.45 degree, and
one of the 30 samples reached Q = 2.33, outside the Q window. The quad is therefore unchanged
and is now the largest share.

After the change the qspread bench gives f0 from 929 to 1116 kHz, a sigma of 42.4 kHz or
4.20 % of the mean (same command, 2026-12-25 04:22 UTC, commit ff60255), and Q from 1.85 to
2.27. The sum of shares gives 59.3 kHz (5.8 %). The target of 3 % is not met. VDBA1, which is
drawn and was not changed, gives 31.6 kHz (3.1 %) in the sum by itself, and the VDBA2 quad
another 37.4 kHz. Meeting 3 % needs VDBA1's sinks, mirror and quad redrawn at larger area, and
a VDBA2 quad whose DFVF loop stays stable at twice the area. The row f0_mismatch stands on the
pending list until then. With the final cells, whose vref comes from the bias (see "Supply
rejection"), the sign-off run gives 5.10 %; the cause of the rise from 4.20 % was not isolated.
The loop's code, whose steps are a quarter of the pins' LSB, still trims every one of 30 samples
at both ends of the range into 990 to 1010 kHz (signoff/yield.toml).

The figures before the change come from ``signoff sim signoff/karbiquad.toml vdba trim --corner
tt,ss_cold -j 2`` on commit ea44809 and those after from ``signoff sim signoff/karbiquad.toml
vdba trim --corner tt,ss_cold,ff_hot -j 2`` on the resized cells (both 2026-12-25). The
start-up, edges and function benches pass at the three corners after the change, and the model
bench agrees with the transistors on f0 within 0.66 % at tt and ss_cold (ff_hot not run).

Supply rejection
----------------

The trim bench gave 17.5 to 18.0 dB of supply rejection at f0, input-referred, at the three
corners, and supply to out was -27.5 dB at f0 and -21.9 dB at 100 kHz at tt. The passband gain
from the differential input is about -9.8 dB, so 30 dB needs supply to out at or below about
-40 dB at f0.

The paths bench (benches/paths.py, ``signoff sim signoff/karbiquad.toml paths``) splits the
supply's signal at out into its paths. It cuts the bias outputs (vref, vrz, nbias, vcas, ib1
and ib2) between driver and loads, holds each load side at the operating point, and takes a
node's share as its transfer to out times its own movement with the supply in the whole
filter. Every other MOS terminal on vdd moves to a global net of its group (the quads' n-well,
the flipped devices' supply, each follower's drain, the driver's drain, the rest), and each
group is lifted alone. Wire capacitance to vdd stays on vdd. The shares add up to the whole,
which the bench checks to 1 %. It prints each share in dB and its projection on the whole in
percent, at f0 and at 100 kHz. Since the quads' n-well has its own filtered net (below), a third
copy holds each VDBA's well pin on a source of its own, which splits the well's share into the
two quads'. The bench holds no row and is run by hand (``make sim BENCH=paths CORNER=tt``).

At tt, code 8, with VDBA1 extracted (run of 2026-12-25 on the cells of commit a7c1f63), supply to out at f0
split as follows:

===============================  ===========  ===========
path                             at f0 (dB)   100 kHz (dB)
===============================  ===========  ===========
vref, divider of vdd             -33.0        -22.0
nbias into the sinks             -32.3        -72
VDBA2 follower drain             -38.1
VDBA1 quad n-well                -42.5        -69
output driver drain              -44.9        -44.8
VDBA1 follower drain             -46.6
VDBA2 quad n-well                -51.3        -77
all others                       below -54
whole                            -27.5        -21.9
===============================  ===========  ===========

vref reached out through VDBA1's p input, which the filter's low-pass from p peaks by about
5.5 dB at f0. nbias took on the supply because pbias does: pbias carries about 2 % of the supply
at 1 MHz (its gates to vdd against some tens of fF to ground), so the core's mirror current moves
with it. The followers' gm/gds is only about 140 at w=8 l=0.5 (190 at l=1 and 260 at l=4 in an
operating point at 1.45 uA), so each drain passes about 0.7 % of the supply to its source.

The attempts, each measured with the paths and trim benches at the three corners:

1. vref = I Rref from five pbias units (433 kOhm, same material and width as Rb) with a second
   RC stage of 2.3 and 2.3 pF, and an RC filter of 1 MOhm on nbias. 24.9 dB at tt. vref still
   moved by -38 dB at f0: VDBA1's p gates couple the supply back into vref through their
   capacitance to the quad's common nodes and n-well, and 2.3 pF does not absorb it.
2. The same five units into one 9.2 pF bypass: 30.5, 28.6 and 35.3 dB. Reviewed before it was
   built into the cells (doc/design_review.rst, R24 to R27): the output level spread by
   8.73 mV (sigma, 30 samples), vref took 4 us to settle and filtering at ss_cold fell to
   14.4 dB.
3. A longer VDBA2 follower and driver (w=16 l=1, then w=32 l=2): the follower's share went to
   -39.7 and -37.8 dB, no better, and the change was dropped.
4. Ten units through 216 kOhm and 9.2 pF: out_level 6.3 mV and filtering 21.4 dB at ss_cold,
   but 26.8, 25.9 and 29.3 dB, because twice the units pass twice the current ripple.
5. An RC of 1 MOhm and 1 pF to vdd on the units' gates: the 1 pF pulled pbias up against the
   start-up kick, and the core did not restart after en at ss_cold. Dropped.
6. Cascodes on the drains of the VDBA2 follower and the driver, on a cascode level from the bias
   (two nfet diodes on one pbias unit, 1.0 to 1.3 V): their shares fell to -77 and -83 dB, yet
   the rejection fell to 22.4 dB, because the follower's path had been cancelling part of
   vref's.
7. The second RC stage again, now after 9.2 pF could take the kickback: twelve units through
   180 kOhm into 4.6 pF, then 100 kOhm into 9.2 pF at vref. vref's share fell to -45 dB, and
   the rejection was 27.1, 26.4 and 27.8 dB. The rest was the VDBA1 quad's n-well (-42.6 dB at
   tt) and follower. The four groups of a quad share one n-well at vdd, and their body effect
   cancels only to about 28 dB (each group lifted alone gives -14 dB at out).
8. A quiet n-well for both quads, reviewed first (R28 to R31): the well of each quad is its own
   net, `well`, fed from vdd through 200 kOhm with 5 pF to vss (pole near 160 kHz) and a pfet
   clamp. kbq_vdba1 was redrawn so that the follower drain, the supply switches and the enable
   pfet reach vdd on their own metal; only the taps and dummies are on `well`. The well paths
   fell to -58 and -68 dB.

With all of it the sign-off run gives 49.4, 51.8 and 47.6 dB of rejection at tt, ss_cold and
ff_hot, and -38.9, -39.0 and -38.7 dB of supply to out at 100 kHz (CI run of commit aa756f8,
2026-12-25). The paths bench on the same cells (``signoff sim signoff/karbiquad.toml paths
--corner tt,ss_cold``, 2026-12-25) splits it as follows, beside the shares before the repairs:

===============================  ==========  ==========  ==========  ==========
path (dB at f0)                  tt before   tt after    ss_cold     ss_cold
                                                         before      after
===============================  ==========  ==========  ==========  ==========
vref                             -33.0       -46.7       -33.7       -48.5
vrz                              -64.5       -46.8       -64.1       -48.2
nbias into the sinks             -32.3       -51.0       -31.5       -51.2
VDBA1 quad n-well                -42.5       -57.9       -41.1       -57.9
VDBA2 quad n-well                -51.3       -68.3       -49.9       -68.2
VDBA1 follower drain             -46.6       -46.5                   -46.7
VDBA2 follower drain             -38.1       -76.5                   -77.4
output driver drain              -44.9       -83.2                   -84.6
flipped devices' supply          -57.8       -57.3       -57.4       -56.6
whole                            -27.5       -59.2       -27.0       -61.3
===============================  ==========  ==========  ==========  ==========

Before the repairs the run at ss_cold printed the two VDBA followers together (-38.3 dB). After
them the whole lies 12 dB below its largest shares: vref, vrz and the VDBA1 follower, about
-47 dB each, partly cancel. Their sum without regard to phase would give about 31 dB of
rejection. The cancellation holds at the seven crossings (41.5 to 53.2 dB, doc/crossings.rst)
and over mismatch: the 30 samples of the CI run's qspread bench, each run again by hand with
the supply's AC at code 8, give 41.5 to 56.8 dB (median 48.0 dB) at tt. These hand runs are
scratch copies of the sample decks under build/, not a bench. The supply current at tt rose from
11.68 to 13.50 uA: 1.2 uA in the reference, 0.1 uA in the cascode level and 0.5 uA more in the
core, which has twice its units for the f0 spread above.

vref now comes from the bias, not from vdd. It is 0.216 V at tt (12 units of 100 nA through
180 kOhm), lower when cold and higher when hot, and it carries the core's and the units'
mismatch, which out - vref does not show. The offset bench therefore prints out_level_mv, the
output level itself, and the row out_level holds its sigma at 8 mV: 7.59 mV in the sign-off run,
with 4.53 mV of output offset. Rref stays connected while en is low, so vref sleeps at vss
rather than at the units' leakage level, and it is within 1 % 10.6 to 18.3 us after the end of
the 10 us ramp and 11.6 to 17.5 us after en rises (startup bench, printed). The core is within
5 % in 0 to 4.4 us.

The well clamp does not act at ss, -20 C, where its threshold is about 0.9 V. On a dip of the
supply to 0.4 V whose edges take 100 ns, vdd - well reaches 0.89 V at ss_cold before the well's
own p+ junctions take the step (``signoff sim signoff/karbiquad.toml edges --corner ss_cold
--at tedge=100n``), and 0.78 V with the bench's 1 us edges. The core restarts within 5 us in both
cases. ngspice has no model for the substrate current of those junctions, so it was not
simulated.

Slow z sweeps at ff, res and cap high, -20 C
--------------------------------------------

After the repairs the vdba1 bench took 525 s at ff_rc_high_cold, against under a minute at the
other corners (``signoff run signoff/kbq_vdba1.toml``, 2026-12-25). Every point of its z sweep
went through dynamic gmin stepping: Newton did not converge within the default iteration limits
from the previous point. With ``.option itl1=500 itl2=500`` no point needs gmin stepping, the
bench takes 143 s there and its figures are unchanged (peaking 0.0020563 dB at ss_cold either
way). The option sits in the two decks that sweep z, vdba.sp and vdba1.sp. Set for the whole
configuration it made the offstate bench slower instead, since its DC sweep with en low has
points that do not converge either way and each now spends 500 iterations first, so it is not
set there.

The model bench also takes 7 to 10 minutes a corner since kbq_dac gained its loop bits (7 min
17 s at tt alone, ``signoff sim signoff/karbiquad.toml model --corner tt -j 1`` on commit
50e340b), about twice the DAC's devices in every one of its analyses. It stays inside its 20
minutes in the sign-off run, where the three corners run side by side. At the crossing ff,
res and cap high, 1.98 V, -20 C it did not finish within 20 minutes even alone (crossings run of
2026-12-25), and the crossings record has no model figure there. Its block deck does not yet set
the Newton limits that the z sweeps use.

DC sweeps in the kit's HSPICE mode
----------------------------------

The Newton limits above did not hold: in the CI run of commit ad9ef8f the vdba bench went
through gmin stepping at all 401 points of each z sweep at ff_hot, and alone it took 795 s
there; the offstate bench took 966 s at ff_hot and the model bench's block deck ran past 40
minutes (``signoff sim signoff/karbiquad.toml BENCH --corner ff_hot -j 1``, 2026-12-25). The
cause is the simulator's mode, not the circuit. The kit's ngspice start-up file sets
``ngbehavior=hsa``, and so does signoff, and in that mode ngspice solves every point of a DC
sweep as an operating point from a cold start instead of from the point before. A hand copy
of the vdba deck's z sweep at ff_hot took 1.6 s for 401 points without the mode and 477 s
with it, every point through gmin stepping. Either VDBA alone with its bias starts cold
without gmin stepping; the two together, or the whole filter, do not. Raising ``itl1`` did
not help, since the cold start does not converge within any limit tried.

The mode stays, since it is the kit's. The fixes take the sweeps out of the large circuits:

- vdba.sp, vdba1.sp and vdba2.sp find the z level that puts w at vref by the secant method
  (benches/zlevel.ctl, five to seven operating points) in place of a 401-point sweep, and
  lose their Newton limits. The vdba bench takes 9.4 s at ff_hot and 8.3 s at tt, with the
  same figures to the last digit printed (peaking 0.00152593 and 0.00733723 dB at ff_hot);
  vdba1 and vdba2 take 13 and 9 s at ff_rc_high_cold.
- The offstate bench is a command bench (benches/offstate.py) that sweeps the VDBAs alone
  in a deck of their own: 22 s at ff_hot, with the three figures of the CI run to five
  digits (1.13557, 0.293326 and 4.81223 nA). The VDBAs alone with en low still need gmin
  stepping at 67 of the 361 points, 7 s in all.
- The model bench's block deck starts every node from the levels of code 8, one operating
  point written by a short run before it (harness.nodesets), and its DC sweeps for the cubic
  fits take 7 points over the same 120 mV instead of 31. At tt it takes 374 s alone, and the
  model's figures are those of the CI run (f0 error 0.789107 %, Q error 0.97248 %, noise
  154.529 uVrms), with THD -59.52 against -59.46 dBc and 1 dB compression 327.8 against
  327.6 mVpp. The start from code 8 is no cure at ff_hot: codes 10, 11 and 14 still go
  through gmin stepping at every point there (hand runs of one code each), and the bench
  took 1073 s at ff_hot with 13-point sweeps. A quasi-static ramp in one transient a code,
  whose steps each start from the last, would need one cold start a code; not tried yet.
- Operating points alone pay the same: about 6 s each at the range-end crossings with gmin
  stepping. The trim search starts its 16 from code 8's levels, written by a short run
  before it: at tt the search takes 37 s and only 2 of its 16 points need gmin stepping,
  with the same figures (f0 1002.55 kHz, Q 2.01137 at code 8); at ff_hot 11 of 16 still do
  and the search takes about as long as before (98 s). The loop trim's later runs start from
  the levels at loop code 64 that its first run writes: three codes in 3.8 s instead of
  23.4 s in a hand run at ff, res and cap high, 85 C.

Turn-on after en
----------------

With vref from the bias, out came within 2 mV of its level 10.7 to 14.9 us after en rose at
tt and 11.7 to 17.9 us at ss_cold, for en low during 1 us, 5 us and 1 ms (the startup bench
before the change, ``signoff sim signoff/karbiquad.toml startup --corner tt,ss_cold``,
2026-12-25). The reference's two RC stages settle at their slow pole of 3.2 to 3.8 us.

The fix in kbq_bias is a boost that keeps the reference's level. For a fixed time after the
core's running detector has pulled the start node low, sixty more pbias units feed reflevel
beside five more Rref units, so the level stays twelve units times Rref while the time
constant falls to a sixth, and switches bypass the 100 kOhm of the second stage and the
1 MOhm of the nbias filter. A timer, one pbias unit into 0.76 pF held empty while the start
node is high, ends the boost about 3.5 us (ff_hot) to 6 us (ss_cold) after it begins. out
is now within 2 mV 5.5, 6.1 and 6.3 us after en rises at tt, ss_cold and ff_hot, the worst
of the three en low times at each corner (``signoff sim signoff/karbiquad.toml startup --corner tt,ss_cold,ff_hot``,
VDBA1, the DAC and the driver extracted).

The attempts, each on the startup bench at the three corners:

1. The first form, a 0.36 pF timer and a nor gate with one inverter, gave 13.0, 15.4 and
   12.0 us at tt, ss_cold and ff_hot. The boost ended during the core's start-up overshoot,
   and the core then stayed 2 to 9 % low for several microseconds. The 2.6 pF of the nbias
   filter and the sinks' gates charge through the filter's 1 MOhm from the core's own diode
   node, and starve it for about three time constants of 2.6 us. A copy of the deck with
   nbias held by a source settled the core 4 us after en at ss_cold.
2. The nbias filter was bypassed during the boost, and the timer lengthened. At the boost's
   end reflevel fell by 10 mV: the timer's slow edge reached the units' pfet switch, which
   acts as a cascode, before the extra resistors' nfet switch, and for some tens of
   nanoseconds reflevel saw the extra resistors without the extra units.
3. Four inverters now square the edge, so every switch moves within about a nanosecond,
   which matters because either set alone moves reflevel by about 0.5 mV a ns. The units'
   drains still swing when they stop, and that pumped 14 mV into pbias at tt. Every bias
   current then fell by 4.5 % for about a microsecond, and out was 2.3 mV low at 10 us.
4. A 46 fF MIM capacitor from the boost signal to pbias returns that charge, since the
   signal falls by the supply at the same instant: 8.3, 7.5 and 6.7 us. The inverters were
   then lengthened to l=0.5, because a short pfet that is off leaks 3.7 nA at ff_hot and
   four of them took the filter's current with en low from 0.9 to 8.3 nA there. That gave
   9.1, 8.5 and 7.4 us.
5. The boost's own level was 1 to 2.5 % below the reference's, because the pfet switch held
   the sixty units' drains about 0.6 V above reflevel. The switch is now an nfet, whose
   drain sits at reflevel, and the timer's capacitor grew from 0.58 to 0.76 pF, so that
   the boost outlasts the core's overshoot after a short en pulse: 5.5, 6.1 and 6.3 us.

The boost's units and the twelve reference units do not match exactly. A hand estimate puts
one sigma of the sixty units against the twelve near 2 % of the level, which would leave
about 1 mV at 10 us, still decaying at the slow pole. The turn-on row holds the corners
without mismatch, and no mismatch run of the startup bench was made.

The startup deck integrates with gear. The boost's switches move within a few nanoseconds
between 100 ns steps, and the trapezoidal rule rang by 18 to 25 mV on reflevel at that
edge. Gear followed a run with a fixed 5 ns step within about 0.1 mV, in the same run time
as the trapezoidal rule (hand runs of the tt deck from 1140 us on).

The quiet well's p+ diffusions
------------------------------

The supply switches and the enable pfet of each VDBA had their sources at vdd inside the
quiet well, and a fast supply edge forward biased them against the lagging well (0.78 V with
1 us edges at ss_cold). In both VDBAs they and the flipped devices now sit in a well at vdd,
1.27 um from the quiet well, with a substrate stripe at vss between the two wells and round
the quiet one. kbq_vdba1 grew from 638.8 to 683.7 um2, and its control and mirror nodes carry
7.4 and 12.1 fF (``signoff extract signoff/kbq_vdba1.toml kbq_vdba1``), as before. The flipped
devices' bodies follow their sources, which sit a switch drop below vdd, so no supply path
through them grows.

The edges bench now prints the largest forward bias of every quiet-well net against the
well over its 10 ms ramp and its 200 us dip to 0.4 V, and the row well_forward holds it at
0.3 V. It reads 0.37, 0.41 and 0.31 V at tt, ss_cold and ff_hot (``signoff sim
signoff/karbiquad.toml edges --corner tt,ss_cold,ff_hot``, VDBA1 redrawn, 2026-12-25), and
the row stands on the pending list. Two causes remain:

- During the dip the well follows vdd down to 0.4 V through its 200 kOhm, while z1 and
  VDBA1's common2 and control2 stay near 0.8 V. C1 holds z1 against inp, which the bench's
  mixer keeps at 0.9 V, and the quad's output devices are on and tie the other two nets to
  z1. Only the junctions themselves discharge them, slowly.
- On the supply's return the well lags vdd by the clamp's threshold, about 0.9 V at ss,
  -20 C, while VDBA2's common nodes rise with vdd through the supply switches: 0.39 V at
  ss_cold.

Attempts beyond the split wells:

1. The well clamp ten times wider (w=10): 0.37, 0.45 and 0.31 V. Its threshold at -20 C
   hardly moves. Dropped.
2. The well filter at 100 kOhm, its pole twice as high (a hand copy of the ss_cold deck):
   0.42 V, with VDBA2's common2 at 0.36 V. The nets held during the dip set the figure.
   Dropped, since it also doubles the well's ripple at 1 MHz.
3. The same deck with the mixer's common mode at half of vdd, as a mixer on the same supply
   would give (analysis only, not a change of the bench): the held nets fall below 0.3 V,
   and VDBA2's common nodes on the return edge set the figure at 0.35 V.

A net held by a capacitor can only forward bias its junction with the charge that it holds,
and none of these nets reaches vdd through a switch, which was the latch-up hazard of the
first form. Meeting 0.3 V needs a well that does not follow the supply down, or a clamp
with a lower threshold than the kit's pfet_01v8 has at -20 C. With VDBA2 drawn, the
calibration cells in the filter and R at 200 kOhm, the CI run of commit ad9ef8f gave 374, 435
and 301 mV (the row now reads in mV), VDBA2's common2 setting the figure at ss_cold.

The edges bench now runs a second dip to 0.4 V with 100 ns edges after the first, and
startup_dip takes the later settling of the two. With it well_forward reads 527, 534 and
461 mV at tt, ss_cold and ff_hot (CI run of commit 3420161), VDBA2's common2 setting the
figure at each corner as the supply returns faster than the well can follow; the bias
settles 7.2, 3.9 and 1.6 us after the fast dip. The row stays on the pending list.

Drawing VDBA2, the output driver and the DAC
--------------------------------------------

The three cells were drawn with the helpers of layout/devices.py, which came out of the
kbq_vdba1 script unchanged (kbq_vdba1's GDS was written again and compared equal before the
quiet-well change). Each cell lost its wire loads in its schematic and is simulated from its
extraction in every configuration. What failed on the way:

- kbq_dac: the first array ran the ib2 bit-3 and coarse columns' drains on neighbouring met2
  tracks past the pbias track for the full height of the array. The extracted trim bench gave
  40.9 dB of supply rejection at tt against 48.9 dB from the schematic. The cause is the
  coupling of pbias, which carries the supply's signal, into ib2. The five-unit column groups
  now join their drains on met1 inside the column and leave the array on one short riser,
  which gave 49.2 dB (each figure from ``signoff sim signoff/kbq_dac.toml trim --corner tt``
  on the drawing of the time, 2026-12-25). Drawing errors on the way, each fixed in the script: a riser's via pad
  overlapping a neighbouring track (short found by LVS), psdm.1 (implant too narrow between
  two columns), via.2 spacing and via enclosure at the array's corners.
- kbq_dac: the stretch goal of 1350 kHz at code 15 reads 1349.9 kHz at tt with the DAC
  extracted (same run), 0.1 kHz short. It is a stretch goal, printed and not bound.
- kbq_vdba2: the lag at 1 MHz rose from 3.9 degrees (schematic without wire loads) to
  4.9 degrees extracted at tt, against 4.5 degrees with the estimated wire loads that the
  schematic carried before (``signoff sim signoff/kbq_vdba2.toml vdba2 --corner tt``, with and
  without ``--schematic``, 2026-12-25). The control, common and mirror nodes sit on met3 trunks over the
  quad as in kbq_vdba1, and the calibration switches sit beside the n input so that their
  drains add to n and not to the control nodes. gm peaking stays at 0.009 dB at tt and 0.011 dB
  at ff, res and cap high, -20 C, the corner of VDBA2's locked row.
- kbq_outbuf: no failure. Its follower and cascode stand at the left edge, facing VDBA2's
  follower in the macro.

Q with every drawn block extracted
----------------------------------

Drawing VDBA2 added lag, as the plan expected (R36): Q at the trimmed code rose by 0.07 at
each corner. Each figure is from ``signoff sim signoff/karbiquad.toml trim --corner C`` with
the cells extracted as listed, 2026-12-25:

===================================  =====  =======  ======
Q at the trimmed code                tt     ss_cold  ff_hot
===================================  =====  =======  ======
VDBA1 extracted, R = 224 kOhm        2.00   2.07     1.94
four cells extracted, R = 224 kOhm   2.07   2.14     2.01
four cells extracted, R = 216 kOhm   2.05   2.12     1.99
four cells extracted, R = 200 kOhm   2.01   2.07     1.95
===================================  =====  =======  ======

The first row is the CI run of commit aa756f8. With R = 224 kOhm the qspread bench's 30
mismatch samples at tt (seed 1) spread Q from 1.87 to 2.21, so the top of the window was 0.09
away at tt and less at ss_cold. Q moves little with R here, because the VDBAs' lag and not
1/R sets most of the damping: 8 kOhm moved it by 0.02. R is now 200 kOhm, which centres Q at
tt again; f0 at code 8 falls by 0.6 % (1009.2 to 1002.9 kHz at tt), and the supply rejection
rose from 50.1 to 52.0 dB at tt.

Tuning logic
------------

kbq_tune (rtl/kbq_tune.sv) and its self-checking bench (rtl/kbq_tune_tb.sv) are run by the
command bench ``logic`` (benches/logic.py, Icarus 13). The bench draws 64 parts over tt and the
seven crossings of the crossings record's trim table (f0 at pin code 8 and the exponent of f0
against the DAC current from f0 at pin codes 0 and 15), with a sigma of 5 % on f0 and 0.5 to 2 %
on each DAC source, and adds a non-monotonic step (loop6 3 % low), both range ends, auto low
with the pins at code 4, a second cal, ten kinds of abort each between two good calibrations,
and a reset test: 101 cases. ``signoff sim signoff/karbiquad.toml logic`` (2026-12-25) gave 0
failures, 0 unknown outputs, a smallest margin of 0.33 counts under the allowance of half the
local step plus one count, a largest f0 error of 1.28 % against the f0 that the target count
stands for (1003.27 kHz at the ratio of 0.988), 0.99 % against 1.000 MHz, and 1312.3 us from osc
rising to done.

Two choices stand beside the architecture's text. The chosen code is judged against the f0 that
the target count stands for, because the rounding of the target (121 counts against 120.6 at
0.988) belongs to the parameter, which is set later from the measured ratio. rst_n returns the
loop code to pin code 8, as the pin table of the architecture's "Tuning logic" section says, and
does not keep the previous code as the other aborts do: a code kept through reset would be
unknown after power-up.

A window's close read a period late
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut checked at edge 6 that the window had closed in the cmp domain, from the second
flop of the synchroniser that brings the cmp side's window back to clk. That flop holds at
edge 6 what the first one sampled at edge 4.5, while the window was still open, so every
calibration aborted after its first window (the bench by hand with ``iverilog -g2012`` and
``vvp``, 2026-12-25: 87 of 95 cases failed, among them every calibration that had to
finish). The check now comes one edge
later: at edge 1 of the next window, before it opens, and at an edge 7 after the last window,
and a decision taken on a window that had not closed is undone by that abort. A calibration
takes 43 clk periods (1.31 ms) instead of 42.

Unknown outputs that were known
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reset test counted 13 unknown outputs while every output printed 0 or 1 (same run).
Icarus 13 returns 1 for ``$isunknown`` of a concatenation whatever its bits are. The test now
asks ``$isunknown`` of each output alone.

Window checks that hid each other
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With eight kinds of abort the bench still passed when either check of a window's closure was
taken out of a copy of the RTL (a hand run of the bench on edited copies, 2026-12-25): an
oscillator that stops for good leaves the window open to the end, so the last check catches
what the per-window check misses, and the other way round. Two aborts were added: cmp pausing
over the end of a window, which only the per-window check sees, and cmp stopping late in the
last window, which only the last check sees. On the final RTL and bench the same hand run
took out or changed one thing at a time, and the bench failed on each of the twelve copies:
no open check (1 failing case), no per-window close check (1), no last close check (1), no
count floor (1), en only synchronised (1, the 1 us pulse), loop_select from auto alone (37),
the farther of the two codes (10), a second cal that restarts the search (2), reset code 64
(2), an abort that keeps the trial code (9), done not reset (13 unknown outputs) and a bit kept
on the wrong side of the comparison (90), which is the planted fault tune_keep.

The logic with transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~

The abort bench (benches/abort.py, the whole filter with kbq_tune in d_cosim) first raised
rst_n at 20 us and cal at 100 us, and osc never rose (``signoff sim signoff/karbiquad.toml
abort``, 2026-12-25, every corner). Its clk's first edge falls at 15.3 us, so the reset was
released on the edge at 76.3 us, and the cal synchroniser, which is reset high so that a cal
held high through reset starts nothing, first sampled cal at 106.8 us, when it was already
high: the logic saw no rising edge. That is the logic as designed; the bench now raises cal at
110 us, and the README says that cal must rise at least three clk periods after rst_n. An
Icarus run of the RTL alone with the bench's timing showed the same (osc stayed low), and with
rst_n rising before the first clk edge every output stayed x: a reset that is low from time
zero gives Icarus no negative edge, so the bench holds rst_n low over one clk edge, as the
part's power-on reset would. With those timings the abort bench at tt gives osc rising at
198.4 us, 96 edges of cmp before the 1 us en pulse at 275 us, osc falling 76 us after the
pulse, done low and loop code 32 (failures 0).

One whole calibration in ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/tune.py runs one whole calibration of the transistor filter with kbq_tune in d_cosim
and then fits f0 at the code that the loop chose. Its first trial run at tt (a scratch
configuration that includes signoff/karbiquad.toml and adds the bench, ``signoff sim ... tune
--corner tt -j 1``, 2026-12-25) took 38 minutes for its 1.6 ms. It ended at loop code 23, f0
891 kHz, against the 960 to 1040 kHz of tune_f0. The cmp edges of the trials, counted from the
saved waveform over each window, were 167, 120, 95, 108, 102, 105 and 106 at codes 64, 32, 16,
24, 20, 22 and 23 (target 119), so the search should have kept code 24 and gone on to 28, 30
and 31; the RTL alone in Icarus with an oscillator of the same frequencies does exactly that.
The first trial code also lasted five clk periods instead of six.

Cause: the unknown band of the input bridge, not the logic. clk and cmp entered the logic
through an adc_bridge with in_low at a third and in_high at two thirds of the supply. At a time
point between the two the bridge gives an unknown, which d_cosim hands to Icarus as x, and
Verilog takes 0 to x and then x to 1 as two rising edges (and 1 to x to 0 as two falling ones).
Every clk or cmp edge with a time point inside the band was therefore seen twice. The debugging
run shows it: the bench's deck with a copy of the logic, compiled into the run folder, that
printed each change of clk with the number of cmp edges it had counted, stopped at 420 us (run
dbgband: ``signoff sim`` of the scratch configuration at tt, 2026-12-25). clk went 0, x, 1 at
289.92 us, where the saved waveform holds one point at 1.03 V, and the phase counter took two
steps there, so the first window lasted three clk periods and closed on 150 counts. Up to the
decision at 350.96 us the logic had counted 235 rising edges of cmp: the waveform's 199 and the
36 of them that hold a point in the band. In the first trial run's waveform cmp crosses the
band in 1.2 ns (median; up to 4.6 ns), and 170 of its 1152 rising edges hold a point inside it;
between clk edges 1 and 5 of the trial at code 24 it holds 108 edges and 21 of them in the
band, 129 in all, which is why the loop dropped that bit. A hardware input has one switching
level and shows no such edge; this was the bench's.

Not the cause: that d_cosim cannot abandon a time step. It queues the bridges' events, hands
them to Icarus only once ngspice has accepted the step and drops those later than a rejected
step's time; each extra edge that the logic saw in run dbgband lies on an accepted point in
the band.

Fix: the input bridge has one threshold at half the supply (in_low equal to in_high), so it
never gives an unknown. clk still comes from a pin driver with real edges, cmp from the
comparator through the bridge with its 1 ns delay, the logic's outputs still reach the filter
through pin drivers, and the filter is transistors. The same debugging run with the fix,
stopped at 560 us (run dbgone, 2026-12-25), kept six clk periods a trial and counted 167 at
code 64 and 120 at code 32. At each of its 36 clk edges the logic's count of cmp edges equalled
the waveform's rising crossings of half the supply before it (each crossing taken at its first
point past the threshold, plus the bridge's 1 ns).

Time. With XSPICE devices in the circuit ngspice lowers trtol from 7 to 1 for the whole
circuit; the filter then took 82 points a cycle of the oscillation, 44 of them at the 20 ns
maximum step and the rest after the edges of cmp. The XSPICE devices here are the bridges and
d_cosim, which integrate nothing, so the deck keeps the default of the benches without them
(``set xtrtol=7``): 54 points a cycle, 47 at 20 ns. The maximum step stays at 20 ns, 50 points
a cycle at 1 MHz, at which the trapezoidal rule's phase error, (omega h)^2/12, makes an
oscillation 0.13 % slow (0.15 of the 119 counts). Two whole calibrations at tt with the fix ran
side by side on 2026-12-25: run tune1, the bench as committed (``signoff sim`` of the scratch
configuration, ``tune --corner tt -j 1``), and run tunea, a copy with trtol left at 1 and the
debugging logic:

=====================================  ===========================  ===========================
figure                                 tune1 (trtol 7)              tunea (trtol 1)
=====================================  ===========================  ===========================
trial codes                            64 32 16 24 28 30 31         64 32 16 24 28 30 31
cmp edges a window, waveform (*)       167 120 95 108 114 117 119   167 120 96 108 114 117 119
counts that the logic took                                          167 120 96 108 114 117 119
loop code                              31                           31
f0 at that code (kHz)                  991.99                       991.99
Q                                      2.007                        2.007
osc rising to done (us)                1312.3                       1312.3
cmp edges from osc rising to done      1278                         1278
calibration-only current (uA)          3.640                        3.645
time points                            83525                        119926
wall time (min)                        23.3                         41.5
=====================================  ===========================  ===========================

(*) rising crossings of half the supply between clk edges 1 and 5 of each trial; the logic's
window opens and closes two cmp edges later, through its synchroniser. Only the debugging copy
of the logic printed its counts.

The search now takes the codes that the waveform's counts call for, and ends at code 31,
whose window held exactly the target of 119 counts, against 117 at code 30. tune_f0 is met at
tt: 992.0 kHz, with kbq_bias, kbq_osc and kbq_comp from their schematics. The abort bench with
the fix (``signoff sim signoff/karbiquad.toml abort --corner tt -j 1``, 2026-12-25) still gives
osc rising at 198.4 us, 96 edges of cmp before the pulse, osc falling 76.0 us after it, done
low and loop code 32 (failures 0), in 4.3 minutes.

The tune bench then joined signoff/karbiquad.toml. In the CI run of commit 3420161 it ends at
loop code 31 and 992.0 kHz at tt, 48 and 992.0 kHz at ss_cold (the currents of pin code 12,
which the trim bench also picks there) and 15 and 997.1 kHz at ff_hot, with done high, osc low
and 1312 us from osc rising to done at every corner. Its calibration-only current is 3.64,
2.87 and 5.20 uA against the plan's 3 uA budget, printed and not bound.

kbq_comp, the calibration comparator
------------------------------------

kbq_comp squares w1 against vref while the biquad oscillates for calibration. Its pmos input
pair, in an n-well of its own on the pair's common node, feeds a preamp whose loads are two
diode units and one cross-coupled unit a side (gain about 2, nodes near one diode level).
nmos copies of the two diode currents feed a pmos latch, cross devices over diodes 0.6/0.5,
which sets the hysteresis, and copies of the latch currents pull the output node up directly
and down through an nmos mirror. An inverter, a nor with the run gate and two inverters make
out. The tail, the output copies and the output node are cut, and the latch nodes pulled to
vdd, while osc or en is low. The bench (``benches/comp.sp``) starts kbq_bias, checks that its
core has started, and drives in with vref plus sine segments of 0.5, 1 and 2 MHz at 10, 20
and 40 mV peak through 100 kOhm and 30 fF, then a triangle of 10 mV peak at 1 mV/us, then
40 mV at 1 MHz while osc and then en fall.

Figures of ``signoff sim signoff/karbiquad.toml comp --corner C`` (C = tt, ss_cold, ff_hot,
2026-12-25, kbq_bias and kbq_comp from their schematics):

===================================  ========  ========  ========  ==========
figure                               tt        ss_cold   ff_hot    budget
===================================  ========  ========  ========  ==========
current, osc high (uA)               0.633     0.587     0.871     at most 1
current, osc or en low (nA)          0.093     0.095     0.115     leakage
delay, 20 mV peak, 1 MHz (ns)        185.6     183.3     179.5     at most 50
hysteresis (mV)                      1.37      2.98      1.01      a few mV
offset, mean of the trips (mV)       0.010     0.022     0.081
load on in (fF)                      1.89      2.14      1.49      a few fF
rising edges per input cycle         1 to 1    1 to 1    1 to 1    exactly 1
===================================  ========  ========  ========  ==========

The delay is counted from in crossing vref to out crossing half the supply, so it includes
the half hysteresis (0.7 to 1.5 mV at 0.126 mV/ns, 6 to 12 ns). It is over its budget; see
the last entry below. Edges were counted in every cycle but the first of each segment. The
load on in is the capacitance that fits the current into in over the 1 MHz, 20 mV cycles; the
switching kicks (up to 14 nA at tt with in driven directly, a hand copy of the deck) are
left in the residual.

Failures met on the way. The first five were found on copies of the comparator deck with
the cell's sizes changed, run by hand with ngspice at tt on 2026-12-25 unless named otherwise.

Input pair in the well at vdd
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the pair's n-well on vdd its common node sat at 1.29 V at tt with the gates at 0.22 V:
the body effect lifts the pfet_01v8 Vt, and a w=1 l=1 device needs about 1.0 V of gate drive
at 150 nA even without it (1.06 V at ss, -20 C). At ss_cold that leaves the tail units about
0.3 V. The pair now has its own n-well on its common node, which sits near 1.18 V at tt.

Latch on the input pair
~~~~~~~~~~~~~~~~~~~~~~~

The first form was a latch on the input pair itself: nmos diode loads with cross-coupled
devices 1.1 times wider, copies into a pmos mirror. Its hysteresis follows nUT ln(1.1), about
10 mV at in, and its regeneration rate (1.1 - 1) gm/C with some 30 fF of gates a node is
slow: out rose 300 ns after in crossed vref at 20 mV peak, 1 MHz, and missed every edge at
10 mV and 1 MHz. A latch on the pair gives a few mV of hysteresis only with a ratio near 1,
where it regenerates slowly. The latch was moved behind a preamp.

High-gain first stage
~~~~~~~~~~~~~~~~~~~~~

A pair with a current-mirror load, an nmos common-source stage and a switched current into
the first stage's output for the hysteresis: the first stage's output rested at 0.05 V or
1.1 V and had to slew back across most of that before the second stage moved, about 220 ns
after the crossing. The preamp now keeps its nodes near one diode level.

Narrow cross devices in the preamp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With diode and cross devices of w=0.6 and 0.42 the narrow device came out stronger than its
width, the preamp's gain was about 12 instead of the 6 of the widths and its output crossed zero 27 ns after
the input. All preamp loads are now w=0.42 l=0.5 units, two diodes and one cross device a
side, which gives a gain of about 2 and a lag of about 10 ns.

lvt latch
~~~~~~~~~

A latch of pfet_01v8_lvt halves the latch nodes' swing. At l=0.35, cross devices twice the diodes, it gave 95 ns
and 4.2 mV at tt, but at ff_hot the latch nodes sat within 50 mV of vdd, where the diode and the cross
device leave saturation and the latch loses its gain: out switched at +7.6 mV both ways and
the bench stopped on a missing edge (``signoff sim ... comp --corner ff_hot``, 2026-12-25). At
l=1 every corner worked, but the hysteresis spread over 1.6 to 10.6 mV and the delay over 125
to 181 ns (same command at the three corners); at l=0.5 the hysteresis spread over 0.25 to
16 mV (hand copies at tt and ff_hot). The standard pmos latch keeps 1.0 to 3.0 mV over the
corners. Its output copies, lvt too, leaked 5 nA with osc low at tt; the copies' sources are
now cut by a switch and the latch nodes pulled to vdd, 0.09 nA.

Delay over its budget (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The delay is 180 to 186 ns against the budget of 50 ns. At tt the preamp's output crosses
zero about 10 ns after in crosses vref, but the latch's held node (latchd) then moves from
1.71 V down to 0.93 V over about 130 ns before the latch flips: while the copy into the held
node is below the cross device's current, that node moves only with the small difference of
two currents that the slowly rising input changes by about 1 nA a ns. The output copies and
the output node follow in 30 to 40 ns. Tried, at tt: output copies twice as wide, 199 ns;
latch and copies at l=0.25, 147 ns but 0.66 mV of hysteresis. Not yet tried: keeping the held
node near the flip level, more preamp gain ahead of a latch with a larger ratio, and more
current within the 1 uA (the ff_hot figure leaves 0.13 uA).

Tuning logic through the OpenROAD flow
--------------------------------------

flow/flow.sh takes kbq_tune through the stock OpenROAD flow (sky130hd) in place, with
flow/config.mk and flow/constraint.sdc, into a work folder of its own, and then reads the routed
database back at each corner alone (flow/corners.tcl): the kit's ss_100C_1v60 or ff_n40C_1v95
Liberty only, the flow's extracted parasitics, the constraints with the tree built, and a 5 %
derate, early 0.95 and late 1.05. Repair sees both corners at once (CORNERS slow fast) with a
hold margin of 0.2 ns; after clock tree synthesis the flow's own repair is skipped and
flow/post_cts.tcl reads the constraints again with the tree built, repairs and legalises.
OpenROAD runs on two threads (NUM_CORES). The command bench ``flow`` (benches/flow.py) runs it in
its run folder and reads the router's DRC report (checked against its count in the router's
metrics), the unrouted nets and each corner's report; a report that cannot be read, an
unbounded slack or any finding of the corner's constraint check stops it with an error.

``signoff sim signoff/karbiquad.toml flow -j 1 --out build/h/flow`` (2026-12-25, 1 min 38 s
wall, 2 min 7 s user CPU; a run of the bench before the last change to the
constraints took 1 min 46 s) gave:

=====================================  =========  =========
figure                                 slow       fast
=====================================  =========  =========
worst setup slack, 5 % derate (ns)     9.086      9.651
worst hold slack, 5 % derate (ns)      0.546      0.181
leakage power (nW)                     2925       4.0
=====================================  =========  =========

with 0 routing violations and 0 unrouted nets, 4612 um2 of cells (73 flip-flops, 1841 um2 of
them; 49 % of the core) on a die of 10308 um2 at the flow's 40 % starting utilisation. The
leakage at ss, 100 C, 1.60 V is about 730 times that at ff, -40 C, 1.95 V: temperature rules it. The
setup figure is the 10 ns bound on the asynchronous inputs (rst_n to the abort flag's set pin);
register paths keep 394.5 ns in the cmp domain and 15.2 us in the clk domain. The worst hold is
the removal check of the clk domain's reset release (0.181 ns at fast); register hold paths
keep 0.238 ns (clk) and 0.199 ns (cmp) there. The flow found 31 hold violations after the tree
and inserted 4 hold buffers.

With the clock groups taken out of a copy of the constraints (a hand openroad session on the
routed database of that run), the only endpoints reached across the two domains are the
window's first synchroniser flop in cmp (win_c1) and, in clk on the falling edge, the return's
first flop (ack1) and the nine count flops (count_s), which are sampled only after the window's
close has come back through that synchroniser.

Read-back script stopped on a missing command
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first corner script asked OpenSTA for its list of unconstrained endpoints by an internal
command that this OpenROAD (26Q2) does not have, and stopped before it wrote a report (by hand
on the flow's first routed database, 2026-12-25). The report now carries the output of
check_setup -verbose between two markers, and the bench fails when that section holds anything.

The reset's bound stopped at the clock groups
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first constraints gave cal, en and rst_n an input delay against clk only, with a 10 ns
bound and no hold check. The asynchronous clock groups then cut every path from rst_n to the
resets of the cmp domain (the window synchroniser and the count), so those nets had no bound at
all (the hand session above, with and without the groups). rst_n now has an input delay against
cmp too (-add_delay), and its eleven cmp-domain reset pins are held to the same 10 ns (0.77 ns
at slow, without derate).

Calibration oscillator (kbq_osc)
--------------------------------

kbq_osc gives z2 a conductance that its amplitude loop sets, so that with osc high the biquad
oscillates at about its own f0. A gain stage from w1 against w1's mean feeds a full-wave
detector of nfets in weak inversion, whose current against a level sets ctl through a loop
filter, and ctl steers one pair's worth of tail current away from either a negative or a
positive pair from w2 against vref, both mirrored into z2. The osc bench (``signoff sim
signoff/karbiquad.toml osc --corner tt,ss_cold,ff_hot -j 1``, 2026-12-25, every drawn block
extracted, osc rising after an operating point with osc low) gives:

========  ====  ========  ==========  ==========  ======  ========  =====  =====  =======
corner    code  start us  osc kHz     AC f0 kHz   ratio   error %   w1 mV  w2 mV  cal. uA
========  ====  ========  ==========  ==========  ======  ========  =====  =====  =======
tt        0     22.8      572.3       598.4       0.9563  -2.18     26.3   9.3    2.98
tt        64    15.1      1375.9      1397.0      0.9849  +0.75     25.5   10.3   3.02
tt        127   10.2      2079.1      2097.0      0.9915  +1.42     27.6   11.3   3.06
ss_cold   0     19.6      467.7       488.1       0.9582  -1.98     21.6   7.7    2.42
ss_cold   64    10.3      1141.4      1157.4      0.9861  +0.88     21.3   8.6    2.44
ss_cold   127   9.9       1731.4      1747.3      0.9909  +1.36     23.3   9.6    2.47
ff_hot    0     25.7      728.3       763.3       0.9542  -2.39     31.5   11.2   3.76
ff_hot    64    18.7      1704.8      1732.9      0.9838  +0.63     30.4   12.2   3.80
ff_hot    127   10.3      2548.5      2571.6      0.9910  +1.38     32.6   13.3   3.85
========  ====  ========  ==========  ==========  ======  ========  =====  =====  =======

The frequency is taken from w1's rising crossings of its mean over the last 15 us of a 60 us
run, and the first and second halves of those cycles agree within 0.001 %. The start ends
with the last cycle whose amplitude is more than 10 % from the settled one.

The ratio follows the code and hardly the corner. The design ratio is the mean of the three
codes at tt, 0.97756, kept as ``osc_ratio`` in benches/core.spice (first measured in the same
bench at tt on the same day, with the same figures), and the tuning logic's target count over
four periods of 32.768 kHz is 0.97756 x 1.000 MHz x 4 / 32768 Hz = 119.3. After it the
frequency errs by -2.4 to +1.4 %, against the 1 % of the osc_frequency row, which stands on
the pending list with osc_start.

With osc low the cell leaves Q at the trimmed code within 0.1 % of before (trim bench at the
three corners before and after the change: 2.0703 to 2.0719 at tt, 2.1379 to 2.1396 at
ss_cold, 2.0058 to 2.0074 at ff_hot; f0 within 0.3 kHz, noise, THD and current unchanged).
The supply rejection at f0 fell from 50.1, 50.1 and 50.5 dB to 43.0, 44.7 and 41.4 dB, still
above the row's 30 dB.

The failures met, each in hand runs of the whole filter at tt (loop code 64 unless named,
osc rising at 2 us, 30 us transients) before the bench existed:

1. The first form had only a negative pair with its tail held by a limit and a throttle
   from the loop, and a detector of w1 alone. w1 grew from the 36 mV peak to peak that the
   switching at osc's edge leaves to about 600 mV peak to peak within 9 us, and stayed there
   with the tail cut off. The biquad in osc mode has a large-signal limit cycle of its own,
   so the loop must never let the amplitude run away, not only bring it back.
2. The detector's device in weak inversion sees 20 mV at w1 as about 0.4 n UT, and its mean
   current grows as I0(A / n UT), only 4 % at that amplitude. A gain stage was added before
   it, a pfet pair from w1 against w1's mean (1 MOhm into 1 pF) into resistor loads. At a
   0.2 V level its single-ended gain was 1.6 at 1 MHz (AC run of the cell alone): the
   pfets' gm/I is 17 /V in weak inversion, and the gain is the level times gm/I over two.
   The loads now sit at 0.6 V with nfets detecting, three times the level; the stage's
   gain was not measured again on its own.
3. Without kbq_osc, the biquad in osc mode is damped by 2.14, 1.67 and 2.34 uS at z2 at
   loop code 0 (tt, ss_cold, ff_hot), but by -0.10, -0.01 and -0.52 uS at code 127: the
   VDBAs' lag at the high currents outweighs 1/R, and the oscillation grows with nothing
   added (hand runs with kbq_osc left out, decay of w1 from 4 to 14 us after the rise). A
   negative conductance alone cannot hold the top codes. The cell now has two equal pairs of
   opposite sign and an nfet pair that steals one pair's tail current from one or the other.
4. The steering's sink sat at 39 mV and passed 388 of its 600 nA, so the positive pair kept
   a third of its current at the loop's negative end and code 0 did not start at tt (an
   operating point with osc high). The steering's reference is now two diodes high.
5. With ctl resting at vss (the whole negative pair at once) the top codes ran away to the
   limit cycle of (1) before ctl crossed the steering's threshold. ctl now rests at vdd, the
   damped end, and the detector, seeing no amplitude, brings it down, so the oscillation
   approaches its amplitude from the damped side. With 0.5 MOhm and 0.3 pF in the loop
   filter the envelope then swung between 20 and 150 mV peak to peak with a period of about
   12 us at ff_hot, code 127; 4 MOhm and 1 pF damp it.
6. In the first trim run after the change the bias did not start in the operating point at
   ff_hot (v(ncore) 25 uV at code 0): the pass gate from pbias to the cell's gated copy of it
   was minimum length and leaked from the copy, held at vdd while idle, into pbias. At l=1 the
   bias starts at every code (an operating point of the 16 pin codes at ff_hot).

Still open:

- Frequency against code. The cycles of w1 through the start at tt show the frequency at
  code 0 falling from 593.4 kHz at 9 mV peak to 572.3 kHz at 26 mV (ratio 0.992 to 0.956), at
  code 64 from 1393 to 1376 kHz, and at code 127 not at all. At the loop's lowest currents the
  VDBAs compress much earlier than at the code 8 of the 1 dB figures, so 20 mV at w1 is too
  much there; at about 9 mV the three codes' ratios lie within about 0.6 %. The amplitude
  should be near 10 mV, which needs a detector with more gain than the pfet stage gives at a
  level that the nfet detector's headroom allows.
- Start. 9.9 to 25.7 us, over 20 us at code 0 at tt and ff_hot, where the loop comes down
  slowly from the damped side (mended by the preset of "Limit cycle after a late start"
  below).
- Current. 2.4 to 3.9 uA with osc high (ff_hot worst), against the 3 uA budget: each pair
  and the steering sink take six pbias units, and the gain stage, its level, the steering
  reference and the detector another eleven.
- Supply rejection. Idle, the cell still moves the supply's path to out at f0 by about 7 dB.
  A hand AC run at tt, code 8, with the supply alone driven shows out at 2.35 mV against 1.05
  mV without the cell; removing the z2 devices, the w switches or the pbias pass gate changes
  nothing, and resting w1s and w2s on vss rather than vref gives 1.54 mV. The rejection rests
  on a cancellation between paths, which the cell's small couplings upset; not yet traced.
- Off current. The offstate bench at ff_hot (``signoff sim signoff/karbiquad.toml offstate
  --corner ff_hot -j 1``, 2026-12-25) reads 1.08 nA with en and osc low and 4.75 nA with en
  low and osc high, within the row's 10 nA. The cell's own run signal stays low in both; the
  3.7 nA that osc high adds with en low was not traced (VDBA2's minimum-length osc inverter
  also changes state with osc alone).
- Mismatch of the detector and of the pairs' mirrors was not run, and the comparator that
  will give the frequency to the logic is not in the bench yet.

With the comparator in the filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

kbq_comp now squares w1 in the filter, and the osc bench takes the frequency from cmp's
rising edges, as the logic counts them. Each item below was run with ``signoff sim
signoff/karbiquad.toml BENCH --corner C -j 1`` on 2026-12-25:

1. Supply rejection. Resting the pairs' w inputs on vss and giving their reference side a
   switched copy of vref, itself resting on vss, took the trim bench's rejection at f0 back
   to 52.0, 52.4 and 51.9 dB (tt, ss_cold, ff_hot; with the item below in place) from the
   43.0, 44.7 and 41.4 dB above, and Q moved by under 0.2 %. Without the item below, ff_hot
   reads 56.5 dB.
2. The positive pair's source reached z2 through an nfet switch, so that idle z2 would see no
   junction at vdd. At ss_cold the filter then did not oscillate at any code (w1 flat, cmp
   held at vdd): the nfet at the z level, 0.86 V, has too little gate drive at 1.62 V and
   -20 C, which is why the plan leaves R unswitched. The switch was removed.
3. A lower amplitude: the detector's mirror into ctl at three halves instead of two thirds,
   which holds 12 to 16 mV at w1. The ratio at code 0 stayed at 0.956 (ss_cold) and 0.951
   (ff_hot), the start grew to 28 and 37 us, and at tt, code 0, cmp gave fewer than five
   edges after the start. So the low ratio at the low codes is not the VDBAs' compression.
   Reverted to two thirds.
4. Counting cmp's edges between w1's own crossings showed cycles with none and with five
   edges while the comparator's 180 ns delay moved against w1's crossings during the start.
   The bench now judges the intervals between cmp's rising edges against the settled
   period: under half a period is a second edge in a cycle, over one and a half a missing
   one. No interval after the start falls outside 0.73 to 1.05 periods.
5. The start was first the first cycle with 90 % of the settled amplitude, which the kick
   of the switches at osc's edge reaches within a cycle. It is now the end of the last cycle
   below 90 %.

Still open besides: the cell's megohm resistors (w1's mean, the gain stage's loads and
level, the loop filter's zero) are res_xhigh_po, which ngspice simulates without its
temperature coefficient and which has given false operating points of hundreds of volts on
this kit. The same values in res_high_po would be about seven times as long. No run here
showed a false operating point, but none looked for one either.

The design ratio, measured again from cmp's edges at tt, is 0.97817 (0.9581, 0.9855 and
0.9909 at codes 0, 64 and 127), and the logic's target stays at 119 counts. The
osc_frequency and comp_delay rows stand on the pending list with the figures of the CI run in
the README. The calibration-only current, now with the comparator, is 3.1 to 5.0 uA against
the 3 uA budget (printed).

Limit cycle after a late start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff with res and cap high, -20 C and 1.8 V, inside the specification's ranges, one whole
calibration ended on loop code 10 at 524.4 kHz (Q 1.83) with done high and nothing flagged
(``signoff sim signoff/calibration.toml tune -j 1`` on the cells of commit d8a25c1,
2026-12-26). The oscillator alone at loop code 64, the search's first trial, swung w1 by
292.3 mV peak at 1364.6 kHz between 170 and 200 us after osc rose, against 1029.7 kHz of AC
f0 at that code (the hold bench of the same configuration, same cells). The calibration-only
current was 9.6 uA.

A copy of the hold deck that saved kbq_osc's nodes over the first 100 us showed the cause.
ctl started at vdd and the negative pair took no tail until ctl had come down to 1.36 V, 14 us
after osc rose. The kick of osc's edge had died away by then, and the filter grew from almost
nothing, slowly at this crossing. For some 25 us more the detector saw no amplitude, and the
loop filter wound ctl on down to 0.36 V, well past the 0.98 V at which the negative pair
already had its whole tail. When w1 grew, ctl had that far to climb back, and w1 overshot to
6 to 593 mV. That is the biquad's own large-signal limit cycle in osc mode (failure 1 above),
at 1.3 times f0. The loop then held ctl at vdd, the damped end, and the cycle went on: the
positive pair's fixed tail, compressed by w2's 160 mV swing, does not damp it. In a scratch
copy of the cell that added six units to the positive pair's tail 75 us after osc rose, the
cycle died away within 15 us, and ctl then started down from vdd again, so a stronger damped
end alone would have traded the cycle for bursts.

The loop was mended instead, so that w1 does not reach the cycle:

- Anti-windup. The level current now pulls ctl down through a replica of the steering pair,
  sixteen times as wide on ctl's side as on steerref's. With no amplitude, ctl comes to rest
  0.11 to 0.16 V below steerref, where the negative pair keeps 96 to 98 % of its tail (a DC
  sweep of ctl in a scratch copy of the cell with its bias, at tt, ss_cold, ff_hot and this
  crossing). Before, nothing stopped ctl short of the pull-down's floor.
- Preset. For 3 to 5 us after run rises (one pbias unit into 0.45 pF, then an inverter and a
  nand), two pfet switches hold ctl and ctlint at steerref, where the two pairs cancel. The
  loop starts inside the steering's range rather than 0.1 to 0.7 V above it, and the
  detector's own start is over before the loop acts.

The replica's source node first floated a diode's drop below ctl while the cell was idle, and
the model bench's block deck, which holds the idle cell beside the blocks, then ran past its 25
minutes at ff with res and cap high, -20 C, 1.98 V (``make records``, and again beside two
other runs), where the old cell took 10 minutes (a scratch configuration of the same bench on
the old cells). A pfet now holds that node at vdd while idle, and the block deck takes 9
minutes there.

An ideal clamp of ctl to steerref +-0.15 V in a scratch copy (a behavioural current source,
not a circuit) had shown the idea first: the oscillator held 21 to 33 mV at codes 0, 64 and 127
at tt, ss_cold, ff_hot and this crossing, but still took 22 to 27 us to start here, which the
preset shortens.

With both, on the cells of commit 686f410 (before that pfet), at the same crossing: the hold
bench gives 20.4 mV at 1016.5 kHz at code 64 (ratio 0.987), and one whole calibration ends on
loop code 59 at 986.4 kHz with 2.2 uA of calibration-only current (``signoff sim
signoff/calibration.toml hold`` and ``tune``, 2026-12-26). At 27 C on the same process and
passives, loop codes 0, 40, 64, 80 and 127 regulate at 21 to 27 mV after 200 us (a scratch
configuration with the same cells). The osc bench at tt, ss_cold and ff_hot (``signoff sim
signoff/karbiquad.toml osc --corner tt,ss_cold,ff_hot -j 3``) starts in 5.9 to 11.3 us,
against 15.6 to 23.5 us before, so osc_start is now met; the ratio at code 0 rose
from 0.951 to 0.960 to 0.962 to 0.965, since the anti-windup lets the amplitude there settle a
little lower, and osc_frequency, at -1.64 % worst, stays open. The offstate bench reads 4.87 nA
at ff_hot with en low and osc high (the same run).

``make osc-crossings`` then ran the oscillator at codes 0, 64 and 127 over 54 crossings of
process, passives, supply and temperature (doc/crossings.rst): every oscillation settles at
21.8 to 31.3 mV peak at w1 and starts within 17.4 us, and the largest cycle of w1 anywhere is
56.1 mV, where the biquad grows by itself during the preset at code 127.

CI time
-------

The whole CI script no longer holds 30 minutes on 8 cores. A run on a fresh clone of commit
86012df (2026-12-25) was stopped after 46 minutes, with the filter's configuration not past its
benches and the yield run at 58 of its 60 samples; the run of commit ad9ef8f is recorded in
the README. What costs, from the first run's run folders (wall time of each bench's run, with
the other configurations beside it):

- the yield configuration: 60 loop trims of about 110 s of CPU each (an operating point, with
  dynamic gmin stepping, and an AC run for each of some 21 loop codes), about 110 CPU-minutes,
  against 27 before the DAC was drawn and the calibration cells joined the filter;
- the model bench: 12 to 19 minutes a corner (it timed out at ff_hot at its old 20 minutes,
  so its time-out is now 45);
- the offstate bench: 7 to 11 minutes a corner, its 361 DC points with en low each going
  through gmin stepping. The cause named in the plan (floating nodes of the VDBAs alone with
  en low) was not mended;
- the osc bench, 7 to 10 minutes a corner, and the abort run, 9 minutes at tt;
- each block configuration runs DRC on the drawn DAC again (about 4 minutes each).

Tried: the configurations side by side (five cores for the filter, three for the yield run,
one for each block). Not tried yet: a shorter loop-trim search for the yield run, mending
the offstate bench's floating nodes, and running the DAC's DRC once. The tune bench (23
minutes at tt since its deck keeps trtol at 7; "One whole calibration in ngspice") is not in
CI at all.

What the run of commit 3420161 (2026-12-25, fresh clone, empty HOME) shows after the cuts:

- the offstate, vdba and model benches no longer sweep the large decks ("DC sweeps in the
  kit's HSPICE mode"): alone, offstate takes 15 to 22 s a corner, vdba 8 to 9 s and the
  model 6 minutes at tt;
- the yield run's loop-trim search takes six codes a sample instead of about 21, and its later
  runs start from node sets: 42.5 CPU-minutes against 148;
- the trim search starts from node sets, which saves about a minute at tt and nothing at
  ff_hot;
- the filter's benches are listed longest first, and the filter's run may use all eight
  cores, the yield run two.

The whole script took 45 min 58 s and 278 CPU-minutes, all six configurations green. The
tune bench joined the filter's configuration in the same commit, with its three whole
calibrations (23 minutes alone at tt; 32 to 33 minutes each beside the rest), and the filter's
run ended with them and the planted faults after them; the yield run, the last to end before
them, ended at 29.4 minutes. Not tried yet: a longer maximum step than the tune bench's 20 ns
(it would move the counts), an earlier cal to shorten the 200 us before osc rises, and running
the DAC's DRC (8 minutes beside the rest in kbq_dac's own configuration) once for all
configurations.

The run of commit b7cf44d (2026-12-26, fresh clone, empty HOME) adds signoff/calibration.toml
on two cores, whose whole calibration at ff with res and cap high, -20 C, 1.8 V took 34.5
minutes beside the rest, and its hold run 15 minutes. The tune bench's three calibrations took
30 to 32 minutes each, and the whole script took 43 min 5 s and 279 CPU-minutes.
