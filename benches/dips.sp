Malgap supply dips to several depths
.include ../ip/malgap.spice
.param cload=2p edge=1u

* SUPPLY AND PD
* 5 us dips to 2.1, 1.8, 1.6, 1.4, 1.0, 0.5 and 0 V, edges of 1 us (or 10 us), 47 us apart; the window
* from 1.4 to 1.7 V is where the first stage starves while MB and the follower still run
Vsup vsup 0 PWL(0 0 10u {vdd} 60u {vdd} {60u+edge} 2.1 {65u+edge} 2.1 {65u+2*edge} {vdd} 107u {vdd} {107u+edge} 1.8 {112u+edge} 1.8 {112u+2*edge} {vdd} 154u {vdd} {154u+edge} 1.6 {159u+edge} 1.6 {159u+2*edge} {vdd} 201u {vdd} {201u+edge} 1.4 {206u+edge} 1.4 {206u+2*edge} {vdd} 248u {vdd} {248u+edge} 1.0 {253u+edge} 1.0 {253u+2*edge} {vdd} 295u {vdd} {295u+edge} 0.5 {300u+edge} 0.5 {300u+2*edge} {vdd} 342u {vdd} {342u+edge} 0.0 {347u+edge} 0.0 {347u+2*edge} {vdd})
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

* highest VREF after each dip, and VREF over the last 5 us before the next; steps of a fiftieth of the
* edge: 20 ns on 1 us edges, where the peaks move with the step
.tran {edge/50} 389u
.meas tran peak_21_v max v(vref) from=60u to=107u
.meas tran back_21_v avg v(vref) from=102u to=107u
.meas tran peak_18_v max v(vref) from=107u to=154u
.meas tran back_18_v avg v(vref) from=149u to=154u
.meas tran peak_16_v max v(vref) from=154u to=201u
.meas tran back_16_v avg v(vref) from=196u to=201u
.meas tran peak_14_v max v(vref) from=201u to=248u
.meas tran back_14_v avg v(vref) from=243u to=248u
.meas tran peak_10_v max v(vref) from=248u to=295u
.meas tran back_10_v avg v(vref) from=290u to=295u
.meas tran peak_05_v max v(vref) from=295u to=342u
.meas tran back_05_v avg v(vref) from=337u to=342u
.meas tran peak_00_v max v(vref) from=342u to=389u
.meas tran back_00_v avg v(vref) from=384u to=389u
.meas tran peak_v max v(vref) from=60u to=389u
.meas tran lowest_v min v(vref) from=60u to=389u
.meas tran mb_peak max @n.xdut.xout.xmbcas.nsg13_hv_pmos[ids] from=60u to=389u
.meas tran mb_peak_ua param='mb_peak*1e6'
.end
