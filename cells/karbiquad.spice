* Wire loads: 2 fF on each internal net of a block cell, and 5 fF on each net that runs between
* blocks here. Pins get their load from the bench. A drawn block carries none: its extracted
* netlist brings its own.

.subckt karbiquad vdd vss en code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 osc cmp inp inn out

* BIAS AND TUNING
xbias vdd vss en pbias nbias vref vrz vcas well kbq_bias
xdac vdd vss pbias code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 ib1 ib2 kbq_dac

* BIQUAD
xvdba1 vdd vss vref w2 z1 w1 ib1 nbias en well kbq_vdba1
xvdba2 vdd vss w1 w2 z2 w2 ib2 nbias en vcas well vref osc kbq_vdba2
* C1 = 1.46 pF and C2 = 3.65 pF (r = 2.5) put code 8 near 1.0 MHz at tt
* C1 top plate on z1, bottom plate lifted by inp
xc1 z1 inp sky130_fd_pr__cap_mim_m3_1 w=26.86 l=26.86
xc2 z2 vss sky130_fd_pr__cap_mim_m3_1 w=42.56 l=42.56
* R = 200 kOhm centres Q at tt with the four drawn blocks extracted, same width as Rb so that
* gm2 R tracks over corners
xr z2 vrz vss sky130_fd_pr__res_high_po w=0.35 l=200

* OUTPUT DRIVER
xout vdd vss z2 out nbias vcas kbq_outbuf

* CALIBRATION OSCILLATOR
* With osc high, a negative conductance at z2 and its amplitude loop on w1; idle otherwise.
xosc vdd vss en osc pbias w1 w2 vref z2 kbq_osc
* With osc high, w1 squared against vref for the tuning logic; out held low otherwise.
xcomp vdd vss w1 vref pbias en osc cmp kbq_comp

* inn stays open because the bandpass connection drives one plate of C1

* WIRE LOADS
cw_pbias pbias vss 5f
cw_nbias nbias vss 5f
cw_vref vref vss 5f
cw_vrz vrz vss 5f
cw_vcas vcas vss 5f
cw_well well vss 5f
cw_ib1 ib1 vss 5f
cw_ib2 ib2 vss 5f
cw_z1 z1 vss 5f
cw_z2 z2 vss 5f
cw_w1 w1 vss 5f
cw_w2 w2 vss 5f
cw_en en vss 5f
* the loop's code and osc, wired from the tuning logic
cw_loop_select loop_select vss 5f
cw_loop0 loop0 vss 5f
cw_loop1 loop1 vss 5f
cw_loop2 loop2 vss 5f
cw_loop3 loop3 vss 5f
cw_loop4 loop4 vss 5f
cw_loop5 loop5 vss 5f
cw_loop6 loop6 vss 5f
cw_osc osc vss 5f
cw_cmp cmp vss 5f

.ends karbiquad
