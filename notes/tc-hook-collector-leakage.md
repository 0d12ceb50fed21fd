# VREF rising above 130 C: collector-substrate leakage

The tc curves fell from -40 C to 130 C and then rose by 4.2 mV to 150 C at tt. The 128 Q2 units pass
about 90 nA to the substrate at 150 C against 11 nA for Q1's 16 (the npn13G2 card's substrate diode,
doubling every 7 to 8 C), against branch currents near 3 uA. That current bypasses Q2's emitter, so
delta-VBE grows, and VREF with it.

Fix: 86 npn13G2 units with collector, base and emitter on VA, in the two rings around the tile array,
give Q1's branch the collector-substrate junctions that balance Q2's. With VTOP = VBE1 + G delta-VBE, a
leakage L1 on Q1's side lowers VBE1 as well, so balance wants L1 = L2 G/(1+G), about 100 units of Q2's
128, of which Q1 has 16. All 112 gave a slight droop at 150 C in a scratch run; 86 left VREF flat to
0.4 mV from 125 to 150 C.

The curve then fell over the whole range (PTAT gain below the balance point): R3 went from 165 to 162 um
to centre it, and RTOP and RBOT were scaled together (181.86 and 173.3 um a segment) for 1.200 V, since
RTOP also carries the core's PTAT current. Scratch runs of the tc deck: 8.2 ppm/C at tt, 20.0 at ss and
14.8 at ff, against 22 to 33 before.
