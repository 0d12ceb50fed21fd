# Sleep run at 150 C stalled on the extracted core

The schematic gives every npn13G2 selft=0, since the kit model's thermal node stalls the simulator at zero
current (sleep) and at 150 C. signoff's extraction writes each device as 'npn13g2 nx=1' and so turns
self-heating back on: the pd bench at 3.6 V and 150 C then ran past its 30 minute limit.

Fix: the project signs off on its own copy of signoff's extraction, with selft=0 put back on each of the
256 devices (a Makefile rule that checks the count), named by the core's extracted key in
signoff/malgap.toml. The pd run takes 24 s again.

The leakage-balance units first had collector, base and emitter on VA. LVS then dropped them as shorted
devices, and the operating point of the whole macro at tt went to NaN. With the collector on VA and base
and emitter on VSS (an off device with the same collector-substrate junction) the operating point
converges, LVS compares them, and VREF over temperature moved by less than 0.1 mV.
