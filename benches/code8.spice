* SUPPLY, EN HIGH, CODE 8
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
xen high en vdrv 0 kbq_pin_driver
xc0 low code0 vdrv 0 kbq_pin_driver
xc1 low code1 vdrv 0 kbq_pin_driver
xc2 low code2 vdrv 0 kbq_pin_driver
xc3 high code3 vdrv 0 kbq_pin_driver
