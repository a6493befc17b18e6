# Link bias starved by a width-ratioed mirror

Each link's mean follower is fed by a pfet top source (XMT) that must deliver three units of the
link current, one for each of XM1, XM2 and XD1. XD1's unit is forced by the sink, and the two
followers get what is left.

**Failure.** In the first `array_edge` run at tt (schematic) the space constant came out near 2.6
instead of 1, with a next-pixel ratio of 0.68. The link's mean node sat 110 mV below the mean of
its two network nodes. XMT was W = 3 um against a W = 1 um reference in the bias block, and with
the narrow-width Vt shift of the kit it delivered little more than one unit, so XM1 and XM2 ran
starved and the replica's source dropped, raising the link's current scale by e^(110 mV/UT).

**Fix.** The bias block's top-source reference is now the same W = 3 um, L = 8 um device as XMT,
fed by three unit copies of the link sink rather than one wide one. The mean node then sits 16 mV
below the mean (12 mV of it is drain-induced barrier lowering between the followers and XD1), and
the same run gives a next-pixel ratio of 0.38 to 0.41, L = 0.99 to 1.07 from `space` at tt.
