malgap_amp open-loop DC gain and offset, follower connection closed at DC only
.include ../../ip/malgap_amp.spice

VDD vdd 0 {vdd}

* BIAS
* kit reference devices, as in the bias block, fed by their nominal currents
IPB pb 0 1u
XPB pb pb vdd vdd sg13_hv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
INB vdd nb 1u
XNB nb nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
IPZ pz 0 2u
XPZ pz pz vdd vdd sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* AWAKE
RPDI pdi 0 10k
RPDBI vdd pdbi 10k

* COMMON MODE
* a VBE at 1 uA, as the core's inputs sit, through a source resistance
ICM vdd base 1u
XQCM base base 0 0 npn13G2 Nx=1 selft=0
VAC base cm DC 0 AC 1
RCM cm inp 10k

* FOLLOWER CONNECTION
* closed at DC by RFB, open above a fraction of a nanohertz through CFB
XDUT inp inn out n1 pb nb pz pdi pdbi vdd 0 starved malgap_amp
RFB out inn 1G
CFB inn 0 1

* LOAD
* the follower's gate, a kit PMOS as in the output stage, here as a capacitor
XLOAD vdd out vdd vdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

.control
set num_threads=1
op
let vos_mv = (v(out) - v(inp)) * 1000
let vout_v = v(out)
print vos_mv vout_v
ac dec 10 0.01 100
let gain_db = db(v(out) / (v(inp) - v(inn)))
meas ac dc_gain_db find gain_db at=0.1
.endc
.end
