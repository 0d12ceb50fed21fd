# A DC temperature sweep found another operating point

The tc bench powers the macro up at each of twelve temperatures, so no point can rest in the
zero-current state; it was the largest part of CI's time. A DC sweep of temperature from the power-up's
settled point, with the power-up's node voltages as nodesets, was tried in its place, every point held
to its neighbours (1 mV) and the sweep to power-ups at -40, 27 and 150 C (0.5 mV).

On the tree at 62375a3 it held at the five corners (8.21 ppm/C at tt against 8.16 from the power-ups),
but not under mismatch. In sample 10 at tt the sweep ran about 2 mV from the power-ups over the whole
range (1.2127 V against 1.2109 V at -40 C, 1.2142 V against 1.2164 V at 150 C), and jumped 2.9 mV
between its first two points; two other samples jumped 4.4 mV, and two stopped with 'transient op
failed'. The macro has more than one DC solution near its working point, which the transient reaches
from its power-up and a DC operating point does not.

Fix: the power-ups stay, one a temperature, with a 100 ns step bound instead of 20 ns; the run of each
figure against the old bench is kept in tests/cases/shortened_runs.csv.
