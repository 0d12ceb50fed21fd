Malgap wake-up after a 100 ns PD pulse
.include ../ip/malgap.spice
.param cload=20p iload=0 width=100n

* SUPPLY AND PD
Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 1
Vpd pdsrc 0 PWL(0 0 40u 0 40.01u {vdd} {40u+width} {vdd} {40.01u+width} 0)
Rpd pdsrc pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref malgap
Cload vref 0 {cload}
Iload vref 0 {iload}

.control
tran 100n 80u
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vref)
meas tran lowest_vref_v min v(vref) from=40u to=80u
.endc
.end
