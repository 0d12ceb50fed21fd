Malgap with PD left open at power-up
.include ../ip/malgap.spice
.param cload=20p iload=0

* SUPPLY, PD PIN CAPACITANCE ONLY
Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 1
Cpin pd 0 1p

* MACRO AND LOAD
xdut vdd 0 pd vref malgap
Cload vref 0 {cload}
Iload vref 0 {iload}

.tran 100n 120u
.meas tran vref_v avg v(vref) from=100u to=120u
.meas tran isup avg i(Vsup) from=100u to=120u
.meas tran iq_ua param='-isup*1e6'
.meas tran pd_v max v(pd) from=100u to=120u
.end
