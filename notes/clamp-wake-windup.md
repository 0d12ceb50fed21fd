# The VG clamp keyed to MS wound N1 up at wake

With the clamp keyed to MS (below 2.5 uA) instead of MF, the 10 us ramp's wake-up at ss_cold, 20 pF,
took 21.5 us against the specification's 20 us (18.5 us before).

Cause: at wake VG is held at VSS while the first stage is starved, and X stays low until VREF passes
Vsg of MF, near 0.9 V at -40 C. The clamp saw MS off all that time and lifted HOLD, the second stage's
gate, to 1.2 V against its regulated 0.79 V. Once the detector released VG, the first stage needed
about 5 us to bring N1 back, and VREF waited at 0.92 V meanwhile. The old clamp, keyed to MF, tripped
too, but X rose within 1 us, because the fixed 44 uA charged VREF faster than the class AB source,
which is parked while STARVED.

Fix: XMTRIPOFF holds the clamp's TRIP node at VSS while STARVED is high, when VG is at VSS anyway and
nothing can wind up. The ramp's wake-up is 18.5 us at ss_cold and 19.4 us at ss_hot with 2 and 20 pF.

The MF trip, kept later beside the MS trip (dip-16-starved-chatter.md), did the same at wake: MF is
off too until VREF passes its Vsg, and the ramp's wake-up at ss_cold, 20 pF, went to 22.8 us (21.0 us
at 27 C). XMTRIPOFFF holds that trip off while STARVED as well: 17.8 us at ss_cold and 17.9 us at
ss, 27 C, in a scratch run of the ramp.
Not parking the servo while STARVED was also tried at ss_hot: 19.38 against 19.42 us, since the
wake-up there is set by the main loop after the detector releases.
