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

* malgap.settled seeds the operating point from a power-up transient;
* one away from the working range writes no data, so the figure fails
.control
op
let vref_op = v(vref)
print vref_op
if vref_op > 1.164 and vref_op < 1.236
  ac dec 20 100 10Meg
  let psrr_gain = mag(v(vref)/v(vdd))
  set wr_singlescale
  set wr_vecnames
  wrdata psrr.dat psrr_gain
end
.endc
.end
