Malgap core: current drawn with VREF held at 1.2 V
.include ../../ip/malgap_core.spice

* SOURCE
* 1.2 V taken from the supply, through 1 kohm as the output stage would feed it
VSUP VDD 0 {vdd}
EHELD HELD 0 VDD 0 {1.2/vdd}
RHELD HELD VREF 1k

XCORE VREF VA VB 0 malgap_core

.control
set num_threads=1
op
let iq_ua = (V(HELD) - V(VREF)) / 1k * 1e6
let split_mv = (V(VA) - V(VB)) * 1e3
print V(VREF) V(VA) V(VB)
print iq_ua split_mv
.endc
.end
