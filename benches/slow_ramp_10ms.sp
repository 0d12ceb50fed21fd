Malgap start-up on a 10 ms supply ramp
.include ../ip/malgap.spice
.param cload=20p iload=0

* SUPPLY AND PD
Vsup vsup 0 PWL(0 0 10m {vdd})
Rsup vsup vdd 1
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref malgap
Cload vref 0 {cload}
Iload vref 0 {iload}

* VREF only, in steps of at most 2 us, which keep the 10 ms run to minutes
.save v(vref)
.tran 2u 10.1m
.meas tran vref_v avg v(vref) from=10.09m to=10.1m
.meas tran peak_v max v(vref) from=0 to=10.1m
.end
