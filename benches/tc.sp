Malgap VREF over temperature
.include ../ip/malgap.spice
.param cload=20p iload=0

* SUPPLY AND PD
* DC for the sweep; each power-up ramps it from zero in 10 us
Vsup vsup 0 DC {vdd}
Rsup vsup vdd 1
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

* MACRO AND LOAD
xdut vdd 0 pd vref malgap
Cload vref 0 {cload}
Iload vref 0 {iload}

* malgap.tcsweep powers the macro up at the corner's temperature, sweeps the temperature from there in
* DC both ways, and checks the sweep against power-ups at -40, 27 and 150 C; it writes its own control
.control
.endc
.end
