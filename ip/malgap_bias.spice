.subckt malgap_bias PB NB PZ KICK PDI PDBI VDD VSS

* PTAT LOOP
* weak-inversion pair, K = 8 as eight separate instances
XMN1 KICK KICK VSS VSS sg13_hv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u  $ unit of the K = 8 ratio, weak inversion at 0.5 uA
XMN2_1 PB KICK SOURCE VSS sg13_hv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMN2_2 PB KICK SOURCE VSS sg13_hv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMN2_3 PB KICK SOURCE VSS sg13_hv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMN2_4 PB KICK SOURCE VSS sg13_hv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMN2_5 PB KICK SOURCE VSS sg13_hv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMN2_6 PB KICK SOURCE VSS sg13_hv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMN2_7 PB KICK SOURCE VSS sg13_hv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMN2_8 PB KICK SOURCE VSS sg13_hv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* n*VT*ln8 across R
XR_1 SOURCE MIDDLE VSS rppd w=2u l=470u
XR_2 MIDDLE VSS VSS rppd w=2u l=470u
* PB reference and its mirror
* stacked pairs of the consumer device, 4u/16u at half current
* a narrower device at half current reads 7% low through the narrow-width effect
XMP1_1 PB PB STACK_1 VDD sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1_2 STACK_1 PB VDD VDD sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP2_1 KICK PB STACK_2 VDD sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP2_2 STACK_2 PB VDD VDD sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* NB REFERENCE
XMP3_1 NB PB STACK_3 VDD sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP3_2 STACK_3 PB VDD VDD sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN3_1 NB NB STACK_4 VSS sg13_hv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN3_2 STACK_4 NB VSS VSS sg13_hv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* VBE REPLICA
XMP4_1 GATE PB STACK_5 VDD sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP4_2 STACK_5 PB VDD VDD sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN5 GATE GATE BASE VSS sg13_hv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u  $ matches XMN6 for equal VGS
XQ1 BASE BASE VSS VSS npn13G2 Nx=1 selft=0  $ self-heating off, as in the core: under 1 uW

* FLAT CURRENT
* CTAT part, VBE/RC through a follower matched to XMN5
* two units at twice the replica current keep VGS equal
XMN6_1 PZ GATE CTAT VSS sg13_hv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMN6_2 PZ GATE CTAT VSS sg13_hv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* RC and XMN7 are tuned together for 2.03 uA, flat to 0.3% at tt
* 1.5% above 2.0 uA so the slow rppd corner stays above MB's 1.81 uA floor
XRC_1 CTAT RC_1 VSS rppd w=2u l=423.1u
XRC_2 RC_1 RC_2 VSS rppd w=2u l=423.1u
XRC_3 RC_2 RC_3 VSS rppd w=2u l=423.1u
XRC_4 RC_3 RC_4 VSS rppd w=2u l=423.1u
XRC_5 RC_4 RC_5 VSS rppd w=2u l=423.1u
XRC_6 RC_5 RC_6 VSS rppd w=2u l=423.1u
XRC_7 RC_6 RC_7 VSS rppd w=2u l=423.1u
XRC_8 RC_7 RC_8 VSS rppd w=2u l=423.1u
XRC_9 RC_8 RC_9 VSS rppd w=2u l=423.1u
XRC_10 RC_9 VSS VSS rppd w=2u l=423.1u
* PTAT part
XMN7 PZ NB VSS VSS sg13_hv_nmos w=1.71u l=8u ng=1 ad=0.581p as=0.581p pd=4.1u ps=4.1u
* PZ reference, carries the sum
XMP5 PZ PZ VDD VDD sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ PZ reference, the interface device

* SUPPLY TRACKING
* PB follows a supply step: left to lag, it lifts the PB mirrors' currents (I_F through NB, the
* second stage's source) and VREF moved 56 mV on a 1 V/us step; 2 pF halves that again but
* costs 3 us of wake-up, since the bias must pull PB down through it
XCPB PB VDD cap_cmim w=26u l=26u  $ 1 pF

* SLEEP SHUNTS
XMS1 PB PDBI VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active
XMS2 PZ PDBI VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active
XMS3 NB PDI VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active
XMS4 KICK PDI VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active
XMS5 GATE PDI VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active
* BASE would float in sleep on the npn's zero-current diode, where the simulator stalls
XMS6 BASE PDI VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active

* WIRING
CPB PB VSS 5f           $ wire-load estimate
CNB NB VSS 5f           $ wire-load estimate
CPZ PZ VSS 10f          $ wire-load estimate, long net to the output stage
CKICK KICK VSS 5f       $ wire-load estimate
CSOURCE SOURCE VSS 5f   $ wire-load estimate
.ends malgap_bias
