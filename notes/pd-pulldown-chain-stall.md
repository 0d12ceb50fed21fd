# Simulator stalls on the PD pull-down chain's inner nodes during supply ramps

The design review reported that 10 ms supply ramps stopped ngspice with 'timestep too small' on the bias's
npn XQ1 (ss_cold, ff_cold, ff_hot) and that PD pulses shorter than 0.5 us stopped it at ss_hot on the bias's
node GATE.

## What was reproduced

On this tree neither stop came back as reported. The 10 ms ramp (benches/slow_ramp_10ms.sp) ran at all five
corners with steps of at most 2 us; at ss_cold, ff_cold and ff_hot with 1 us; at ss_cold with 10 us and with
200 ns; at ss_cold and ff_cold without rshunt and with ngspice's default options; at ff_cold with the
trapezoidal method and with 2 pF; and at ss_cold with every block from its schematic. The 100 ns pulse ran
at ss_hot with 20 pF for pulses of 20 to 300 ns and with 2 pF for 20 to 400 ns, with 20 pF without rshunt,
with the trapezoidal method and with default options, and with 2 and 20 pF from the schematics.

The same stop did come back once the pulse deck took steps of up to 100 ns: at ss_cold with 20 pF, 4.85 us
into the 10 us supply ramp, 'trouble with' XQ1, and at ff_hot with 20 pF, 3.37 us into the ramp, 'trouble
with node pd'. Steps of 50 ns and 500 ns stopped at ff_hot as well, the 500 ns run again naming XQ1. Both
stops come before the pulse, so the 0.5 us pulse deck, the same up to 40 us, stops there too with 100 ns
steps.

## Cause

Not the bias. In the runs that stopped, the last step moved the PD pull-down chain's inner nodes PULL1 and
PULL9 from 2.7 V to 0.86 V with VDD at 1.3 V; a few microseconds earlier both had reached 10.2 V while VDD
was at 0.76 V. XQ1 and PD are only where Newton's iteration gave up.

The pull-down is ten series NMOS devices of 0.3 by 200 um with their gates at VDD. Below threshold the nine
inner nodes have no DC path, only 0.1 fF of junction each. The kit's model is quasi-static: as the gate
rises it hands part of each 200 um channel's charge to the device's terminals at once, while in the device
that charge takes tens of microseconds to cross the channel in weak inversion. On an inner node that charge
drove the voltage to 10 V; when the channel turned on, the node was pulled back to PD in one step. A lone
chain of three such devices with a 10 us gate ramp reproduces it: 10.2 V on the inner nodes at -40 C, 10.1 V
at 27 C, 16 V with 3 um wide devices. With 20 um devices the inner nodes stay at half the gate voltage or
below. On a 10 ms ramp the charge arrives a thousand times more slowly and the inner nodes stay below 0.26 V
at ss_cold, so this does not explain a stop on a 10 ms ramp.

## Attempts

1. One 0.3 by 2000 um device instead of the chain: no inner node, and the pulse deck ran at every corner
   with 100 ns steps and at ss_cold and ff_hot with 50, 200 and 500 ns. But the whole channel's charge then
   lands on PD at once: with PD open (pd_open deck) PD rose to 1.98 V at ff_hot against 1.31 V before, 0.2 V
   under the 2.2 V rising threshold, and to 1.64 V at tt against 1.10 V. Rejected: it spends the open pin's
   margin.
2. 100 series devices of 0.3 by 20 um: inner nodes between the rails and the pulse deck ran at every corner,
   but each whole-macro run costs 43 to 54% more CPU (wake_ramp at tt 23.7 to 33.8 s; the pulse deck 12.0 to
   18.4 s at tt, 15.1 to 21.7 s at ff_cold). Rejected for CI's cost.
3. The kit's non-quasi-static model (rfmode=1, 5 collocation points) on the ten devices: inner nodes still
   at 4.3 V in the lone chain. Rejected.
4. 10 fF on each inner node: the pulse deck ran, but PULL5 still rose 1.27 V above VDD. Not enough.

## Fix

100 fF (cap_cmim, 8.2 by 8.2 um) from each inner node to VSS. The inner nodes now rise with the channel's
own RC, highest in the middle of the chain (1.12 V at ss_cold, 1.92 V at ff_hot, with VDD at 2.7 and 3.6 V),
and never above VDD. The 100 ns pulse deck ran at ss_cold and ff_hot with 20 pF with steps of 20, 50, 100,
200 and 500 ns, and at every corner with 2 and 20 pF. With PD open PD now rises less during the ramp (1.17 V
against 1.31 V at ff_hot, 0.97 against 1.10 V at tt).

The sleep bench (pd, 3.6 V, 150 C) with steps of up to 200 ns stopped the same way before the change at tt,
ff_cold and ff_hot ('trouble with node "vdd"', 3.4 to 3.5 us into the ramp), and runs at all five corners
after it. The sleep current, settled, is the same: 18.86 nA at 400 us and at 1 ms, before and after. In the
row's window, 100 to 120 us, it reads 19.24 against 19.01 nA, because the chain now settles more slowly with
PD high. For the same reason an open PD sits a little higher late in the runs: 0.325 against 0.281 V at
ss_hot 250 us after release (pd_release) and 0.534 against 0.516 V at ff_hot in pd_open, far below the
falling threshold (0.38 of VDD). The slowest wake-ups are unchanged: 19.1637 against 19.1635 us from the 10
us ramp at ss_hot with 20 pF, 12.9169 against 12.9171 us from PD at ss_hot with 2 pF, the circuit before the
change rerun here. Against the last CI run, slow_ramp, pd_pulse, wake_pd, wake_ramp, iq, vref, dip and
supply_step read the same within 0.08 us, 0.2 mV and 0.001 uA, except the 1 ms ramp's peak, which moved by
up to 2.5 mV with the detector's chatter.

## Left open

The reported stops on 10 ms ramps at XQ1 and on a short pulse at GATE did not occur in any run here, so no
change was made in the bias or the start-up for them. The 10 ms ramp costs about 1.5 CPU-minutes a corner,
but about 6 at ff_hot: from 2 to 3.5 ms, with VDD between 0.8 and 1.3 V, VG runs a 60 mV sawtooth with a
period of about 1.2 us (STARVED between 0.08 and 0.65 V), and the run takes 51 000 of its 60 000 steps
there. The ramp's peak is set by the starved-stage detector's chatter (detector-chatter-slow-ramp.md): at
tt, near VDD = 1.41 V, STARVED swings between 0.37 and 0.79 V and VREF between 0.92 and 1.31 V. The peak
reads 1.314 V at tt and 1.305 V at ff_cold (1.296 V at ss_cold), above the 1.30 V of slow_ramp_10ms_peak,
and 1.304, 1.296 and 1.288 V before the change: it moves by 10 to 20 mV with any change to the circuit or
the simulator's options (1.31 V at ff_cold without rshunt), so the row stays on signoff/pending until the
detector has hysteresis.
