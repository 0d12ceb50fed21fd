Malgap with PD left open and charged high at power-up
.include ../ip/malgap.spice
.param cload=20p iload=0

* SUPPLY, PD PIN CAPACITANCE ONLY
* the pin starts at the full supply voltage, as after a driver that held it high lost power
Vsup vsup 0 PWL(0 0 2u {vdd})
Rsup vsup vdd 1
Cpin pd 0 1p
.ic v(pd)={vdd}

* MACRO AND LOAD
xdut vdd 0 pd vref malgap
Cload vref 0 {cload}
Iload vref 0 {iload}

.tran 100n 300u
.meas tran vref_v avg v(vref) from=280u to=300u
.meas tran pd_v avg v(pd) from=280u to=300u
.end
