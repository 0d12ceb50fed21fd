malgap_amp starved-stage detector: trip and release on a slow supply fall and rise
.include ../../ip/malgap_amp.spice

* SUPPLY
* from the corner's supply to 1.9 V, then at 2 mV/us down to 0.7 V and back: the tail runs out of
* headroom and returns, slowly enough that DET's own delay moves the readings by about 1%
VDD vdd 0 PWL(0 {vdd} 20u {vdd} 40u 1.9 640u 0.7 1240u 1.9 1260u {vdd})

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

* INPUTS
* a VBE at 1 uA, as the core's inputs sit, in follower connection
ICM vdd base 1u
XQCM base base 0 0 npn13G2 Nx=1 selft=0
RCM base inp 10k
XDUT inp inn out n1 pb nb pz pdi pdbi vdd 0 starved malgap_amp
RFB out inn 1G
CFB inn 0 1n
XLOAD vdd out vdd vdd sg13_hv_pmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* FIRST-STAGE CURRENT
* a replica of the mirror diode, without mismatch, at N0's voltage: its current reads N0's,
* and the ratios below do not depend on the replica
EN0 n0copy 0 xdut.n0 0 1
VN0 n0copy n0meter 0
XN0 n0meter n0meter 0 0 sg13_hv_nmos w=24u l=24u ng=1 ad=8.16p as=8.16p pd=48.68u ps=48.68u mm_ok=0

.control
set num_threads=1
tran 1u 1260u
let half = v(starved) - v(vdd) / 2
meas tran i_full find i(vn0) at=19u
meas tran t_trip when half=0 rise=1
meas tran t_release when half=0 fall=1
meas tran i_trip find i(vn0) at=t_trip
meas tran i_release find i(vn0) at=t_release
meas tran vdd_trip_v find v(vdd) at=t_trip
meas tran vdd_release_v find v(vdd) at=t_release
let trip_pct = 100 * i_trip / i_full
let release_pct = 100 * i_release / i_full
let hysteresis_pct = release_pct - trip_pct
let full_ua = i_full * 1e6
print full_ua trip_pct release_pct hysteresis_pct vdd_trip_v vdd_release_v
.endc
.end
