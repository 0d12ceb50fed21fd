Malgap VREF over temperature
.include ../ip/malgap.spice
.param cload=20p iload=0

* SUPPLY AND PD
Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 1
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref malgap
Cload vref 0 {cload}
Iload vref 0 {iload}

* a power-up at the run's temperature; malgap.temperature runs this circuit at 27 C, steps it down to
* -40 C and up to 150 C from each settled state, and checks the steps against power-ups at both ends
.control
tran 100n 40u
wrdata tc_power_up.dat v(vref)
.endc
.end
