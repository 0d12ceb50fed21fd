Malgap with PD driven high, then released
.include ../ip/malgap.spice
.param cload=20p iload=0

* SUPPLY AND PD
* the driver is a PMOS pull-up of the driving domain; it turns off at 30 us and leaves the pin's
* own capacitance at VDD
Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 1
Vgate gate 0 PWL(0 0 30u 0 30.1u {vdd})
Xdriver pd gate vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cpin pd 0 1p

* MACRO AND LOAD
xdut vdd 0 pd vref malgap
Cload vref 0 {cload}
Iload vref 0 {iload}

.tran 100n 300u
.meas tran vref_v avg v(vref) from=280u to=300u
.meas tran pd_v avg v(pd) from=280u to=300u
.end
