Malgap supply rejection
.include ../ip/malgap.spice
.param cload=20p iload=0

* SUPPLY AND PD
Vsup vsup 0 DC {vdd} AC 1
Rsup vsup vdd 1
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref malgap
Cload vref 0 {cload}
Iload vref 0 {iload}

* malgap.settled runs this deck at the power-up's state: a transient operating
* point, kept by option keepopinfo and written as op_psrr.dat, which it checks
* against a power-up run before the figure counts
.control
ac dec 20 100 10Meg
let psrr_gain = mag(v(vref)/v(vdd))
set wr_singlescale
set wr_vecnames
wrdata psrr.dat psrr_gain
setplot previous
wrdata op_psrr.dat v(vref) v(xdut.starved)
.endc
.end
