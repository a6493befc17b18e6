# Readout line short of final at the strobe

**Failure.** In the first `edge` run at tt (schematic, 0.5 nA to 5 nA step) pixel 16 read 82.9 mV at
the strobe, 0.5 us after its select, against 97.7 mV at the end of a 2 us select, an error of
14.8 mV, and the next-pixel ratio read 0.52. Each bipolar output is a diode load of about 360 kohm at
100 nA, and the load's own 20 um^2 gate sits on the output beside the line, so the time constant
was near 260 ns instead of the 80 ns budgeted from the line alone.

**Fix.** The bipolar tail doubled to 400 nA (W = 2 um from the same reference), which halves the
output resistance with the same matched load devices. The same run then read 2.4 mV short at the
strobe and a next-pixel ratio of 0.42. The array's current rose by 6.8 uA, and active power stays
near 42 uW against 150 uW.
