Runs outside CI
===============

Two scan sweeps and the dim range's runs are too long for CI and run as make targets. The scan
sweeps ran on the extracted array at commit 0ff03bb, with the threshold ladder on its own bias line
and the half-lines.

Steps beside the ends at ff_hot
-------------------------------

``make line-ends-ff`` scans with the step between pixels 0 and 1 and between 30 and 31, 0.5 nA to
5 nA, both directions, at ff_hot. All four scans flagged every pixel right (``flag_errors`` 0),
as they did on the schematic at commit c906a47.
The same steps at ss_cold are the CI row ``line_ends``.

Mismatch scans over 40 samples
------------------------------

``make line-mismatch`` scans the 0.5 nA to 5 nA step between pixels 15 and 16 at ss_cold over 40
fixed-seed mismatch samples in each direction, 80 scans in all. Four of them missed one pixel, in
every case the dark edge pixel, whose negative peak is the smaller of the two:

.. list-table::
   :header-rows: 1

   * - Sample
     - Step
     - Wrong pixel
   * - 4
     - down (pixels 0 to 15 bright)
     - pixel 16, not flagged
   * - 7
     - down
     - pixel 16, not flagged
   * - 24
     - down
     - pixel 16, not flagged
   * - 7
     - up (pixels 16 to 31 bright)
     - pixel 15, not flagged

No scan flagged a pixel beside an edge. Without mismatch the dark edge pixel clears its trip point
by 18.1 mV (step down) and 21.4 mV (step up) at this corner and light (``edge``), some 6 to 7
sigma of the pixels' own offset (2.93 mV, from ``fpn_sigma``). The rest comes from offsets that
``fpn_sigma`` does not hold: the preamp's and the latches' own, which move the trip points, and the
links' currents, which move L from pixel to pixel. Before the threshold rose from 58 to 66 mV at
ss_cold, the same sweep on the schematic (commit c906a47) had two wrong scans, one missed dark edge
pixel and one flagged next pixel. The result stands on ``signoff/pending``.

The wake from 50 pA
-------------------

``make wake-dim`` runs the ``wake`` bench with 10:1 steps from 50 pA at 1|2 and 15|16, both
directions, over 3 ms records, at the three corners. At commit 50c3bf9 on the extracted array every
bipolar output came within 2 mV of the powered line's operating point in 2658 to 2685 us at tt,
2243 to 2304 us at ss_cold and 280 to 282 us at ff_hot. The furthest output was still 52 to 55 mV
off at tt after 150 us, 44 to 47 mV after 300 us, 17 to 18 mV after 1 ms and 4.6 to 4.8 mV after
2 ms, a tail of about 0.78 ms. This sizes the long settle count that ``dim`` selects, 4000 clocks.
The target as committed gave the same figures at commit 5d8299c (12 runs, 44 CPU-minutes). It ends
with signoff's exit status 1, because every point misses the 50 us of ``wake_time`` and
``wake_step``.

The cycle with ``dim`` high
---------------------------

``make cycle-dim`` runs the row ``cycle_dim`` of ``long/dim.toml``: the ``cycle`` bench from power
down with ``dim`` high and a 10:1 step from 50 pA between pixels 15 and 16, both directions, at the
three corners. Each run is a 4.04 ms transient of about 45 CPU-minutes (85 to 92 minutes with six
runs sharing the machine), so these steps run here and not in CI, where ``cycle_light`` keeps the
steps from 5 nA. At commit 98dc14b, when the target gave the same six points with ``--at``, on the
extracted array and with the logic as RTL:

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong pixels, step up and step down
     - First strobe after release
   * - tt
     - 0, 0
     - 4000.5 cycles
   * - ss_cold
     - 0, 0
     - 4000.5 cycles
   * - ff_hot
     - 2, 2 (pixels 15 and 16 unflagged)
     - 4000.5 cycles

Every run released power down 2.5 us after the start and asserted it again 4035.5 us after it,
with no sequence error. With the 150-clock count the same steps missed both edge pixels at every
corner (row ``cycle_light`` in the CI run at 1cb89f1, before these steps left it). At ff_hot the
line has settled by the strobe (282 us) and the miss is the powered line's own: the edge is 16 mV
there against a trip point of 74 mV (row ``edge_margin``), so ``dim`` does not help.
