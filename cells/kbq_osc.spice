.subckt kbq_osc vdd vss en osc pbias w1 w2 vref z2
* Calibration-only conductance at z2, negative or positive as its amplitude loop on w1 sets it. With osc or en low
* every current source's gate sits at vdd and every mirror node at its rail, so the cell
* draws leakage only, and w1 and w2 see one switch's junction each.
* Wire load rule: 2 fF on each internal net; ports get theirs at the top level.
* Junctions: as=ad=w*0.29, ps=pd=2*(w+0.29).

* RUN = OSC AND EN
* l=0.5 against leakage at ff_hot
xrun_nand_osc_p runb osc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrun_nand_en_p runb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrun_nand_osc_n runb osc nandmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrun_nand_en_n nandmid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrun_p run runb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrun_n run runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_runb runb vss 2f
cw_nandmid nandmid vss 2f
cw_run run vss 2f

* GATED PBIAS
* pb is pbias while running and vdd otherwise, so that no source here loads pbias when idle.
* The pass gate is long: at l=0.15 its leakage from pb at vdd into pbias left the bias in its
* off state in the operating point at ff_hot.
xpb_pass_n pb run pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpb_pass_p pb runb pbias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpb_off pb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_pb pb vss 2f

* INPUT SWITCHES
* nfets at the w level, as VDBA2's calibration switches. Idle, the pairs' gates rest at vss,
* reference side included, and not at vref: the pairs' sources and wells float when idle,
* and with the gates at vref the filter's supply rejection at f0 fell from 50 to 41 dB at
* ff_hot (design notes).
xw2_switch w2s run w2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xw2_rest w2s runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xw1_switch w1s run w1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xw1_rest w1s runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xvref_switch vrefs run vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xvref_rest vrefs runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_w2s w2s vss 2f
cw_w1s w1s vss 2f
cw_vrefs vrefs vss 2f

* CONDUCTANCE AT Z2
* In osc mode the biquad alone is damped by up to 2.3 uS at z2 at loop code 0, but grows by up
* to 0.5 uS at code 127 (ff_hot), where the VDBAs' lag outweighs 1/R (hand runs without this
* cell, 2026-12-25, in the design notes). So the loop must be able
* to add damping as well as take it away: two equal pairs of opposite sign, and an nfet pair
* that steals one pair's worth of tail current from one or the other as ctl moves.
* negative pair from w2 against vref, in a well of its own at its source for headroom
xneg_source1 negsrc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xneg_source2 negsrc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xneg_source3 negsrc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xneg_source4 negsrc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xneg_source5 negsrc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xneg_source6 negsrc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xneg_signal da w2s negsrc negsrc sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xneg_reference db vrefs negsrc negsrc sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
cw_negsrc negsrc vss 2f
* positive pair, drains crossed
xpos_source1 possrc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpos_source2 possrc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpos_source3 possrc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpos_source4 possrc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpos_source5 possrc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpos_source6 possrc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpos_signal db w2s possrc possrc sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpos_reference da vrefs possrc possrc sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
cw_possrc possrc vss 2f
* steering: ctl high steals from the negative pair, low from the positive one, against
* steerref; each pair and the sink take six units
xsteer_level_source steerlevel pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsteer_level steerlevel steerlevel vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsteer_sink1 steersrc steerlevel vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsteer_sink2 steersrc steerlevel vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsteer_sink3 steersrc steerlevel vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsteer_sink4 steersrc steerlevel vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsteer_sink5 steersrc steerlevel vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsteer_sink6 steersrc steerlevel vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsteer_neg negsrc ctl steersrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsteer_pos possrc steerref steersrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* the steering's reference two diodes high, so that the sink below the pair keeps its headroom
xsteer_ref_source steerref pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsteer_ref_upper steerref steerref steermid vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsteer_ref_lower steermid steermid vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw_steerref steerref vss 2f
cw_steermid steermid vss 2f
cw_steerlevel steerlevel vss 2f
cw_steersrc steersrc vss 2f
* da falls as w2 rises, and its copy sinks from z2; db rises, and its copy sources into z2
xda_diode da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xz2_sink z2 da vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdb_diode db db vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdb_mirror po db vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpo_diode po po vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xz2_source z2 po vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* idle, the output devices' gates sit at their rails
xda_off da runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdb_off db runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpo_off po run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_da da vss 2f
cw_db db vss 2f
cw_po po vss 2f

* AMPLITUDE DETECTOR
* w1's mean, 1 MOhm into 1 pF (160 kHz)
xmean_resistor w1s w1mean vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
xmean_cap w1mean vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cw_w1mean w1mean vss 2f
* Gain stage: pair from w1 against its mean into 3 MOhm loads at 200 nA a side. In weak
* inversion each output swings (gm/I) times the load's level over two times w1, so the loads
* sit at 0.6 V, where the nfet detector still has headroom.
xgain_source1 gainsrc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgain_source2 gainsrc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgain_source3 gainsrc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgain_source4 gainsrc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgain_a ra w1s gainsrc gainsrc sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgain_b rb w1mean gainsrc gainsrc sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xload_a ra vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=405
xload_b rb vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=405
cw_gainsrc gainsrc vss 2f
cw_ra ra vss 2f
cw_rb rb vss 2f
* the loads' level, two units into a third load
xlevel_source1 rlevel pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlevel_source2 rlevel pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlevel_load rlevel vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=405
cw_rlevel rlevel vss 2f
* Full-wave detector: nfets on ra and rb against four on the level, on a common source that
* a 200 nA sink and 0.5 pF hold. The mean current of a device in weak inversion grows as
* I0(A / n UT): the loop holds two thirds of the pair's current equal to the level's,
* which is I0 = 3, A near 2.3 n UT at the gain stage's outputs.
xdet_a dab ra detsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdet_b dab rb detsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdet_level1 dlevel rlevel detsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdet_level2 dlevel rlevel detsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdet_level3 dlevel rlevel detsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdet_level4 dlevel rlevel detsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdet_sink1 detsrc steerlevel vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdet_sink2 detsrc steerlevel vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdet_cap detsrc vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
cw_detsrc detsrc vss 2f
* two thirds of the pair's current source into ctl; the level's current sinks from it
xdab_diode1 dab dab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdab_diode2 dab dab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdab_diode3 dab dab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xctl_source1 ctl dab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xctl_source2 ctl dab vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdlevel_diode dlevel dlevel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdlevel_mirror nlevel dlevel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnlevel_diode nlevel nlevel vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xctl_sink pulldown nlevel vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdab_off dab run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdlevel_off dlevel run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnlevel_off nlevel runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_dab dab vss 2f
cw_dlevel dlevel vss 2f
cw_nlevel nlevel vss 2f

* LOOP FILTER
* integrator with a zero for the envelope's own integration, and a pole against ripple
xctl_ripple ctl vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xctl_zero ctl ctlint vss sky130_fd_pr__res_xhigh_po w=0.35 l=540
xctl_cap ctlint vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Idle, ctl and ctlint rest at vdd.
xctl_preset ctl run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_ctl ctl vss 2f
cw_ctlint ctlint vss 2f

* ANTI-WINDUP
* The level current pulls ctl down through a replica of the steering pair, sixteen times as
* wide on ctl's side, so that with no amplitude ctl comes to rest 0.1 to 0.16 V below
* steerref, where the negative pair keeps 96 to 98 % of its tail. Without it ctl ran on to
* 0.4 V while the oscillation was still small, and w1 overshot into the biquad's own limit
* cycle, which the positive pair cannot damp.
xdown_ctl1 ctl ctl pulldown vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdown_ctl2 ctl ctl pulldown vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdown_ctl3 ctl ctl pulldown vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdown_ctl4 ctl ctl pulldown vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdown_ref vdd steerref pulldown vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* idle, pulldown sits at vdd with ctl rather than floating a diode's drop below it
xpulldown_off pulldown run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_pulldown pulldown vss 2f

* PRESET
* For 3 to 5 us after run rises, ctl and ctlint are held at steerref, where the two pairs
* cancel, so that the loop starts inside the steering's range rather than 0.1 to 0.7 V above
* it, and the detector's own start is over before the loop acts. The timer is one unit into
* its capacitor, emptied while idle.
xtimer_source timer pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtimer_cap timer vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xtimer_reset timer runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* long L against the crowbar current while the timer ramps through the threshold
xfresh_p fresh timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfresh_n fresh timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* PRESETB = NAND(RUN, FRESH)
xpreset_run_p presetb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpreset_fresh_p presetb fresh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpreset_run_n presetb run presetmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpreset_fresh_n presetmid fresh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* pfets, since steerref sits 1.0 to 1.5 V up; l=1 against leakage from ctl at vdd while idle
xpreset_ctl ctl presetb steerref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpreset_ctlint ctlint presetb steerref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_timer timer vss 2f
cw_fresh fresh vss 2f
cw_presetb presetb vss 2f
cw_presetmid presetmid vss 2f
.ends kbq_osc
