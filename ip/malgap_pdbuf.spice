.subckt malgap_pdbuf PD PDI PDBI VDD VSS

* OPEN PIN PULL-DOWN
* Gate at VDD, so it never depends on the block's own state. The ten series
* devices make one 2 mm channel, which holds the sleep current below 100 nA at
* 3.6 V and -40 C; a shorter channel draws hundreds of nA with PD driven high.
* Its 2.7 pF of gate couples an open PD up to 1.2 V on a 10 us supply ramp,
* which stays below the rising threshold.
XMPULL1 PD VDD PULL1 VSS sg13_hv_nmos w=0.3u l=200u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPULL2 PULL1 VDD PULL2 VSS sg13_hv_nmos w=0.3u l=200u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPULL3 PULL2 VDD PULL3 VSS sg13_hv_nmos w=0.3u l=200u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPULL4 PULL3 VDD PULL4 VSS sg13_hv_nmos w=0.3u l=200u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPULL5 PULL4 VDD PULL5 VSS sg13_hv_nmos w=0.3u l=200u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPULL6 PULL5 VDD PULL6 VSS sg13_hv_nmos w=0.3u l=200u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPULL7 PULL6 VDD PULL7 VSS sg13_hv_nmos w=0.3u l=200u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPULL8 PULL7 VDD PULL8 VSS sg13_hv_nmos w=0.3u l=200u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPULL9 PULL8 VDD PULL9 VSS sg13_hv_nmos w=0.3u l=200u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPULL10 PULL9 VDD VSS VSS sg13_hv_nmos w=0.3u l=200u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 100 fF on each inner node. Below threshold these nodes have no DC path, and the
* kit's quasi-static model hands each 200 um gate's channel charge to them at once:
* on 0.1 fF of junction alone they rose to 10 V on a 10 us supply ramp, and the
* simulator stalled as the channel turned on and pulled them back to PD.
* With 100 fF they stay between the rails, and PD couples up less.
XCPULL1 PULL1 VSS cap_cmim w=8.2u l=8.2u
XCPULL2 PULL2 VSS cap_cmim w=8.2u l=8.2u
XCPULL3 PULL3 VSS cap_cmim w=8.2u l=8.2u
XCPULL4 PULL4 VSS cap_cmim w=8.2u l=8.2u
XCPULL5 PULL5 VSS cap_cmim w=8.2u l=8.2u
XCPULL6 PULL6 VSS cap_cmim w=8.2u l=8.2u
XCPULL7 PULL7 VSS cap_cmim w=8.2u l=8.2u
XCPULL8 PULL8 VSS cap_cmim w=8.2u l=8.2u
XCPULL9 PULL9 VSS cap_cmim w=8.2u l=8.2u

* SCHMITT TRIGGER
XMN1 INVERTED PD LOWER VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ input stack
XMN2 LOWER PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN3 VDD INVERTED LOWER VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ rising threshold near 0.62 VDD
XMP1 INVERTED PD UPPER VDD sg13_hv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ input stack
XMP2 UPPER PD VDD VDD sg13_hv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP3 VSS INVERTED UPPER VDD sg13_hv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ falling threshold near 0.38 VDD

* PDI DRIVER
XMN4 PDI INVERTED VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ shunt gates of every block
XMP4 PDI INVERTED VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* PDBI DRIVER
XMN5 PDBI PDI VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ shunt gates of every block
XMP5 PDBI PDI VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* WIRE LOADS
CWIRE1 INVERTED VSS 2f   $ wire-load estimate
CWIRE2 LOWER VSS 1f      $ wire-load estimate
CWIRE3 UPPER VSS 1f      $ wire-load estimate

.ends malgap_pdbuf
