Malgap active supply current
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

* the load current comes from VDD too, so it is taken out of the figure
.tran 50n 70u
.meas tran isup avg i(Vsup) from=50u to=70u
.meas tran iq_ua param='(-isup-iload)*1e6'
.meas tran vref_v avg v(vref) from=50u to=70u
.end
