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
     - Line held to 0.2 pF with the preamp's gates; pixel 0 is selected between scans. A run showed
       this too little once the threshold rose: 8 to 14 mV of residue at 5 nA. The line is now two
       half-lines, even and odd, and each pixel joins its half a cycle before its read.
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
       includes it. The layout key now names the drawn array (``doc/layout.rst``), so
       ``array_edge`` runs on its extraction.
     - ``signoff run`` on ``signoff/pixel_array.toml`` in CI: DRC, LVS, extraction and
       ``array_edge_peak``.

Two points were examined and not taken. The reviewers' nfet mismatch figure included a voff term
that the combined models used here do not carry, so the FPN budget keeps 3.36 mV um. A logic filter
that reports a flag only beside one of opposite sign was rejected as the fix for R2, since it would
hide an analog fault too.

Review of the line as first built
---------------------------------

The line as first built, met at tt on the schematic, was reviewed again from its netlists, benches
and sign-off report. Each finding below is entered with the case that showed it, what changed, and
what now watches it. Runs are on the schematic, with the commands given in the note named.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10. The matched pixel devices are lvt, but their sizes used the standard-Vt Pelgrom
       figures. ``fpn_sigma`` read 3.68 to 7.25 mV at ss_cold against 4 mV. A run confirmed it:
       four fixed-seed samples at 50 pA read 4.77 to 7.04 mV.
     - breaks
     - Every matched device was resized with 5.46 mV um (nfet lvt) and 10.9 mV um (pfet lvt),
       with the split by contributor in ``doc/failures/fpn-lvt-coefficients.md``. The pixel's
       gate area grew from about 250 um^2 to about 1,090 um^2. The row's 80 samples then read
       1.99 to 3.82 mV (``signoff run`` at commit a0100ea).
     - ``fpn_sigma`` over 40 samples; ``line_mismatch`` scans five samples at ss_cold.
   * - R11. ``pd_current`` ran the logic as RTL and left the reference pins out, while all 17
       flops stayed clocked asleep.
     - breaks
     - The bias block has no shunts in power down, and the bench references are pfet mirrors that
       draw nothing from an open pin. The kit's clock gate stops the clock to every flop but the
       start synchroniser. ``pdcur`` runs the synthesised netlist at transistor level with the
       clock running and prints vdd, vccd and each reference pin apart. ``rtl/netlist_spice.py``
       is the one netlist writer.
     - ``pd_current`` at ff_hot; a testbench check that the gated clock stays still between
       scans.
   * - R12. The threshold window had been simulated at tt alone. A run showed the case: at
       ff_hot, 5 nA, the pixel beside the edge read 15 mV above the latch's trip point, so it
       would have been flagged (``edge`` at commit 08e50ac, first pixel sizes, schematic). The
       resized pixel still misses there (``doc/failures/next-pixel-margin.md``).
     - breaks
     - ``edge`` now ramps the readout line slowly through the preamp and window after the four
       pixel slots and prints each latch's input-referred trip point and both margins.
     - Rows ``edge_margin`` and ``edge_next_margin`` (9 mV, three times the 3 mV offset sigma) at
       every corner and light level; ``line_corners``.
   * - R13. ``follower_stability`` opened one follower among closed neighbours, whose ladders
       held its loop gain below 1 at tt and ff_hot, so no margin was found. A run showed that
       breaking at ``fb`` instead leaves a positive loop through ph, so the loops are broken at
       the OTA's output.
     - breaks
     - Every follower, dummies included, is broken at its output with a zero-DC probe, in a flat
       mode and an alternating mode. ``pm_deg`` is the least margin of the modes that cross.
     - ``follower_stability`` at every corner.
   * - R14. ``noise_in`` integrated from 10 kHz with a noiseless photodiode.
     - margin
     - The band runs from 1 Hz to 100 MHz at the preamp output, referred back through its
       measured gain, with 2qI shot noise on every photodiode. A run showed that the
       res_high_po loads make noise (0.052 mV at tt).
     - ``noise_in`` and the stretch row ``noise_light`` at 50 pA, 0.5 nA and 5 nA.
   * - R15. Every scan put its step between pixels 15 and 16. A run at ss_cold confirmed the
       case of the second review below: a step beside either end lost the dark pixel's flag.
     - breaks
     - Benches take ``step_at``. The end dummies' followers copy the end pixel's photoreceptor,
       with their links on.
     - Rows ``line_ends`` (steps at 0|1 and 30|31 at ss_cold), ``wake_step``; ``make
       line-ends-ff``.
   * - R16. CI took 47 minutes against 30. Runs with ``rusage`` showed the cause: the ``space``
       bench swept 241 operating points of the whole array to read four, and each scan spent
       some 76 CPU-s in a second thread, where Icarus waited on ngspice.
     - margin
     - Four operating points in ``space``; the RTL in Verilator, in ngspice's own thread; scan
       steps up to 50 ns. Details are in ``doc/failures/bench-cost.md``.
     - ``make cpu-times`` records each bench's CPU time per run.
   * - R17. L drifted from 0.63 at ss_cold to 1.60 at ff_hot. Runs showed three causes: short
       sinks whose current moved with their drain voltage, drain-induced barrier lowering in the
       link's mean followers, and body bias on the link's replica.
     - breaks
     - Sinks at L = 8 um with matching reference units, a cascode on the mean followers, and the
       replica and link in a well on the mean. L stays within 0.83 to 1.29 except at 50 pA at
       ff_hot, where the photoreceptor sits within 30 mV of vdd.
     - ``space_low``, ``space_high``, ``link_linear`` and ``sink_headroom`` at every corner.

Cases from a second review of the plan
--------------------------------------

1. A flat field cannot show the lateral links settling, because they carry nothing there. Runs
   showed the case held, with a different cause than the plan's: with 10:1 steps from 1 nA the
   outputs settled in 52 to 67 us at the three corners against 15 to 18 us for the flat field
   (first pixel sizes), because the tails' turn-on kicks each dim photoreceptor, which recovers with a time constant
   of some 25 us (``doc/failures/wake-step.md``). The row ``wake_step`` watches it.
2. Reflecting ends left a step beside an end with too little margin. A scan at ss_cold, 0.5 nA to
   5 nA, lost the dark pixel's flag with the step at 0|1 (step down) and at 30|31 (step up). With
   each end dummy's follower on its end pixel's photoreceptor and its link on, both scans flag
   every pixel right (``doc/failures/end-pixels.md``). The row ``line_ends`` watches it.

Cases from the review of the sequencer
--------------------------------------

The wake-and-scan sequencer was reviewed once it ran, against the specification and the plan, by
working its mode changes, resets and the ``awake`` pin through the RTL, the d_cosim view and the
synthesised netlist.

1. With ``awake`` high the scan and power benches solved their operating point powered down. The
   d_cosim outputs read zero there, and the inverter that the view then had on pd turned that
   into pd high, so the scan at tt began inside the wake and flagged 12 pixels wrongly (``signoff
   sim`` of ``scan`` at tt, extracted array; breaks ``line_typical``). Fix: the view sends out ``~pd & ~awake`` and a kit NOR with the ``awake`` pin
   forms pd, which is ``~awake`` at the operating point. Covered by ``line_typical`` and ``cycle``.
2. ``awake`` reached both mode flops through one and two gates. In a window of some 30 ps at tt
   (those cells of the synthesised netlist at transistor level), a
   change of ``awake`` on the edge that takes a start loaded mode 11 or 00 with the analog still
   powered, and the clock gate then stopped with pd low (breaks ``pd_current`` whenever it
   happens). Fix: one flop, ``awake_taken``, samples ``awake`` on the edge before the decision, and
   ``powered`` follows the start on every edge in SLEEP while the clock gate runs whenever the
   analog is powered, so a split state clears itself. Covered by
   ``tests/logic/scan_logic_awake_race_tb.sv`` in ``logic_bench``, which forces the split.
3. Three small changes to the RTL passed the logic bench: ``powered`` left unset with ``awake``
   high, power down winning over a start taken on the power-down edge, and ``awake`` cutting the
   settle count short. Cases for ``awake`` raised during the count, a start on the power-down edge
   and ``awake`` dropped in a scan now catch each of them. Three others still pass and need no
   case: pd decoded from the state (the same cycle for cycle, but a glitch at WAKE to SCAN that
   zero-delay RTL can't show, while the built pd is one NOR of ``awake`` and ``powered``), flags
   captured outside a scan with `valid` low, and the synchroniser's first flop without a reset.

Review of the line as drawn and sequenced
-----------------------------------------

Once the array was drawn and the sequencer, flow and model had landed, the whole macro was read
again from its netlists, benches, logic and records, with three single-thread runs. R18 to R20
are entered here; each says whether a run here showed the fault.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18. A scan from sleep misses dim steps. ``cycle`` at tt from power down with a 50 pA to
       500 pA step at 15|16 read both edge pixels unflagged, because the bipolar pair's turn-on
       takes its gate charge from the dim ``ph``, which returns it only through its diodes
       (near 1 ms at 50 pA). Shown by runs here: on the schematic at tt a 50 pA step was still
       19.9 mV from final 300 us after release, and ``cycle`` at tt (extracted array) gave the
       figures in ``signoff/pending``.
     - breaks
     - Not fixed. Probes kept each bias branch on in turn: the bipolar tail alone is half of the
       wake, and every branch that changes state at release moves charge on ``ph``. A buffer
       between ``ph`` and the follower and bipolar inputs made the wake independent of the light
       (65 to 82 us) but broke ``fpn_sigma`` (4.11 mV in one sample) at the follower's sizes and
       slowed the wake to 137 to 143 us at four times them. Parking those inputs on a buffer
       during the wake reached 51.3 us at 1 nA but left the 50 pA step 2 to 3.6 mV off
       (``doc/failures/wake-step.md``).
     - ``wake_step`` (now also from 50 pA), ``wake_time``, and ``cycle`` at 50 pA and 5 nA in
       both directions, all listed in ``signoff/pending``.
   * - R19. ``measure/settle.py`` took the record's last sample as the final value, so a slow
       tail read short. Shown by a run here: the 1 nA step at tt (schematic) read 113.1 us on a
       150 us record and 138.3 us against the powered line's operating point.
     - margin
     - ``wake.sp`` runs to 300 us and writes each output's final value from the operating point
       of the powered line at the same light; ``settle_time`` takes that value and fails when
       the record ends outside the band.
     - ``tests/test_settle.py`` (a 35 us tail on a 150 us record must read the 600 us answer);
       ``wake_time``, ``wake_step``.
   * - R20. pd was ``~powered & ~awake``, so ``awake`` raised with a start gave a strobe some
       3.5 us after release, and ``awake`` dropped between its sampling edge and the start gave
       a cycle of power down and a scan with no count. Shown by a run here: the logic bench's
       new cases read 757 failed checks on the old RTL.
     - breaks
     - pd follows ``powered``, which follows a registered ``awake``; the settle count runs from
       the edge that powers the analog, a start waits in WAKE for what is left, and any cycle of
       power down restarts the count. The clock gate wakes on the raw pin.
     - ``logic_bench`` (awake with the start, before it, dropped before, with and after the
       start edge, dropped mid-count and mid-scan); ``cycle_awake`` at tt.

Review of the photoreceptor buffer
----------------------------------

The buffer of R18's second attempt changes the pixel's topology and its power down, so before it
was built into the drawn array it went to a reviewer who had only the specification, the changed
plan and its reason. The reviewer worked the cases in decks of its own (one pixel, and eight
pixels with two dummies loaded as 34). The buffer was not taken into the design, for the first
two reasons below.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Finding
     - Checked here
   * - The wake still missed 50 us at every corner: 44.4 to 72.4 us over sleeps of 5 us to
       2 ms, 1 nA and 50 pA. The buffer slews its output back at 3.5 nA after a kick of some
       0.25 V.
     - breaks
     - A switched second tail on each buffer for the first microseconds after release was
       proposed.
     - The same slew showed in the probes (65 to 82 us). A 5 us boost of the buffer and follower
       tails to 38 nA gave 67.0 us, because the buffer overshot when the boost ended.
   * - The plan's offset budget left out the buffer's mirror: 1.56 mV at the line, not 1.1 mV,
       which puts the worst 40-sample sigma near 3.87 mV against 4 mV.
     - margin
     - A mirror of four times the area was proposed.
     - Confirmed and worse: 32 samples at the follower's sizes read 3.33 mV on average and
       4.11 mV at most (extracted array). At four times the area the wake rose to 137 to 143 us.
   * - At ff, 1.98 V, 70 C and 50 pA, ``ph`` sits 6.5 mV under vdd and the buffer's output
       stage is in triode, with a gain from ``ph`` of 0.52.
     - margin
     - Only the stretch row and the dim end that ``edge_margin`` already lists are affected.
     - A loop probe of the buffer in the attempt's own bench read a loop gain of 1.06 there.
   * - Checked and found sound: headroom at ss, 1.62 V, 0 C, 50 nA (buffer tail 0.196 V);
       closed-loop stability with its one-pixel load; no new self-biased block; the sleep
       current, which stays near 421 nA as the buffer line takes the keeper's place.
     -
     - The operating point asleep did not converge at ss, 1.62 V, 0 C in the reviewer's decks.
     - Our wake runs solved their operating points with gmin stepping at every corner.

Review of the link trickle and the narrow end dummies
------------------------------------------------------

The flat-field wake's own causes (``doc/failures/wake-step.md``) were fixed by two changes to the
power down and the end dummies: a trickle of 3.5 nA from the keeper-biased follower line into the
link reference, so the link lines run at a fortieth of their current in power down instead of
being clamped off, and a narrow follower input pair in the end dummies. Before they were built the
plan went to a reviewer who had only the specification, the changed plan and its reason. The
reviewer worked the cases in copies of the probe decks (extracted array), with the old bias and
dummy put back for comparison.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Finding and fix
     - Checked here
   * - The probe figures given for ss_cold and ff_hot had run at 1.8 V, because the probe decks
       ended with the tt supply parameters. Shown by the reviewer's runs: at the corners' own
       supplies the 1 nA flat wake read 36.1 us (ss, 1.62 V, 0 C) and 34.2 us (ff, 1.98 V, 70 C).
     - evidence
     - The figures now come from the ``wake`` bench through ``signoff sim`` at the locked
       corners.
     - ``wake_time`` at every corner.
   * - The first narrow pair, W=0.8 L=7.5, has a W/L of 0.107 against the pixel's 0.8, so its
       Vgs is 90 mV higher. Shown by the reviewer's runs: at 50 nA, ss, 1.62 V, 0 C the dummy's
       ``ft`` sat at 96.1 mV against the pixel's 169.8 mV, 2 mV over the 4 UT headroom figure,
       and the end outputs took a fixed 0.58 mV offset.
     - margin
     - The pair is now W=2 L=2.5, the pixel's W/L at 5 um^2, and the dummy keeps the pixel's
       slot heights in the layout.
     - ``pixel_array`` LVS; ``fpn`` prints pixels 0 and 31 apart.
   * - Checked and found sound: the flat wake at five supply and temperature crossings (33.6 to
       38.4 us), short sleeps of 20 and 60 us (18.4 and 24.4 us), flat wakes at 50 pA and 50 nA
       (21.6 and 26.6 us at ss, 1.62 V; at ff, 1.98 V, 50 pA the whole line drifts for 274 us, as
       the old design does for 295 us), steps from 0.5 nA at 0|1, 15|16 and 30|31 (the same
       dim-side recovery as before, within 1 mV at 150 us), the sleep current (+19.7 to
       +21.2 nA), ``lg`` below ``lx`` in power down at every corner, and the dummy's offset
       (about 0.96 mV rms added to pixels 0 and 31).
     - 
     - The reviewer did not run the scans, the 40-sample ``fpn`` bench or ``stability``.
     - ``pdcur`` at ff_hot read 442.0 nA with the first pair; ``stability`` and ``fpn`` ran
       here, with the figures in ``doc/failures/wake-step.md``.

Review of the dim settle count
------------------------------

The wake from a 10:1 step at 50 pA takes 2.24 to 2.69 ms at tt and ss_cold (``make wake-dim``),
and no count of a few hundred clocks covers it. A static pin ``dim`` was therefore planned to
select a count of 4000 clocks, sampled by two flops on the gated clock, with the count ending at
or past its last value so that a fall of ``dim`` ends a long count early. Before it was built the
plan went to a reviewer who had only the specification, the plan and its reason. The reviewer
applied the plan to a copy of the RTL, ran it in Icarus with the kit's clock-gate model, ran 197
random wakes, the flow and one 4.1 ms cycle deck.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Finding and fix
     - Checked here
   * - ff, 1.98 V, 70 C, a step from 50 pA with ``dim`` high: the wake ends in 282 us, but the
       powered line itself misses both edge pixels there, because the edge is 16 mV against
       trip points of 74 mV (``edge_margin``).
     - scope
     - ``dim`` is described as covering the wake. The datasheet says that the flags from 50 pA
       stay wrong at ff_hot, and ``make cycle-dim`` runs all three corners, not tt alone, so the
       miss is on record.
     - ``make cycle-dim`` at tt, ss_cold and ff_hot (``doc/long-runs.rst``).
   * - A 4.1 ms cycle took 2729 CPU-s in the reviewer's run, past the ``cycle`` bench's limit of
       30 minutes in ``signoff/witness-edge.toml``.
     - runnability
     - The dim cycle runs through ``long/dim.toml``, which holds the same deck with a limit of
       150 minutes, outside CI.
     - ``make cycle-dim``.
   * - The logic bench stopped at 5000 cycles and its strobe check and ``settle_left`` assumed
       150 clocks, so a dim case would have ended it with "did not finish".
     - testbench
     - The limit is 30000 cycles, ``settle_left`` takes the count, and each strobe is held to
       4000 edges when ``dim`` was high on every edge since power down was last high.
     - ``logic_bench``, five dim cases; the planted bug ``dim_not_counted.patch`` fails it.
   * - A dim cycle whose ``dim`` never reached the model would pass the cycle bench's sequence
       check, which held the first strobe to 150 clocks.
     - testbench
     - The cycle deck writes ``dim`` beside its logic record, and the post holds the first strobe
       to the count that ``dim`` selects.
     - ``make cycle-dim`` prints ``strobe_wait_cycles``.
   * - The clock-gate comment said that only ``awake_taken`` can load a new value on a runt edge.
     - comment
     - ``dim_meta`` can too; it is the first stage of a synchroniser, and ``dim_taken`` is read
       only once the analog is powered. The comment says so.
     -
   * - Checked and found sound: every ``dim`` change in sleep, in WAKE before and after 150
       clocks, with ``awake``, after an awake count, and across a reset (strobes at exactly 150
       or 4000 edges with ``dim`` held, never under 150 or over 4003 in 197 random wakes); the
       12-bit count, which never passes 3999; the flow's timing (setup slack 11.31 ns, hold
       0.152 ns); the sleep current, estimated from the kit's leakage figures at 26 nA more at
       most.
     -
     - The reviewer did not run ``pdcur``, and the 0.5 nA boundary of the short count is shown
       at 15|16 at every corner but beside the ends only at ss_cold.
     - ``pdcur`` at ff_hot in the CI run.

Review of the macro at its pins
-------------------------------

The macro was read again as an integrator would read it, with its mode changes worked in the RTL
and its limits run at the pins' edges. R23 to R30 are entered here, each with whether a run here
showed the fault.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23. The scan benches woke every point from power down with the short count, so the points
       under 0.5 nA failed by design (``line_corners`` 2 wrong at ss_cold 50 pA), and
       ``cycle_light`` ran six cycles at 50 pA with the short count, a use the datasheet rules out.
     - scope
     - Below 0.5 nA the scan bench starts from the powered line's operating point at the same light,
       a line that has been awake far longer than its wake, and the logic as built counts and scans.
       ss_cold 50 pA step up then read 0 wrong, ff_hot 2 (the 16 mV edge). The cycles from 50 pA
       run with ``dim`` high through ``long/dim.toml`` (row ``cycle_dim``), outside CI. The
       datasheet says why the short count is the default.
     - ``line_corners`` and ``line_dim_hot``; ``make cycle-dim``.
   * - R24. ``busy`` fell on the 185th edge and pd rose on the 186th, so a host that stops the clock
       when ``busy`` falls left the analog powered (about 24 uA at tt).
     - breaks
     - SCAN lasts one more cycle while the last flags leave, and the edge that ends it drops
       ``pwr_en`` and ``busy`` together. The datasheet says what needs the clock. The old RTL fails
       the new bench cases with 844 checks each.
     - ``logic_bench``: the clock stopped as ``busy`` falls (held high and held low), ``awake``
       dropped with the clock stopped, reset with the clock stopped.
   * - R25. pd came from a kit cell on vccd, so with vccd at 0 V the analog read "powered":
       ``pdcur`` read 25,814 nA at ff_hot with ``vccd=0`` (run here on 9972307).
     - breaks
     - The logic drives an active-high ``pwr_en``, and ``pdgate`` on vdd forms pd with a pull to off
       and a keeper, and gates the strobe (next section).
     - ``pd_current_vccd_off``.
   * - R26. L rests on the ratio of ``ifol`` to ``ilat``, which had no tolerance: 20% each way took
       the next pixel at tt, 5 nA step up, 3.4 mV over its trip point.
     - breaks
     - The datasheet states a ratio 5% either way of nominal, and the margins are held there. A ratio
       10.5% high gave 6.2 mV of next-pixel margin at tt here. Setting the ratio inside the macro
       was planned and dropped after review (next section).
     - ``edge_margin_ratio``, ``edge_next_margin_ratio``.
   * - R27. The sleep current scales with ``ilat``: 498.9 nA at ff_hot with ``ilat`` 20% high.
     - margin
     - The datasheet states the pins' common level within 10%, and the sleep current is held at
       10% over nominal.
     - ``pd_current_level``.
   * - R28. The crossings were from da8af2d, and CI took 73 minutes.
     - evidence
     - The 0.5 nA points of ``line_corners`` repeated ``line_extracted``'s scans (their decks were
       diffed equal) and were dropped, and the 50 pA cycles left CI with R23. The next CI run, at
       2b8bd5d, passed CI's 7200 s without finishing: the new ``pdcur`` rows ran last, in a tail on
       two cores. The long rows now come first, ``pdcur`` averages four clock periods instead of
       ten (the same figures within 0.2 nA), the dn trip sweep of ``edge`` starts at 2.12 UT, and
       the crossed-bipolar fault is caught by the array's own row
       (``doc/failures/bench-cost.md``). CI stays over its 45-minute aim.
     - ``make crossings``, recorded in ``doc/crossings.rst``, last run at 1764d09 (``pd_current``
       met at the crossings, the other figures as at a78655e); the clean-clone CI run at 3946d72
       in the README (74.5 minutes).
   * - R29. ``make scan`` ran eight scans and printed the flags of the first folder.
     - usability
     - It runs the one point it names into ``build/scan`` and prints that run's flags.
     - ``make scan``.
   * - R30. The departures table put the threshold codes at about 1.8 to 3.0 UT, a list older
       than the ladder's retune; a readout run here, not kept, read each code higher.
     - usability
     - It gives code 1's trip point alone.
     -

Review of the fail-safe power down
----------------------------------

Before it was built, the plan for R25 to R27 went to a reviewer who had only the specification,
the plan and its reason. It planned a ``pdgate`` block on vdd with a pull to off and a keeper, and
a second change that set the follower current inside the macro from ``ilat`` by 114 unit copies
and a pfet turnaround, dropping the ``ifol`` pin. The reviewer ran short ngspice decks of its own
on the kit, no bench of the project.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Finding and fix
     - Checked here
   * - A minimum-length keeper holds ``pwr_en`` at 0.37 V at tt and 0.16 to 0.23 V at ss, 0 C,
       against a kit flop's output, so the analog never wakes.
     - breaks
     - The keeper is W=0.42 L=4, which let pd fall within 2 to 3 ns in every case the reviewer ran.
     - ``cycle`` and the scan rows, which wake the analog through ``pdgate``.
   * - With the ratio set inside the macro, the follower tails fall to 0 to 0.4 nA for 10 to 14 us
       after every release, because the turnaround starts from zero.
     - breaks
     - Dropped: the ``ifol`` pin stays, and its ratio to ``ilat`` gets a stated tolerance.
     -
   * - The same copies had a systematic ratio error of 2 to 9% over corners and supply.
     - margin
     - Dropped with the change above.
     -
   * - An unpowered logic can leave the strobe halfway, and the StrongARM tails then draw 99 nA at
       0.45 V and 1.5 uA at 0.6 V at ff, 70 C.
     - breaks
     - ``pdgate`` passes the strobe through a NAND with pdb at the foot of its stack, so in power
       down the strobe is low and a halfway input draws nothing.
     - ``pd_current_vccd_off`` drives the logic's inputs low, not halfway; the halfway case was run
       only in the reviewer's own deck.
   * - ``busy`` low does not mean power down while ``awake`` was high on one of the last two edges.
     - scope
     - The datasheet says so; the mode code still reads SLEEP there.
     - ``logic_bench``.
   * - With a slow ramp of vccd and flops that power up set, the keeper can be overcome and the
       analog stays powered until reset.
     - margin
     - The datasheet asks for ``rst_n`` low until vccd is up.
     -
   * - A single L=20 pull takes 1.9 to 4.7 uA from the logic while powered.
     - margin
     - Four W=0.42 L=8 devices in series, 2.9 uA at ff, 0 C, 1.98 V. Four L=20 devices in series
       left the macro's operating point unsolved at ss_cold.
     -
   * - At ``ilat`` 20% high the sleep current keeps about 1 nA of margin.
     - margin
     - The stated level tolerance is 10%.
     - ``pd_current_level``.
   * - Checked and found sound: vdd powering up with vccd at 0 V or floating through 1 Gohm (pd
       follows vdd), the leakage that ``pdgate`` adds in sleep (0.014 nA at ff, 70 C), the select
       and read lines with vccd off (every tail is off, so the conducting mux pfets carry nothing;
       reasoned, not run), and reset in mid-scan.
     -
     - Not run by the reviewer: any bench of the project, reversed supplies (vdd off, vccd on),
       and the reference tolerances on the rows that ``iref`` feeds.
     -
