Design review
=============

The plan was reviewed against the specification before any circuit was designed. Each row below
is a fault that a reviewer could show with a concrete failing case, what was changed, and the
bench that now watches it. Severity is "breaks" where a specification row would fail and "margin"
where the fault only eats into a budget.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. A link that saturates (I = Isat tanh(dV/2UT)) injects at most Isat, and at ss_cold
       with L = 1 the edge node then moves about 1.24 UT, so the edge peak lands near 28 mV.
     - breaks
     - The lateral pfet is biased as a replica mirror whose gate and well follow the mean of its
       two nodes, so the link carries 2 Is sinh(dV/2UT), at least its linear current.
     - ``space`` prints the link's current over its linear value at +3 UT and -3 UT
       (row ``link_linear``); ``edge`` at ss_cold.
   * - R2. The pixel beside the edge carries about 0.38 of the peak with the same sign, so a
       fixed threshold that suits ss_cold flags it at ff_hot.
     - breaks
     - The preamp pair runs in weak inversion and the thresholds come from a res_high_po ladder
       fed from iref, so the threshold referred to the input scales with n UT like the signal.
       L is held near 1.
     - ``edge`` prints the edge peak and the next ratio; ``scan`` at tt in both directions.
   * - R3. With the lateral pfet in the vdd well, body effect at 50 nA and ss_cold asks for a
       gate below vss, and L collapses on the bright side.
     - breaks
     - The lateral pfet and its replica share a well driven one Vsg above the link's mean.
       Photoreceptor wells are tied to their sources.
     - ``space`` at ss_cold prints the lateral gate voltage and the least sink drain voltage
       (row ``sink_headroom``).
   * - R4. An unlit end dummy pulls pixel 0 by about 1.24 UT through the end link, a false edge
       at pixels 0 and 31.
     - breaks
     - Each end link is shorted node to node_r, so it carries no current and the ends reflect.
     - ``fpn`` prints pixels 0 and 31 apart; row ``line_flat`` scans a flat field at tt.
   * - R5. Flags captured on the rising edge that ends the strobe see the StrongARM's precharge,
       because the capture flops are clocked late through the clock tree.
     - breaks
     - A NAND set-reset latch after each StrongARM holds the decision until the next strobe.
     - ``scan`` with the logic on kit cells; the logic testbench captures 1 ns late.
   * - R6. The readout line, 0.3 pF behind 390 kohm diode loads at ff_hot, leaves 1.35 mV of the
       previous pixel at the strobe.
     - margin
     - Line held to 0.2 pF with the preamp's gates; pixel 0 is selected between scans.
     - ``edge`` prints the line's error at the strobe against a long select.
   * - R7. Kit flip-flops leak 2 to 3 nA each at 70 C, so the logic alone could take half of the
       500 nA power-down budget.
     - margin
     - Logic and analog are budgeted 200 nA each; minimum-size select drivers.
     - ``pdcur`` prints the vdd and vccd currents apart.
   * - R8. The CPU time of one scan with the logic at transistor level was a guess.
     - margin
     - The fpn bench reads all 32 pixels in one run; ``make cpu-times`` records each bench's CPU
       time at tt.
     - ``make cpu-times``; the CI log's wall time.
   * - R9. A configuration of kind analog for the drawn array could not include a locked limits
       file of its own name.
     - breaks
     - ``pixel_array.limits.toml`` holds the array's own row; ``signoff/pixel_array.toml``
       includes it, with the schematic held to the row until the layout exists.
     - ``signoff run`` on ``signoff/pixel_array.toml`` in CI.

Two points were examined and not taken. The reviewers' nfet mismatch figure included a voff term
that the combined models used here do not carry, so the FPN budget keeps 3.36 mV um. A logic filter
that reports a flag only beside one of opposite sign was rejected as the fix for R2, since it would
hide an analog fault too.
