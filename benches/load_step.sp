Malgap load step, 0 to 20 uA and back
.include ../ip/malgap.spice
.param cload=20p

* SUPPLY AND PD
Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 1
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

* MACRO AND LOAD STEP
* edges of 100 ns: 0 to 20 uA at 40 us, held 40 us, back to 0 at 80 us
xdut vdd 0 pd vref malgap
Cload vref 0 {cload}
Vload vref load 0
Iload load 0 PWL(0 0 40u 0 40.1u 20u 80u 20u 80.1u 0)

* the load current is written beside VREF to show that each step happened
.control
tran 50n 120u
set wr_singlescale
set wr_vecnames
wrdata load_step.dat v(vref) i(vload)
.endc
.end
