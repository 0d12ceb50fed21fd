# VREF below ground after every PD release

The wake_pd waveforms went to -0.42 V at tt and -0.51 V at ss_cold with 2 pF, 0.4 us after PD fell, and
the dip and PD-pulse benches showed the same. In sleep the input pair's tail was shunted to VDD while its
gates sat at 0 V, so both 640 um2 devices were strongly inverted. At release the leg switches pulled the
drains down by about 3 V and the tail fell by 1.8 V, and the gate charge dragged VA to -0.68 V and VB to
-1.5 V (where the npn collector-substrate junctions conduct). VTOP and VREF followed through R1, R2 and
RTOP.

A first fix, the tail shunted to VSS instead, left VA at -0.13 V at ff_hot: N1, still parked at VDD,
dumped its charge through the D1 leg into the tail well, lifted the tail to 1.9 V before the bias ran,
and the tail's fall then pulled VA down again through the now conducting pair.

Fix: in sleep N1 is parked at VSS and the tail follows the gates down through the pair, so the pair is
off and the tail only rises at wake, which couples VA and VB upwards, where Q1 and Q2 clamp them. N1 no longer needs
to be parked high, because the starved-stage detector (low-supply-window.md) holds VG low until the first
stage runs. Lowest VREF after release is now -7 to -9 mV and lowest VA -13 to -20 mV at the five corners
with 2 pF (scratch runs of the wake_pd deck before the change landed; the rows lowest_after_* hold it).

A tail shunt to VSS, tried first, did the same on the way into sleep: when PD rose while running it pulled
the tail down while the pair still conducted, and the PD-pulse bench read -0.19 V on VA and -0.32 V on VB
at ff_cold with 2 pF. Without it the tail follows VA and VB down as VREF discharges, and the same bench
reads -0.02 V on both. The sleep current at 3.6 V and 150 C stays 19 nA.
