Design review
=============

The plan was reviewed before any circuit was drawn, against the specification alone. Each
finding below was shown with a worked case. The fixes are in the plan and in the cells, and the
last column names the test or run that covers the case. R10 and R11 come from the review of a
later change, an enable input on each VDBA, which was reviewed in the same way before it was
built. R12 to R15 come from a review of the first cut's corners, benches and crossings, and each
changed a bench, a configuration or a cell.

R16 to R23 come from the review of the plan for on-chip tuning: the calibration oscillator, the
tuning logic and the repairs before them. The calibration oscillator, the comparator and the
tuning logic with its bench and flow are built, and the closed-loop run of tune_f0 (R17)
runs in CI at every corner. R24 to R31 come from two reviews of the supply rejection repairs,
each made by a reviewer who had only the specification and the plan of the change, before the
change was built into the cells. The first reviewed a reference level from five bias units
with one bypass (R24 to R27), the second the form that was built, with the cascodes and the
quiet n-well (R28 to R31).

R32 to R38 come from the review of the plan to draw every block. Two faults (R32, R33) were
found by reading the built filter after the supply repairs, its waveforms and netlists, and a
reviewer who had only the specification and the plan of the drawn filter then worked the
rest by hand. R39 was found by a calibration run at a crossing.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The follower gain b was left out of the filter equations. With b = 0.83 from the body
       effect and the first transconductances of 25 and 10 uS, f0 is 0.83 MHz at tt and code 15
       misses 1.0 MHz at ss_cold, so the trim row fails and a model without b is 20 % high.
     - serious
     - b enters every filter equation, gm1 and gm2 are 30 and 12 uS, the tuning range is stated
       with b
     - trim (f0_trimmed, tuning_low, tuning_high); vdba prints b; model (model_f0, b1 and b2
       in every code's parameters)
   * - R2
     - Q was not centred. The 5 kOhm source in series with C1 lowers Q to 1.82 at tt and 1.75 at
       ff_hot, 0.1 uS at z1 takes ff_hot below 1.7, and a VDBA that meets its peaking limit with
       its loop at 20 MHz lags enough to give Q = 2.42 at tt.
     - serious
     - full 1/Q expression with the source, the z conductances and the VDBA phase; R chosen
       after the phase is measured; follower pole and DFVF loop above 30 MHz; lag spread at
       most 1 degree per VDBA
     - trim (q_trimmed at every corner); vdba prints phase and z resistance; the model carries
       the source, z admittances and lags of every code (model, q_err_pct printed)
   * - R3
     - vref as a bias current through a resistor carries about five times the core's Vt
       mismatch, a sigma of 9 to 19 mV before the transconductor is counted.
     - serious
     - vref from a res_high_po divider of vdd with a MIM bypass
     - offset (output_offset, 30 samples)
   * - R4
     - The start-up row could not see a dead bias: a core stuck at zero settles at once, en edges
       were not judged, a start-up branch left on is invisible, and 30 dead offset samples give
       a sigma of zero.
     - serious
     - the startup bench reports a core below half its design value as not settled within its
       window, which fails the row, and judges en 1 to 0 to 1 (startup_enable); the offset bench
       fails outside vref plus or minus 100 mV and on a dead bias; every trim analysis checks the
       core voltage
     - startup (startup, startup_enable); offset; trim; the start-up fault
   * - R5
     - The noise budget had no follower terms; the w2 follower alone gives about 50 uVrms.
     - moderate
     - follower terms added, target 160 uVrms against the specification's 250
     - trim (output_noise at every corner); model prints each block's share of the noise
   * - R6
     - The trim step at ff_hot fell on the coarsest step, and the res and cap low cold crossing
       needs code 0 at or below 0.744 MHz at typical.
     - moderate
     - range at typical 0.70 to 1.38 MHz (base current of 12 LSB)
     - trim (f0_trimmed, tuning rows); crossings run outside CI (doc/crossings.rst), and the
       model's tuning at the crossings (make records, doc/datasheet.rst)
   * - R7
     - A dummy capacitor on inn did not balance the mixer at f0.
     - moderate
     - inn is left unloaded; the filter answers to half of the differential input
     - function prints gain_db
   * - R8
     - Command benches that start ngspice once per code would load the models 64 times a
       corner.
     - moderate
     - the trim bench runs its 16 codes in one ngspice start with alterparam, and the model
       bench its 16 filter codes in one start and all its block runs in another
     - sign-off run time in the README
   * - R9
     - The rows that bind the extracted VDBA1 (f0, Q, noise, THD, start-up) sit in a
       configuration that simulates the schematic. Layout capacitance on the DFVF and mirror
       nodes that adds 2 degrees of lag raises Q by about 7 %, so a schematic Q of 2.2 at ss_cold
       becomes 2.35 while q_trimmed still passes.
     - serious
     - kbq_vdba1 is drawn, and its layout is listed in the models configuration, so every bench
       there (function, trim, offset, startup, edges, vdba, offstate, qspread) simulates the
       netlist extracted in that run; a configuration of kind analog signs off the cell alone
       with DRC, LVS, extraction and vdba1_stability
     - sign-off runs of signoff/karbiquad.toml and signoff/kbq_vdba1.toml in CI (README
       results); the extracted cell lags 0.5 degree more than its schematic and Q rises from
       1.97 to 2.00 at tt
   * - R10
     - The first form of the VDBA enable pulled the DFVF control node D to vdd with en low.
       D then becomes the source of the input device MA, whose gate sits near ground with the
       bias off, so current runs vdd, pull-up, MA, X, MC, mirror: 42 uA at tt and 68 uA at
       ff_hot with en low, against 1.2 uA before the change.
     - serious
     - no pull-up; a pfet switch (w=2 l=0.5) in series with each flipped device, on enb from
       an inverter inside the VDBA, so every DC path from vdd passes an open switch or an
       unbiased sink
     - offstate (supply_off: the whole filter with en low, and both VDBAs with p and n swept)
   * - R11
     - Minimum-length enable switches leak at ff_hot: 3.7 nA for 0.42/0.15 and 52 nA for 1/0.15
       with 1.98 V across them, against 0.004 nA for 1/0.5.
     - moderate
     - the series switches are 0.5 um long; the local en inverters stay at 0.42/0.15, and
       their leakage is inside the offstate figure (0.60 nA at ff_hot)
     - offstate at ff_hot; vdba (gm at ff_hot)
   * - R12
     - The start-up rows see a 10 us supply ramp and en edges only. A 10 ms ramp couples little
       charge onto the dynamic start node, and a dip of vdd with en held high has no en edge,
       so a core left dead by either passes every row.
     - moderate
     - the edges bench ramps the supply over 10 ms with en tied to vdd, then dips vdd to 0.4 V
       for 200 us; both settling times are rows at every corner; a static branch was not
       needed (doc/design_notes.rst)
     - edges (startup_slow_ramp, startup_dip); crossings run
   * - R13
     - Trim corrects f0 but not Q, which rests on the DAC's 5:2 ratio, gm2 R and the VDBA lag.
       A mismatch sample could take Q out of 1.7 to 2.3 while every corner passes.
     - moderate
     - AC bench of the whole filter at code 8 with 30 fixed-seed mismatch samples; every
       sample's Q is held to the specification's window, and f0 of each sample is printed
     - qspread (q_mismatch)
   * - R14
     - The dead-bias threshold could be moved by an environment variable of the bench harness,
       and the decks carried the same level as a typed-in constant, so the two could part.
     - minor
     - one include, benches/core.spice, gives the design core voltage to the decks with
       .csparam, and the harness reads the same line
     - offset, vdba, vdba1, trim, startup, edges; the startup_gate fault
   * - R15
     - The crossings run found the VDBA1 schematic without wire loads peaking by 1.275 dB at
       ff with res and cap high, 1.98 V and -20 C, where the DFVF loop is least damped.
     - serious
     - the drawn cell puts about 7 fF on each control node and its extraction peaks by 0.002 dB
       there; the crossing is a fourth corner of the kbq_vdba1 configuration
     - vdba1 (vdba1_stability at ff_rc_high_cold, extracted); doc/crossings.rst
   * - R16
     - While the filter oscillates for calibration, w1 swings 2.5 times w2. A 60 mV peak at w2
       puts 150 mV on w1, below the follower sinks' floor at ss, 1.62 V and past VDBA2's 1 dB
       compression, worth about 10 % of frequency.
     - serious
     - a slow amplitude loop on the oscillator's tail holds w1 at 20 mV peak; the comparator
       squares w1
     - osc bench (amplitude at w1 and w2, oscillation against AC f0 at loop codes 0, 64 and
       127, every corner; osc_start and osc_frequency rows). The loop holds 18 to 31 mV at w1,
       not 20, and the osc_frequency row stands on the pending list (design notes,
       "Calibration oscillator")
   * - R17
     - Switching VDBA2's n input to vref removes VDBA2's lag from z2, so the oscillation runs
       1.05 to 1.4 % below the bandpass f0; with half a 2.5 % step and one count the loop's f0
       error reaches 3.1 to 3.5 %.
     - serious
     - the target count comes from the ratio of oscillation to AC f0 measured at tt (about 121,
       not 122), and the ratio is printed at every corner
     - osc bench (ratio per code and corner; the design ratio 0.97817 in benches/core.spice
       gives a target count of 119); the tune bench (benches/tune.py, one whole calibration
       with the logic in d_cosim) meets tune_f0 at every corner in the CI run of commit
       b7cf44d: 992.0, 992.0 and 997.1 kHz at tt, ss_cold and ff_hot (loop codes 31, 48
       and 15)
   * - R18
     - vref alone cannot give 30 dB of supply rejection: with the vref path removed the other
       paths still give between -38.7 and -24.2 dB at the output at 1 MHz.
     - serious
     - a path-share bench lifts every path alone; the non-vref paths are budgeted at -41 dB
     - paths bench (printed shares, doc/design_notes.rst); trim (psrr row, every corner:
       54.2, 52.6 and 56.5 dB in the CI run of commit b7cf44d)
   * - R19
     - A calibration with auto low searches blind: the mux follows auto, every window counts
       the pins' code, and the loop ends at its top code (2.2 MHz at tt).
     - serious
     - the tuning logic drives the mux select as auto or calibrating; kbq_dac takes the select
       as its own pin (loop_select)
     - logic bench (a calibration with auto low and the pins at code 4 searches the loop's
       code); the dac bench shows the select choosing between the pins and the loop bits
   * - R20
     - en falls during a calibration, or the oscillator does not start: the count freezes, every
       later window reads low, and done rises near the top code.
     - serious
     - en synchronised into the clk domain; abort on en low, a count below 61 or a window that
       does not close, keeping the previous code with done and osc low
     - logic bench (ten kinds of abort, each between two good calibrations: en held low, a
       short en pulse, cmp stopped or slow, a window that does not open or close, rst_n)
   * - R21
     - A reset to the middle of the loop code (28 LSB) puts f0 at 1.42 MHz at tt, so auto high
       before the first calibration leaves the filter off frequency.
     - moderate
     - the reset code equals pin code 8 (loop code 32, 20 LSB)
     - logic bench (reset test: loop code 32 and every output known after reset, logic_reset
       row); the dac bench prints that loop code 4c gives the current of pin code c
   * - R22
     - A separate neighbour window can return the upper code on a non-monotonic step while a
       lower code is nearer, so a check of "nearest" fails on its own planted case.
     - moderate
     - keep the two straddling counts already measured; the bench checks an error of at most
       half the local step plus one count
     - logic bench (64 drawn parts and a non-monotonic step at loop code 63 to 64, logic_bench
       row)
   * - R23
     - The 20 us settle rounds up to one clk period and the hand-back takes another, so nine
       windows take 1.65 ms, a fifth longer than planned for the longest ngspice run.
     - moderate
     - seven windows with R22's reuse, 1.28 ms
     - logic bench (calibration time 1312 us: a window's close is checked one clk edge later
       than planned, 43 periods); tune bench in the CI run of commit b7cf44d (1312 us from
       osc rising to done at every corner; each run 23 minutes alone at tt, 30 to 32 minutes
       in CI, the README's CI table)
   * - R24
     - Supply rejection stays below 30 dB at ss_cold (28.6 dB) with vref from the bias: the
       VDBA2 follower's drain path alone is -37.7 dB at the output, and the quads' n-well paths
       stay, so no change of vref reaches 30 dB.
     - serious
     - cascodes on the drains of the VDBA2 follower and the output driver, on a cascode level
       from the bias; the quads' n-well on its own RC-filtered net (R28 to R31)
     - paths bench (shares at f0 and 100 kHz, printed); trim (psrr row, every corner)
   * - R25
     - With five reference units the output level spreads by 8.73 mV (sigma, 30 samples at
       tt) against the 8 mV row: the units against the pbias diode give 2.7 % and the core
       1.6 % of vref.
     - serious
     - twelve units and the bias core at twice its units (ten pbias diodes): 7.59 mV in the
       sign-off run
     - offset (out_level row, 30 samples)
   * - R26
     - With en low the reference units leak into the held bypass: vref reaches 1.47 V after a
       10 s sleep at tt, and out is within 8 mV only 20.7 us after en rises.
     - moderate
     - Rref stays connected with en low, so vref sleeps at vss; it is within 1 % 11.6 to
       17.5 us after en rises at the three corners
     - startup (vref_enable_us, printed)
   * - R27
     - vref from the bias is highest hot: 0.263 V at ss, 1.62 V, 85 C, and 0.29 V with three
       sigma of mismatch, above the 0.27 V window written for a divider.
     - minor
     - none to the circuit: the reviewer's operating points keep every device saturated at
       that crossing, the least margin 93 mV (VDBA1's flipped device, ss, res and cap low,
       -20 C)
     - not rerun with the final cells: the crossings run (make crossings) is recorded in
       doc/crossings.rst with the cells of its date
   * - R28
     - The quiet n-well as first planned would carry the VDBA1 follower's 1.86 uA, because its
       drain reached vdd through the tap ring; the well would sit 0.34 V low at ff_hot and
       forward-bias the switch sources.
     - serious
     - vdd has its own metal in kbq_vdba1 for the follower drain, the supply switch sources and
       the enable pfet; the ring and the dummies are on well
     - kbq_vdba1 sign-off (LVS with well as its own port, DRC); paths bench (well share)
   * - R29
     - On a fast supply edge the filtered well lags vdd, and the p+ sources at vdd inside it
       are forward biased: 0.78 V after a dip to 0.4 V with 1 us edges at ss_cold.
     - serious
     - a pfet clamp from vdd to well; it does not act at ss, -20 C, where its threshold is about
       0.9 V, and the well's own junctions then limit the step (0.89 V with 100 ns edges at
       ss_cold, 0.78 V with 1 us edges), while the core still restarts within 5 us
     - edges (startup_dip row, every corner; v(well) saved); by hand with 100 ns edges at
       ss_cold. Not covered: the substrate current of the forward-biased junctions, which
       ngspice does not model
   * - R30
     - 30 dB at every corner was not shown: the remaining shares added in phase give -36.5 dB,
       and a schematic bench of the reviewer gave about 50 dB against the path bench's 27 to
       28 dB.
     - moderate
     - the path bench was run on the extracted VDBA1 after the change at the three corners; its
       shares add up to the whole within 1 %. On the schematic it gives 28.9 dB before the
       well change (tt), close to the extraction, so the reviewer's 50 dB came from another
       set-up. After the change the whole (-59 dB at tt) lies 12 dB below its largest shares,
       which partly cancel; the crossings and 30 mismatch samples at tt give 41.5 dB or more.
     - trim (psrr row at every corner, extracted VDBA1); paths bench
   * - R31
     - The start-up rows judge the core current only, and the new cascode level (1 pF charged
       by 100 nA) takes 13.6 us to come within 5 % at ss_cold.
     - minor
     - the cascode level's capacitor is 0.5 pF; the startup bench prints vref's settling after
       the ramp and after en
     - startup (vref_settle_us, vref_enable_us, printed); function (filtering rows)
   * - R32
     - vref from the bias settles at the slow pole of its two RC stages (3.2 us, 3.8 us with R
       and C high), so out is within 2 mV of its level only about 16 us (tt) to 18 us
       (ss_cold) after en rises, twice the 8 us before the repairs. A boost that only adds
       current ends 11 to 18 mV off after a 1 us dip of en.
     - serious
     - a boost that keeps the level: for a fixed time after the core's running detector
       fires, sixty more pbias units feed reflevel beside five more Rref units, and the second
       stage and the nbias filter are bypassed (doc/design_notes.rst, "Turn-on after en")
     - startup (turnon row, every corner: the worst of en low for 1 us, 5 us and 1 ms;
       each printed)
   * - R33
     - The quiet n-well held p+ diffusions at vdd, the supply switches and the enable pfet of
       each VDBA. A supply step leaves them forward biased against the well, 0.78 V with 1 us
       edges at ss_cold, and a well tied through 200 kOhm is a weak guard against latch-up.
     - serious
     - only the quad units and their dummies stay in the quiet well; the flipped devices,
       supply switches and enable pfet sit in a well at vdd; a substrate ring at vss runs
       round the quiet well; kbq_vdba1 redrawn so and kbq_vdba2 drawn so
     - edges (well_forward row, every corner, over a dip with 1 us edges and one with 100 ns
       edges, with each quiet-well net printed); DRC and LVS of both VDBAs
   * - R34
     - A short en pulse inside a calibration window stops every current and loses counts that
       the 61-count floor does not catch, so the search takes a bit the wrong way.
     - serious
     - en low sets an abort flag asynchronously, cleared by the next cal
     - logic bench (a 1 us en pulse between two clk edges inside a window); abort bench
       (the whole filter in transistors with kbq_tune in d_cosim, a 1 us en pulse inside the
       first window at tt: osc falls, done stays low and the loop code returns to 32; abort_en
       row)
   * - R35
     - CI would pass 30 minutes, because the configurations ran one after another, each on
       three cores, and the new block configurations and the calibrating run add to the sum.
     - serious
     - .ci/run starts every configuration at once with its own share of the cores. The
       Newton limits of the plan did not cure the slow decks: in the kit's HSPICE mode every
       point of a DC sweep starts cold, so the sweeps left the large decks (the VDBA decks
       find z by the secant method, the offstate bench sweeps the VDBAs alone, the model's
       block deck starts from code 8's levels with 7-point sweeps), and the loop-trim search
       of the yield run takes six codes a sample instead of about 21
       (doc/design_notes.rst, "DC sweeps in the kit's HSPICE mode")
     - CI run time, per configuration in the README: 43 min 5 s in the run of commit
       b7cf44d, over the 30 minutes, the whole calibrations setting the end
       (doc/design_notes.rst, "CI time")
   * - R36
     - The block rows miss most layout errors. Added capacitance on VDBA2's control and
       mirror nodes damps its DFVF loop, so its peaking falls while its lag grows and Q rises;
       too little peaks most at ff, res and cap high, -20 C.
     - moderate
     - vdba2_stability also at ff, res and cap high, -20 C; the filter's Q rows simulate
       every drawn leaf extracted; for the driver and the DAC, DRC and LVS are the layout
       checks
     - kbq_vdba2 configuration (four corners); karbiquad q_trimmed and q_mismatch with the four
       cells extracted; Q at the trimmed code before and after drawing VDBA2 at every corner
       in the design notes ("Q with every drawn block extracted"), which set R at 200 kOhm
   * - R37
     - A block configuration that takes the rest of the filter from schematics simulates every
       other drawn block bare, because a drawn block's schematic has lost its wire loads.
     - moderate
     - every configuration that simulates a drawn leaf lists it with its layout key, and the
       block benches take the bias and the DAC from the configuration rather than by include
     - each configuration's run (its extracted cells are listed in the run log)
   * - R38
     - out - vref is set by VDBA2's follower against the driver's, which sit in two cells, and
       out_level has little margin.
     - minor
     - the driver's follower sits at the cell's left edge, drawn like VDBA2's follower, to face
       it in the macro
     - kbq_outbuf drawn so (layout/kbq_outbuf.py, its follower at the left edge); the macro's
       extracted offset run is not built yet
   * - R39
     - At ff, res and cap high, -20 C, 1.8 V, ctl wound past the steering's range in a slow
       start; w1 entered the biquad's limit cycle; the calibration ended at 524 kHz.
     - serious
     - preset and anti-windup on ctl
     - signoff/calibration.toml; make osc-crossings
