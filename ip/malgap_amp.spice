.subckt malgap_amp INP INN OUT N1 PB NB PZ PDI PDBI VDD VSS STARVED

* INPUT STAGE
XMTAIL TAIL PZ VDD VDD sg13_hv_pmos w=5u l=4u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ 2.5 uA from the flat PZ, so the first stage is not weakest when cold
* pair in its own well at the tail, weak inversion, 640 um2 each: the offset reaches VREF
* multiplied by 1/beta, about 12.5
XMINN N0 INN TAIL TAIL sg13_hv_pmos w=80u l=8u ng=1 ad=27.2p as=27.2p pd=160.68u ps=160.68u  $ 1.25 uA each, weak inversion
XMINP N1 INP TAIL TAIL sg13_hv_pmos w=80u l=8u ng=1 ad=27.2p as=27.2p pd=160.68u ps=160.68u  $ 1.25 uA each, weak inversion
* no leg switches: with N0 and N1 at VSS in sleep and the tail following the gates, the pair
* carries nothing, and switches driven from VDD starved its drains below a 1.7 V supply
* mirror W/L of 1 keeps its VGS low, so the pair keeps 0.35 V of VSD at ff_hot
XMLOADA N0 N0 VSS VSS sg13_hv_nmos w=24u l=24u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u  $ 1.25 uA at about 0.2 V of overdrive
XMLOADB N1 N0 VSS VSS sg13_hv_nmos w=24u l=24u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u  $ 1.25 uA at about 0.2 V of overdrive

* OUTPUT STAGE
XMGAIN OUT N1 VSS VSS sg13_hv_nmos w=16u l=8u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u  $ low Vdsat for VG down to 0.15 V
XMSOURCE OUT PB VDD VDD sg13_hv_pmos w=10u l=8u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 2.5 uA

* STARVED FIRST STAGE
* Below a supply of about 1.7 V the tail runs out of headroom while MB and the follower still run.
* A current comparator on DET weighs a copy of N0's current against a replica of the tail. While
* the first stage is starved, STARVED holds VG low (VREF at Vsg of MF) and parks N1 near its
* regulated level, so the VG clamp cannot wind N1 up.
* Hysteresis: while starved, XMHYS adds to the replica, so the detector trips at 46 to 51% of the
* first stage's current and releases at 73 to 79% (benches/blocks/detector.sp, extracted, every
* corner, 20 mismatch samples each).
* Without hysteresis DET sat between the rails while the supply crossed the threshold, and VG was
* released and pulled down several times. Released, VREF rises and lifts VA and VB, which takes about
* 20% from the tail near the threshold: with 18% of hysteresis the detector tripped once more on the
* 1 ms ramp, so it has 25 to 30%.
XMDETN DET N0 VSS VSS sg13_hv_nmos w=6u l=24u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ quarter of the mirror diode, 0.31 uA at full current
XMDETP DET PZ VDD VDD sg13_hv_pmos w=2u l=24u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ tail replica, 0.16 uA; 48 um2 for a small spread
XMHYS HYS PZ VDD VDD sg13_hv_pmos w=1u l=36u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 0.08 uA more while starved
XMHYSON DET STARVEDB HYS VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ on while starved
* Two inverters give STARVED full swing and a fast edge: XMPULLVG on DET itself held VG half on
* for 8 us while DET crossed the rails slowly near 1.6 V, and VREF overshot to 1.35 V on the 1 ms
* ramp. XMINV1P is weak: a strong one (4u/1u) raised the trip level on DET, and on the 10 us ramp at
* ss_hot, 20 pF, the detector no longer caught the start-up, so the clamp wound N1 up (19.7 us).
* The latch can stall the gmin stepping of a small-signal run's operating point; XMINV2P is weak, so
* STARVED settles at VSS first, and malgap/settled.py then finds the point by a transient.
XMINV1P STARVEDB DET VDD VDD sg13_hv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ threshold near VDD/2
XMINV1N STARVEDB DET VSS VSS sg13_hv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ long: little crossbar current while DET moves
XMINV2P STARVED STARVEDB VDD VDD sg13_hv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ weak: STARVED settles at VSS first
XMINV2N STARVED STARVEDB VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ drives XMPULLVG, XMPARK and the port
XMPULLVG OUT STARVED VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ beats MSOURCE's 2.5 uA
* N1 parks on a diode of its own, not on N0: the clamp's 5 uA, sent into N0, raised the detector's
* copy and released it before VREF was up, and the clamp then wound N1 up (3 to 5 us lost at wake).
* The diode runs at a twentieth of the mirror's density, so N1 parks 0.15 to 0.3 V low and VG steps
* up towards its regulated level at release; at a fortieth VREF overshot to 1.32 V on the 1 ms ramp.
XMPARK N1 STARVED PARK VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ switch, a few kohm with STARVED at VDD
XMPARKD PARK PARK VSS VSS sg13_hv_nmos w=24u l=6u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u  $ W/L 4, low: takes the clamp's 5 uA with little rise
XMPARKB PARKS PZ VDD VDD sg13_hv_pmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 0.25 uA, only while starved
XMPARKON PARK STARVEDB PARKS VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ on while starved

* N1 LIMIT
* The VG clamp lifts N1 (HOLD) with 5 uA while MS is off, as at wake until VREF passes Vsg of MF.
* A quarter copy of MGAIN weighs N1 against a PB reference and only its excess comes back as a
* sink on N1, so N1 stops about 0.2 V above its regulated level, where MGAIN still pulls VG to VSS,
* and the first stage has little to bring back when the clamp lets go.
XMLCOPY P N1 VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ quarter of MGAIN, 0.63 uA in regulation
XMLREF P PB VDD VDD sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 1 uA at MSOURCE's density; with XMLOFF the limit starts near 1.8 times the copy's regulated current
XMLPD P P VDD VDD sg13_hv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ carries the copy's excess over XMLREF
XMLPM LB P VDD VDD sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ x4, a stiff limit against the clamp's 5 uA
XMLOFF LB NB VSS VSS sg13_hv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 0.5 uA dead zone: holds LB at VSS in regulation, so XMLIM leaks nothing into N1
XMLND LB LB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ mirror input
XMLIM N1 LB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ x1, sinks the excess from N1

* MILLER COMPENSATION
XRZERO OUT CZERO VSS rppd w=2u l=115u  $ about 1/gm of the output stage
XCMILLER CZERO N1 cap_cmim w=36.5u l=36.5u  $ 2.0 pF: main loop at 70 to 165 kHz with 65 deg or more, which settles a wake-up within 17 us

* SLEEP
XMSLEEPN0 N0 PDI VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active
* N1 sits at VSS and TAIL follows the gates down through the pair, so the pair is off in sleep.
* A tail parked at VDD dragged VA and VB below ground through the pair's gate charge at release,
* and a tail shunt to VSS did the same on the way into sleep, while the pair still conducted.
XMSLEEPN1 N1 PDI VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active
* DET would float in sleep, with XMDETP and XMDETN both off
XMSLEEPDET DET PDI VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active
XMSLEEPPB PB PDBI VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active

.ends malgap_amp
