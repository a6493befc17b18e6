# The RTL view held the analog awake at time zero

**Failure.** The first `cycle` runs at tt (extracted array, logic as RTL through d_cosim) read the
scan right but failed the power-down sequence. pd stayed low through reset and the whole sleep
before the start, although the RTL holds pd high in reset. Two things added up. Verilator starts
every flop at zero and, with `rst_n` low from time zero, never sees a reset edge, so the flop that
held pd high (reset value one) kept zero. And d_cosim's outputs read zero at the operating point,
before the model's first evaluation, so the analog's operating point was the awake one even once
that flop was mended.

**Fix.** The flop now records that the analog is powered, resets to zero like every other flop,
and pd is its complement gated by `awake`. The d_cosim wrapper sends out `~pd & ~awake`, and a
kit NOR of that and the `awake` pin in `benches/inc/logic_cosim.sp` forms pd, so the operating
point sees the sleep that reset holds (pd = ~awake). A kit inverter on an inverted pd, tried
first, mended `cycle` but put the awake benches in power down at their operating point, and the
scan at tt then began inside the wake (the review of the sequencer in `doc/design_review.rst`).
With the NOR, `cycle` met at tt, ss_cold and ff_hot with pd high from time zero to the start, and
the scan at tt flagged exactly pixels 15 and 16 (CI run at 4ae9774, extracted array). The synthesised netlist at transistor level had
neither fault, because its reset is a level and its operating point is solved with the cells.
