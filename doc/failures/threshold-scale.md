# Window thresholds set for a signal half the size

**Failure.** The first whole-line `scan` at tt (schematic, 0.5 nA to 5 nA step) flagged pixels 14
and 17 as well as the two edge pixels, two flag errors in each direction. The plan budgeted an edge
peak of 37 mV and a next pixel of 14 mV at the preamp input, with the default threshold near
1.1 UT. The pixel gives about 95 mV and 40 mV at tt (`edge` bench), because the photoreceptor's
lvt diodes move 97 mV a decade each rather than 67 mV and the bipolar cell's gain, the ratio of the
nfet and lvt pfet slope factors, is about 1.5 rather than 1.0. A threshold of 28 mV sits below the
next pixel.

**Fix.** Every resistor of the threshold ladder was doubled, which put the default code between
the next pixel and the edge pixel. The ladder still tracks n UT. The same scan then flagged exactly
pixels 15 and 16, with the right signs, in both directions. The ladder has been retuned since; the
datasheet's pin table gives where the default code trips now.
