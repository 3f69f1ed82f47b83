* LOOP PINS, LOW
* loop_select, loop0 to loop6 and osc from pin drivers, each at its parameter of the same name
* times vdd: a bench sets the loop's code with alterparam and reset. osc also rises to vdd at
* osc_rise in a transient, which no bench reaches unless it sets osc_rise.
.param loop_select=0 loop0=0 loop1=0 loop2=0 loop3=0 loop4=0 loop5=0 loop6=0 osc=0 osc_rise=1
vloop_select loop_select_in 0 {loop_select*vdd}
vloop0 loop0_in 0 {loop0*vdd}
vloop1 loop1_in 0 {loop1*vdd}
vloop2 loop2_in 0 {loop2*vdd}
vloop3 loop3_in 0 {loop3*vdd}
vloop4 loop4_in 0 {loop4*vdd}
vloop5 loop5_in 0 {loop5*vdd}
vloop6 loop6_in 0 {loop6*vdd}
vosc osc_in 0 dc {osc*vdd} pwl(0 {osc*vdd} {osc_rise} {osc*vdd} {osc_rise+1n} {vdd})
xloop_select loop_select_in loop_select vdrv 0 kbq_pin_driver
xloop0 loop0_in loop0 vdrv 0 kbq_pin_driver
xloop1 loop1_in loop1 vdrv 0 kbq_pin_driver
xloop2 loop2_in loop2 vdrv 0 kbq_pin_driver
xloop3 loop3_in loop3 vdrv 0 kbq_pin_driver
xloop4 loop4_in loop4 vdrv 0 kbq_pin_driver
xloop5 loop5_in loop5 vdrv 0 kbq_pin_driver
xloop6 loop6_in loop6 vdrv 0 kbq_pin_driver
xosc osc_in osc vdrv 0 kbq_pin_driver
