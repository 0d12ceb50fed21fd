Malgap wake-up from PD release
.include ../ip/malgap.spice
.param cload=20p iload=0

* SUPPLY AND PD
Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 1
Vpd pdsrc 0 PWL(0 0 10u {vdd} 20u {vdd} 20.01u 0)
Rpd pdsrc pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref malgap
Cload vref 0 {cload}
Iload vref 0 {iload}

* MB's current, from its cascode
.save all @n.xdut.xout.xmbcas.nsg13_hv_pmos[ids]

.control
tran 50n 70u
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vref)
* the start-up for the datasheet's curve, in a file of its own, since malgap.measure reads every
* column of wake.dat as VREF: KICK, the bias loop's node that the start-up lifts, and SENSE, the
* kick's gate, which the running bias pulls down
wrdata startup.dat v(xdut.kick) v(xdut.xstartup.sense)
meas tran lowest_vref_v min v(vref) from=20u to=70u
meas tran lowest_va_v min v(xdut.va) from=20u to=70u
meas tran lowest_vb_v min v(xdut.vb) from=20u to=70u
meas tran mb_peak max @n.xdut.xout.xmbcas.nsg13_hv_pmos[ids] from=20u to=70u
let mb_peak_ua = mb_peak*1e6
print mb_peak_ua
.endc
.end
