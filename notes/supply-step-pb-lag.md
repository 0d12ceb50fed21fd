# VREF moved 56 mV on a 1 V/us supply step

The supply_step bench (2.7 to 3.6 V and back at 1 V/us) moved VREF by +48 and -56 mV at ss_hot with 20 pF
and 20 uA. PB, the PTAT bias line, lagged the supply through its capacitance to ground (the beta
multiplier's drains), so every PB mirror ran high or low for the edge's length: I_F through NB, the
second stage's source and the clamp's references. A flat PZ line, which MB's large gates tie to VDD,
followed closely.

Fix: a 1 pF cmim from PB to VDD (XCPB). Scratch runs at ss_hot: +30 and -33 mV. 2 pF gave +21 and -23
mV but cost 2.5 to 3 us of wake-up, since at release the bias must pull PB down through it; 1 pF costs
about 1.4 us. A capacitor on PZ as well changed nothing, and feeding the second stage from PZ instead
of PB lowered the step to +42 and -50 mV only.
