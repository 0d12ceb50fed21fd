Malgap VREF at no load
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

.tran 50n 50u
.meas tran vref_v avg v(vref) from=40u to=50u
.meas tran vref_mv param='vref_v*1000'

* headroom of the output stage's follower
.meas tran vg_v avg v(xdut.vg) from=40u to=50u
.meas tran x_v avg v(xdut.xout.x) from=40u to=50u
.meas tran mf_vsd_v param='vref_v-x_v'

* the error amplifier's input offset, which the loop leaves between VA and VB
.meas tran va_v avg v(xdut.va) from=40u to=50u
.meas tran vb_v avg v(xdut.vb) from=40u to=50u
.meas tran vos_mv param='(va_v-vb_v)*1000'

* room on the input pair's drains, and the starved-stage detector at rest
.meas tran tail_v avg v(xdut.xamp.tail) from=40u to=50u
.meas tran drain_v avg v(xdut.xamp.n0) from=40u to=50u
.meas tran pair_vsd_v param='tail_v-drain_v'
.meas tran starved_v avg v(xdut.starved) from=40u to=50u
.end
