Malgap load regulation, 0 to 20 uA sourced
.include ../ip/malgap.spice
.param cload=20p

* SUPPLY AND PD
Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 1
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

* MACRO AND LOAD STEP
xdut vdd 0 pd vref malgap
Cload vref 0 {cload}
Iload vref 0 PWL(0 0 60u 0 60.2u 20u)

* the shunt's current at no load and at full load shows the output stage's margin
.save v(vref) @n.xdut.xout.xms.nsg13_hv_nmos[ids]
.tran 100n 110u
.meas tran vref_0 avg v(vref) from=50u to=60u
.meas tran vref_20u avg v(vref) from=100u to=110u
.meas tran dv_mv param='abs(vref_0-vref_20u)*1000'
.meas tran vref_v param='vref_0'
.meas tran ms_current_0 avg @n.xdut.xout.xms.nsg13_hv_nmos[ids] from=50u to=60u
.meas tran ms_0_ua param='ms_current_0*1e6'
.meas tran ms_current avg @n.xdut.xout.xms.nsg13_hv_nmos[ids] from=100u to=110u
.meas tran ms_ua param='ms_current*1e6'
.end
