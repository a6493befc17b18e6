# Window comparator leaking in power down

**Failure.** In the window comparator's own chain runs (schematic, ff 70 C 1.98 V), the mux,
preamp and window drew 274 nA with `pd` high. Most of it was off-state leakage of the standard-Vt
pfets in the static gates. A set-reset latch that had seen no strobe yet could also sit balanced
and draw about 58 uA, and the 100 fF kickback filters left 2.7 mV (tt) and 6.7 mV (ss) of settling
error at the preamp output.

**Fix.** The static gates use high-Vt pfets, as the kit's standard cells do. In power down each latch
is reset through a NOR with `pd`, so `up` and `dn` go low and no latch can sit balanced. Each
comparator input has its own 300 kohm and 20 fF filter. The same chain runs gave 1.05 nA in power
down at ff 70 C, and the whole macro's `pdcur` bench went from 286 nA to 33.8 nA at ff_hot.
