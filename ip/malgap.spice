.include malgap_pdbuf.spice
.include malgap_startup.spice
.include malgap_bias.spice
.include malgap_amp.spice
.include malgap_out.spice
.include malgap_core.spice

.subckt malgap VDD VSS PD VREF
xpdbuf PD PDI PDBI VDD VSS malgap_pdbuf
xstartup KICK PB NB PDI PDBI VDD VSS malgap_startup
xbias PB NB PZ KICK PDI PDBI VDD VSS malgap_bias
xamp VA VB VG HOLD PB NB PZ PDI PDBI VDD VSS STARVED malgap_amp
xout VG HOLD VREF PB NB PZ PDI PDBI VDD VSS STARVED malgap_out
xcore VREF VA VB VSS malgap_core
.ends malgap
