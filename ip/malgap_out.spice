.subckt malgap_out VG HOLD VREF PB NB PZ PDI PDBI VDD VSS STARVED

* CASCODE BIAS
XMCASSINK VCAS NB VSS VSS sg13_hv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 1 uA
XMCASDIODE VCAS VCAS VDD VDD sg13_hv_pmos w=1u l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ leaves MB 0.5 V at 2.7 V, -40 C

* FIXED SOURCE
* 10 fingers of the PZ reference, 20 uA at tt: the core, the string and I_F at every
* corner while the servo is parked, and with the servo the level that keeps MS at 8 uA
* or more at 20 uA of load at ss_hot, so X moves little on a load step
XMB1 YB PZ VDD VDD sg13_hv_pmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMB2 YB PZ VDD VDD sg13_hv_pmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMB3 YB PZ VDD VDD sg13_hv_pmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMB4 YB PZ VDD VDD sg13_hv_pmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMB5 YB PZ VDD VDD sg13_hv_pmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMBCAS VREF VCAS YB VDD sg13_hv_pmos w=40u l=1u ng=1 ad=13.6p as=13.6p pd=80.68u ps=80.68u  $ wide and short, so MB keeps its headroom at 2.7 V

* SERVOED SOURCE
* MBS = 6.67 (I_CAP - I_MS/3.33): push-pull from X inside the local loop, 41 uA at most, none
* once MS carries 20 uA. A ratio of 6.67 rather than 10 puts 1 to 3 uA in M and SG, so the
* same mirror devices match better and SG's pole stays above the local crossover.
XMCAP1 M PZ VDD VDD sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ I_CAP, three PZ units
XMCAP2 M PZ VDD VDD sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMCAP3 M PZ VDD VDD sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMREP M X VSS VSS sg13_hv_nmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ MS/3.33, wide for matching to MS
XMMD M M VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ carries I_CAP - I_MS/3.33; short, so M's pole stays above the local crossover
XMMN SG M VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSD SG SG VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=1 ad=0.82p as=0.82p pd=5.48u ps=5.48u  $ MBS/6.67
XMBS1 YB SG VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ x1.67
XMBS2 YB SG VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ x1.67
XMBS3 YB SG VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ x1.67
XMBS4 YB SG VDD VDD sg13_hv_pmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ x1.67
* parked at zero while the first stage is starved
XMPARKM M STARVED VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* FOLLOWER AND SHUNT
* MF's well is tied to VREF to avoid body effect
XMF X VG VREF VREF sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 2.5 uA; its Vsg puts VG near 0.37 V at tt
XMSINK X NB VSS VSS sg13_hv_nmos w=5u l=8u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ I_F 2.5 uA
XMS VREF X VSS VSS sg13_hv_nmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u  $ 8 to 20 uA; gm/C_L sets the local crossover

* LOCAL COMPENSATION
XRLOCAL VREF CLOCAL VSS rppd w=2u l=154u  $ 20 kohm, adds 9 deg at 20 pF and 150 C
XCLOCAL CLOCAL X cap_cmim w=52u l=52u  $ 4 pF

* OUTPUT CAPACITOR
* the servo triples the output's transconductance, and with 2 pF outside the local crossover
* rose to 20 MHz, where the margin fell to 44 deg at ff_cold
XCOUT VREF VSS cap_cmim w=82u l=82u  $ 10 pF

* VG CLAMP
* acts on the amplifier's second-stage gate HOLD, not on VG: pulling VG itself
* leaves the Miller capacitor wound up, and VREF overran to 1.5 V on a supply ramp.
* Two trips pull RELAY down: MS below 2.5 uA, so X stays alive in dropout and the servo
* sees a bounded error when the supply returns, and MF below 1 uA, which catches VG
* winding up while the starved-stage detector is undecided near a 1.6 V supply.
XMCOMPARE TRIP X VSS VSS sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ MS/5
XMTHRESHOLD TRIP PB VDD VDD sg13_hv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 0.5 uA, trips at 2.5 uA in MS
* off while the first stage is starved, when VG is held at VSS anyway: at wake X and MF stay low
* until VREF passes Vsg of MF, and lifting HOLD then wound N1 up and cost 4 us on the 10 us ramp
XMTRIPOFF TRIP STARVED VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMTRIP TRIP TRIP VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ mirror input for XMTURN
XMTURN RELAY TRIP VSS VSS sg13_hv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ x3
XMREPLICA SENSE VG VREF VREF sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ MF/5
XMSENSE SENSE SENSE VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ mirror input, 2/5 of MF in regulation
XMCOMPAREF TRIPF SENSE VSS VSS sg13_hv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ x2.5
XMTHRESHOLDF TRIPF PB VDD VDD sg13_hv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 0.5 uA, trips at 1 uA in MF
XMTRIPF TRIPF TRIPF VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ mirror input for XMTURNF
XMTURNF RELAY TRIPF VSS VSS sg13_hv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ x3
XMTRIPOFFF TRIPF STARVED VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ off while starved, as XMTRIPOFF
* keeper holds RELAY at VDD in regulation; left to leakage, RELAY has no
* defined operating point and the small-signal runs fail to converge
XMKEEP RELAY PB VDD VDD sg13_hv_pmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 0.25 uA
XMRELAY RELAY RELAY VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ mirror input for XMHOLD
XMHOLD HOLD RELAY VDD VDD sg13_hv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ x5, 5 uA beats the first stage

* SLEEP
XMDISCHARGE VREF PDI VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ pulls VREF below 10 mV in sleep
XMSLEEPVG VG PDI VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active
XMSLEEPX X PDI VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active
XMSLEEPPZ PZ PDBI VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active
XMSLEEPPB PB PDBI VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active
XMSLEEPM M PDI VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active
XMSLEEPSG SG PDBI VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active
XMSLEEPCAS VCAS PDBI VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ sleep shunt, off while active

* WIRE LOAD
CWVCAS VCAS VSS 3f  $ wire-load estimate
CWYB YB VSS 5f  $ wire-load estimate
CWX X VSS 5f  $ wire-load estimate
CWVG VG VSS 5f  $ wire-load estimate
CWM M VSS 2f  $ wire-load estimate
CWSG SG VSS 5f  $ wire-load estimate
CWTRIP TRIP VSS 2f  $ wire-load estimate
CWSENSE SENSE VSS 2f  $ wire-load estimate
CWTRIPF TRIPF VSS 2f  $ wire-load estimate
CWRELAY RELAY VSS 2f  $ wire-load estimate
CWVREF VREF VSS 10f  $ wire-load estimate, long net to the core and pin
.ends malgap_out
