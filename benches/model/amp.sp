Malgap model block run: the error amplifier's offset over temperature, its gain and input noise
* HEADER and NETLIST are replaced by the run's models and cells (malgap/model.py)
.include HEADER
.include NETLIST

VDD vdd 0 {vdd}

* BIAS
* the kit reference devices of the bias block, fed by their nominal currents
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
* a VBE at 2.5 uA, as the core's inputs sit; CBASE (test fixture) keeps the diode's own
* noise out of the amplifier's input noise
ICM vdd base 2.5u
XQCM base base 0 0 npn13G2 Nx=1 selft=0
CBASE base 0 1
VAC base inp DC 0 AC 1

* FOLLOWER CONNECTION
* closed at DC by RFB, open above a fraction of a nanohertz through CFB (test fixture)
XDUT inp inn out n1 pb nb pz pdi pdbi vdd 0 starved malgap_amp
RFB out inn 1G
CFB inn 0 1

* LOAD
* the follower's gate in the output stage
XLOAD vdd out vdd vdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* the offset is the input difference that the follower connection leaves, INP - INN
dc temp -40 150 5
let offset = v(inp) - v(inn)
wrdata amp_offset.dat offset
op
ac dec 10 1 100meg
let gain = v(out) / (v(inp) - v(inn))
let gain_mag = mag(gain)
let gain_phase = cph(gain)
wrdata amp_gain.dat gain_mag gain_phase
noise v(out) VAC dec 10 10 1meg
setplot previous
wrdata amp_noise.dat inoise_spectrum
.endc
.end
