Malgap supply dip to 1.2 V for 5 us
.include ../ip/malgap.spice
.param cload=2p

* SUPPLY AND PD
Vsup vsup 0 PWL(0 0 10u {vdd} 40u {vdd} 41u 1.2 46u 1.2 47u {vdd})
Rsup vsup vdd 1
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref malgap
Cload vref 0 {cload}
* 20 uA at 1.2 V: the load is powered from the same domain, so its current falls with VREF,
* where an ideal sink would drag VREF below ground once the supply has gone
Rload vref 0 60k

* MB's current, from its cascode
.save all @n.xdut.xout.xmbcas.nsg13_hv_pmos[ids]

* settling counts from the start of the supply's return
.control
tran 10n 80u
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vref)
meas tran lowest_vref_v min v(vref) from=40u to=80u
meas tran lowest_va_v min v(xdut.va) from=40u to=80u
meas tran lowest_vb_v min v(xdut.vb) from=40u to=80u
meas tran mb_peak max @n.xdut.xout.xmbcas.nsg13_hv_pmos[ids] from=40u to=80u
let mb_peak_ua = mb_peak*1e6
print mb_peak_ua
.endc
.end
