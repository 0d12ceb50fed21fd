# Small-signal runs failed at tt once the blocks were extracted

With the extracted amplifier and core, every stability, PSRR and noise run at tt stopped: the operating
point went to NaN in its first iterations and gmin and source stepping both failed. Each extracted block
alone, or the extracted netlist without its wiring capacitors, converged, and so did a run with no
nodesets at all, so the circuit had a solution and the start point was at fault.

Cause: malgap.settled turned every node voltage of the power-up transient into a nodeset, including the
nodes inside kit devices (each rppd's thermal node, each cmim's inner plate). Held there, they sent the
solver off.

Fix: nodesets only for the bench's and the blocks' own nodes (at most two instance levels down). The
small-signal runs now converge at every corner, and their operating point matches the transient's VREF
(1.2006 V at tt, where it had read 1.1984 V before).

The same review found that the small-signal decks accepted any operating point from 1.1 to 1.3 V; a
false state near 1.13 V at ss, 27 C once printed a PSRR. They now accept only 1.164 to 1.236 V.
