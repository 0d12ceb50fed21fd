Malgap supply current in sleep
.include ../ip/malgap.spice
.param cload=20p iload=0

* SUPPLY AND PD
Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 1
Vpd pdsrc 0 PWL(0 0 10u {vdd})
Rpd pdsrc pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref malgap
Cload vref 0 {cload}
Iload vref 0 {iload}

.tran 100n 120u
.meas tran isup avg i(Vsup) from=100u to=120u
.meas tran ipd_ua param='-isup*1e6'
.meas tran vref_sleep_v max v(vref) from=100u to=120u
.end
