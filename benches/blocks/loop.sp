Malgap main loop return ratio, amp and output stage around the core
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../ip/malgap_amp.spice
.include ../../ip/malgap_out.spice
.include ../../ip/malgap_core.spice
.include ../../ip/malgap_pdbuf.spice
.param vdd=3.3 cload=20p iload=20u
.option reltol=1e-4 method=gear

* SUPPLY AND PD
VDD vdd 0 {vdd}
VPD pd 0 0
xpdbuf pd pdi pdbi vdd 0 malgap_pdbuf

* BIAS STAND-IN
* ideal currents into the bias block's reference devices, PTAT at 27 C
IPB pb 0 1u
XPB pb pb vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
INB vdd nb 1u
XNB nb nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
IPZ pz 0 2u
XPZ pz pz vdd vdd sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* LOOP BROKEN BETWEEN AMP AND FOLLOWER GATE
xamp va vb vgamp hold pb nb pz pdi pdbi vdd 0 starved malgap_amp
VPROBE vgamp vg DC 0 AC 1
IPROBE 0 vg DC 0 AC 0
xout vg hold vref pb nb pz pdi pdbi vdd 0 starved malgap_out
xcore vref va vb 0 malgap_core
CLOAD vref 0 {cload}
ILOAD vref 0 {iload}
.nodeset v(vref)=1.2 v(vg)=0.37 v(vgamp)=0.37 v(xout.x)=0.7

* Middlebrook's double injection: a voltage run and a current run, combined.
* i(VPROBE) flows from vgamp to vg, and IPROBE pushes 1 A into vg.
.control
set num_threads=1
op
print v(vref) v(vg)
ac dec 40 10 1G
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 40 10 1G
let tv = -ac1.v(vgamp)/ac1.v(vg)
let iv = ac2.vprobe#branch
let ti = -iv/(iv+1)
let ret = (tv*ti-1)/(tv+ti+2)
let ret_db = db(ret)
let ret_deg = 180+cph(ret)*180/pi
meas ac fc_hz when ret_db=0 fall=1
meas ac pm_main_deg find ret_deg at=fc_hz
.endc
.end
