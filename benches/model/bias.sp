Malgap model block run: the start-up's delay, from PD release and from a 10 us supply ramp
* HEADER and NETLIST are replaced by the run's models and cells (malgap/model.py)
.include HEADER
.include NETLIST

* SUPPLY AND PD
* as in the wake_pd and wake_ramp benches: a 10 us ramp, PD held high until 20 us and released
Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 1
Vpd pdsrc 0 PWL(0 0 10u {vdd} 20u {vdd} 20.01u 0)
Rpd pdsrc pd 1k

XPDBUF pd pdi pdbi vdd 0 malgap_pdbuf
XSTART kick pb nb pdi pdbi vdd 0 malgap_startup
XBIAS pb nb pz kick pdi pdbi vdd 0 malgap_bias

* CONSUMER GATES
* the amplifier's and the output stage's mirror gates on PB, NB and PZ
XLOADPB vdd pb vdd vdd sg13_hv_pmos w=32u l=8u ng=1 ad=10.9p as=10.9p pd=64.7u ps=64.7u
XLOADNB 0 nb 0 0 sg13_hv_nmos w=12u l=8u ng=1 ad=4.1p as=4.1p pd=24.7u ps=24.7u
XLOADPZ vdd pz vdd vdd sg13_hv_pmos w=84u l=4u ng=1 ad=28.6p as=28.6p pd=168.7u ps=168.7u

* CURRENT SENSOR
* one PZ reference device, drain held at 1.2 V: the output stage's MB follows this current
XSENSEPZ sensepz pz vdd vdd sg13_hv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
VSENSEPZ sensepz 0 1.2

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10n 60u
let ipz = i(VSENSEPZ)
wrdata bias_pd.dat ipz
* from the start of the ramp, with PD low throughout
alter @Vpd[pwl] = [ 0 0 60u 0 ]
tran 10n 40u
let ipz = i(VSENSEPZ)
wrdata bias_ramp.dat ipz
.endc
.end
