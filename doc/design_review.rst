Design review
=============

The plan was reviewed before any circuit was drawn, against the specification alone. Each
finding below was shown with a worked case. The fixes are in the plan and in the cells, and the
last column names the test or run that covers the case. No row is pending: every part that a
row names exists. R10 and R11 come from the review of a later change,
an enable input on each VDBA, which was reviewed in the same way before it was built. R12 to R15
come from a review of the first cut's corners, benches and crossings, and each changed a bench,
a configuration or a cell.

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
