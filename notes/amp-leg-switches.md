# VREF ran to 1.47 V on the 1 ms ramp at tt after the detector was added

The starved-stage detector fixed the 1 ms ramp at ss_cold and ff_cold, but the crossings and the locked
corners still showed 1.47 V at tt, 1.41 V at ss_hot and 1.57 V at ss, 27 C. The detector released VG at
supplies of 1.35 to 1.57 V while the input pair was still in triode: the leg switches between the pair
and the mirror had their gates on VDD, so at those supplies they had 0.7 to 0.9 V of gate drive and
dropped 0.6 V, holding the pair's drains within 60 mV of the tail. The mirror then saw current and
released the detector, but the pair had no gain.

Fix: the leg switches are gone. They kept a sleep crowbar out while the tail and N1 were parked at VDD;
with the tail, N0 and N1 all at VSS in sleep the pair carries nothing. Scratch runs of the 1 ms ramp:
highest VREF 1.211 V at tt, 1.242 V at ss_hot, 1.218 V at ss, 27 C, 1.211 V at ss_cold. The sleep current
at 3.6 V and 150 C stays 19 nA.
