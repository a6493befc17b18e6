Crossings
=========

The locked corners pair the fast process with the high supply and the slow one with the low
supply. A crossing takes one of the pairs apart. Each block's shortest bench was run once at the
crossing, outside CI, with
``signoff sim signoff/witness-edge.toml BENCH --corner ff_hot --at vdd=1.62 --at vccd=1.62``
(ff devices, 70 C, 1.62 V, res and cap low as at ff_hot).

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
     - Figures at ff, 1.62 V, 70 C
     - Against ff_hot at 1.98 V
   * - ``space``
     - pixel, array, bias
     - L 1.02 to 1.10 at 5 nA, 1.06 to 1.28 at 0.5 nA, 0.71 to 5.27 at 50 pA; link ratio 0.61
       at 50 pA; least sink headroom 733 mV
     - the same within 0.02 in L; the dim end is set by leakage at 70 C, not by the supply
   * - ``edge``
     - array, bias, mux, preamp, window
     - peak 15.5 to 16.0 mV at 50 pA, 97.1 to 99.8 mV at 0.5 nA, 131.2 to 136.9 mV at 5 nA;
       trip points 73.9 mV; edge margin -58.5 mV at 50 pA; next-pixel margin 8.3 mV at 5 nA
     - the same trip points and the same two misses as at ff_hot (-58.0 and 7.6 mV)
   * - ``stability``
     - pixel follower in the array
     - 63.1 deg
     - 62.9 deg

``space`` and ``stability`` ran on the schematic before the array was drawn. ``edge`` ran again on
the extracted array at commit 0ff03bb, after the threshold ladder got its own bias line and the
readout its half-lines. Nothing new fails at this crossing: the misses are those of ff_hot, listed in
``signoff/pending``. The passive crossings (res and cap high with ff, low with ss) were not run,
because the corners are part of the locked limits and ``signoff sim`` sets only the supply, the
temperature and deck parameters, so they need corners that only the locked files can add.
