Malgap supply step, 2.7 to 3.6 V and back
.include ../ip/malgap.spice
.param cload=20p iload=0

* SUPPLY AND PD
* the step spans the whole supply range, 2.7 to 3.6 V, at every corner, so its levels do not
* follow {vdd}; edges of 0.9 us (1 V/us, as a regulator's output slews): up at 40 us, held
* 40 us, down at 80 us
Vsup vsup 0 PWL(0 0 10u 2.7 40u 2.7 40.9u 3.6 80u 3.6 80.9u 2.7)
Rsup vsup vdd 1
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref malgap
Cload vref 0 {cload}
Iload vref 0 {iload}

* the supply pin is written beside VREF to show that each step happened
.control
tran 50n 120u
set wr_singlescale
set wr_vecnames
wrdata supply_step.dat v(vref) v(vdd)
.endc
.end
