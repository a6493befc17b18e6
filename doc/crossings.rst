Crossings
=========

The sign-off corners pair the fast process with the high supply and the slow process with the low
supply, and each takes the passives that go with its process. The specification's ranges allow
other pairings, and ``signoff/crossings.limits.toml`` locks three of them:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 70 C
     - high
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - 0 C
     - low

``long/crossings.toml`` runs the specification's rows for the line, the edge, the wake, the
power-down current and the follower's stability at these corners. It sits outside ``signoff/``,
so CI leaves it alone, and ``make crossings`` runs it once before the corners count as closed and
again after a change to a block.

Note that the kit's resistors and capacitors sit only in the preamp's loads and in the window's
ladder and filters, where ratios set the trip points. The array's extracted capacitance is plain C,
which no corner scales. The passives therefore move little here, and the crossings mostly test the
process against the supply. For example, the power-down current and the wake at ff_hot_rc_high
match ff_hot's to the last digit.

The latest run
--------------

``signoff run long/crossings.toml -j 8 --out build/crossings`` (the command of ``make crossings``
with eight cores) ran on a clean working tree at commit 1764d09, with nothing else on the machine.
Its blocks are those of a78655e; its ``pdcur`` averages four clock periods and its ``edge`` sweeps
the dn latch from 2.12 UT (``doc/failures/bench-cost.md``). It took 20.5 minutes and ended in
``SIGNOFF OPEN``, with both misses on ``signoff/pending``. Every bench that instantiates the array
simulates its extraction, with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Status
   * - line_extracted
     - 0 pixels
     - 0 at every crossing, both directions
     - met
   * - edge_peak
     - at least 30 mV
     - 15.0 to 16.3 mV at both fast crossings from 50 pA; 95.5 mV or more there at 0.5 nA and
       5 nA; 75.9 to 102.9 mV at ss_cold_rc_low
     - missed, listed
   * - edge_next
     - at most 0.5
     - 0.831 to 0.851 at both fast crossings from 50 pA; 0.508 (ff_hot_low) and 0.512
       (ff_hot_rc_high) at 0.5 nA stepping down; 0.392 to 0.456 at ss_cold_rc_low
     - missed, listed
   * - wake_time
     - at most 50 us
     - 35.9 us ff_hot_low, 34.1 us ff_hot_rc_high, 35.1 us ss_cold_rc_low
     - met
   * - pd_current
     - at most 500 nA
     - 390.31 nA at ff_hot_low, 444.48 nA at ff_hot_rc_high
     - met
   * - follower_stability
     - at least 60 deg
     - 63.49 to 63.66 deg
     - met

Every figure but ``pd_current`` equals the run at a78655e below to the digits given there.

The run after the fail-safe power down
--------------------------------------

``make crossings`` ran again at commit a78655e, after the keeper, the link trickle, the end
dummies, the larger bipolar loads, ``pdgate`` and the logic that holds ``busy`` to the edge that
powers down. It shared the machine with a CI run (11 jobs on 8 cores) and took 72 minutes, and it
ended in ``SIGNOFF FAIL``: the two misses below were listed with older figures, and both
``pdcur`` runs stopped at the bench's limit of 20 minutes, which is now 40. Every bench that
instantiates the array simulates its extraction, with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Status
   * - line_extracted
     - 0 pixels
     - 0 at every crossing, both directions
     - met
   * - edge_peak
     - at least 30 mV
     - 15.0 to 16.3 mV at both fast crossings from 50 pA; 95.5 mV or more there at 0.5 nA and
       5 nA; 75.9 to 102.9 mV at ss_cold_rc_low
     - missed, listed
   * - edge_next
     - at most 0.5
     - 0.831 to 0.851 at both fast crossings from 50 pA; 0.508 (ff_hot_low) and 0.512
       (ff_hot_rc_high) at 0.5 nA stepping down; 0.392 to 0.456 at ss_cold_rc_low
     - missed, listed
   * - wake_time
     - at most 50 us
     - 34.1 to 35.9 us
     - met
   * - pd_current
     - at most 500 nA
     - 390.31 nA at ff_hot_low, 444.48 nA at ff_hot_rc_high (the ``pdcur`` bench alone at
       3946d72, below)
     - met
   * - follower_stability
     - at least 60 deg
     - 63.49 to 63.66 deg
     - met

``pd_current`` then ran alone on commit 3946d72, whose ``pdcur`` averages over four clock periods
from 4.25 us (``benches/pdcur.sp``; the blocks are those of a78655e), with
``signoff sim long/crossings.toml pdcur --samples 0 -j 2``: 390.31 nA at ff_hot_low (vdd 164.79,
vccd 85.23, ``ilat`` 140.28) and 444.48 nA at ff_hot_rc_high (vdd 185.26, vccd 118.61, ``ilat``
140.59), each under 500 nA, so the row is met at the crossings and off the pending list. The
other rows were not rerun on 3946d72.

The earlier run, at da8af2d, follows.

The run
-------

The run was ``signoff run long/crossings.toml -j 3 --out build/crossings``, the command of
``make crossings`` without its ``all`` step, on a clean working tree at commit da8af2d. It took
27 minutes on three cores and ended in ``SIGNOFF FAIL``, because the misses below were not yet on
``signoff/pending`` and ``wake_time`` gave no value.

The wake bench changed while the run went on (commit d65fd51, which judges settling against the
operating point of the powered line). The run had prepared the old deck at its start but called
the new post, which looked for ``wake_final.txt`` and stopped with an error at all three corners.
The wake bench then ran alone on d65fd51 with
``signoff sim long/crossings.toml wake --corner ff_hot_low,ff_hot_rc_high,ss_cold_rc_low -j 3``,
and its figures stand in the table. Every other bench ran on the files of da8af2d.

Every bench that instantiates the array simulates its capacitance-only extraction, with the other
blocks as schematics, and ``pdcur`` runs the flow's routed logic. ``stability`` breaks each
follower's loop and so runs schematic pixels. The last column gives the nearest sign-off corner
from the README's results (the clean-clone CI run at 4ae9774). Since d65fd51 changed the wake's
measurement, the wake bench was also run at ss_cold and ff_hot on d65fd51
(``signoff sim signoff/witness-edge.toml wake --corner ss_cold,ff_hot --at i_ph=1e-9 -j 2``).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corner
     - Figure
     - Status
     - Nearest sign-off corner
   * - line_extracted
     - 0 pixels
     - ff_hot_low
     - 0 in both directions
     - met
     - ff_hot, 0
   * - line_extracted
     - 0 pixels
     - ff_hot_rc_high
     - 0 in both directions
     - met
     - ff_hot, 0
   * - line_extracted
     - 0 pixels
     - ss_cold_rc_low
     - 0 in both directions
     - met
     - ss_cold, 0
   * - edge_peak
     - at least 30 mV
     - ff_hot_low
     - 15.5 mV at 50 pA (16.0 mV step down), 97.1 mV or more at 0.5 nA and 5 nA
     - missed
     - ff_hot, 16 to 139 mV from 50 pA to 5 nA (no sign-off row at ff_hot)
   * - edge_peak
     - at least 30 mV
     - ff_hot_rc_high
     - 15.8 mV at 50 pA (16.4 mV step down), 98.3 mV or more at 0.5 nA and 5 nA
     - missed
     - as above
   * - edge_peak
     - at least 30 mV
     - ss_cold_rc_low
     - 77.1 mV at 50 pA, step down
     - met
     - ss_cold, 76.8 mV
   * - edge_next
     - at most 0.5
     - ff_hot_low
     - 0.841 at 50 pA step down (0.830 step up), 0.498 at 0.5 nA
     - missed
     - no sign-off row at ff_hot
   * - edge_next
     - at most 0.5
     - ff_hot_rc_high
     - 0.842 at 50 pA step down, 0.5004 at 0.5 nA step down
     - missed
     - no sign-off row at ff_hot
   * - edge_next
     - at most 0.5
     - ss_cold_rc_low
     - 0.447 at 5 nA, step up
     - met
     - ss_cold, 0.450
   * - wake_time
     - at most 50 us
     - ff_hot_low
     - 54.6 us (wake bench alone, d65fd51)
     - missed
     - ff_hot, 50.5 us at 4ae9774, 52.3 us at d65fd51
   * - wake_time
     - at most 50 us
     - ff_hot_rc_high
     - 52.3 us (wake bench alone, d65fd51)
     - missed
     - as above
   * - wake_time
     - at most 50 us
     - ss_cold_rc_low
     - 58.6 us (wake bench alone, d65fd51)
     - missed
     - ss_cold, 57.6 us at 4ae9774, 58.6 us at d65fd51
   * - pd_current
     - at most 500 nA
     - ff_hot_low
     - 369.2 nA
     - met
     - ff_hot, 421.1 nA
   * - pd_current
     - at most 500 nA
     - ff_hot_rc_high
     - 421.1 nA
     - met
     - ff_hot, 421.1 nA
   * - follower_stability
     - at least 60 deg
     - ff_hot_low
     - 63.06 deg
     - met
     - 62.5 deg, the worst of the three corners, at tt
   * - follower_stability
     - at least 60 deg
     - ff_hot_rc_high
     - 62.86 deg
     - met
     - as above
   * - follower_stability
     - at least 60 deg
     - ss_cold_rc_low
     - 62.82 deg
     - met
     - as above

What the misses mean
--------------------

The crossings show the weak places of ff_hot and no others. At 50 pA and 70 C the photoreceptor sits
at its leakage floor and the edge shrinks to about 16 mV at either supply, as at ff_hot, so
``edge_peak`` misses and ``edge_next``, a share of that small edge, reads 0.84. The edge pixel then
falls some 58 mV short of its trip point (the witness-edge row ``edge_margin``), while the next
pixel stays 27 mV or more under its own. At 0.5 nA the space constant is long at ff_hot (1.29, row
``space_high``), and ``edge_next`` reaches 0.5004 at ff_hot_rc_high with the next pixel still
24.7 mV under its trip point. The scans from 0.5 nA to 5 nA flag every pixel right at all three
crossings.

The low supply at ff costs little. It cuts the power-down current from 421.1 to 369.2 nA and
keeps the trip points at 73.9 mV, as at ff_hot, with the edge within 1.4 mV of its value at 1.98 V
(ff_hot_rc_high). The wake takes 54.6 us against 52.3 us at ff_hot. The next-pixel margin at 5 nA, a project row that this configuration
does not hold, reads 8.3 mV at ff_hot_low and 7.2 mV at ff_hot_rc_high in the same edge runs,
against 7.6 mV at ff_hot. The wake misses by about as much as at the sign-off corners. Each miss,
and the wake's failed runs, stands on ``signoff/pending`` under ``crossings:spec:ROW``.

Before the crossings were locked, ``space`` ran on the schematic at ff, 1.62 V and 70 C with the
passives of ff_hot
(``signoff sim signoff/witness-edge.toml space --corner ff_hot --at vdd=1.62 --at vccd=1.62``).
The space constant came within 0.02 of ff_hot's at every light level, the link ratio was 0.61 at
50 pA and the least sink headroom was 733 mV. This configuration holds no row of ``space``, so that
run is still the only look at the network at this crossing.

The wake again, with the link trickle
-------------------------------------

Once the link lines trickled in power down and the end dummies had their narrow follower pair
(``doc/failures/wake-step.md``), the wake bench ran alone at the three crossings on the changed
tree (``signoff sim long/crossings.toml wake --samples 0 -j 2``, extracted array). The 1 nA flat
field settled in 35.9 us at ff_hot_low, 34.1 us at ff_hot_rc_high and 35.1 us at ss_cold_rc_low,
within 50 us, so ``wake_time`` is met at the crossings too and has left ``signoff/pending``. The
other rows were not run again.
