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
* STARVED rises once N0 carries less than 70% of its 1.25 uA, and then holds VG low (VREF at
* Vsg of MF) and parks N1 on N0, so the VG clamp cannot wind N1 up.
XMDETN STARVED N0 VSS VSS sg13_hv_nmos w=6u l=24u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ quarter of the mirror diode, 0.31 uA
XMDETP STARVED PZ VDD VDD sg13_hv_pmos w=1u l=9u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ tail replica, 0.22 uA
XMPULLVG OUT STARVED VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ beats MSOURCE's 2.5 uA
XMPARK N1 STARVED N0 VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ a few hundred kohm, N1 follows N0 within a microsecond

* MILLER COMPENSATION
XRZERO OUT CZERO VSS rppd w=2u l=115u  $ about 1/gm of the output stage
XCMILLER CZERO N1 cap_cmim w=41u l=41u  $ 2.5 pF

* SLEEP
XMSLEEPN0 N0 PDI VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active
* N1 sits at VSS and TAIL follows the gates down through the pair, so the pair is off in sleep.
* A tail parked at VDD dragged VA and VB below ground through the pair's gate charge at release,
* and a tail shunt to VSS did the same on the way into sleep, while the pair still conducted.
XMSLEEPN1 N1 PDI VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active
* STARVED would float in sleep, with XMDETP and XMDETN both off
XMSLEEPSTARVED STARVED PDI VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active
XMSLEEPPB PB PDBI VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active

.ends malgap_amp
