Line model
==========

The line model (``model/line.py``) predicts what the preamplifier input reads for each pixel of a
scan, from laws that the bench ``model`` measures on single blocks at the same corner. It is held
to the transistors on the edge peak (row ``model_peak``, within 3 mV at every corner), and it
predicts what no CI run can afford: the false-flag yield of a 256-pixel line and the wrong-flag
rate of the mismatch scans.

Equations
---------

Photoreceptor. Each pixel's photoreceptor voltage is a table of ``v_ph`` against ``log10(I_ph)``
from a DC sweep of one pixel's diode stack. The log slope printed is the one-decade difference
centred on a current, so at tt it is 184 mV a decade at 0.5 nA and 212 mV at 5 nA.

Network. With a straight follower (G) and straight links (1/R), node ``k`` obeys the discrete form
of (1 - L^2 d^2/dx^2) v = v_ph,

.. code-block:: text

   v[k] - L^2 (v[k+1] - 2 v[k] + v[k-1]) = v_ph[k],   L^2 = g_link / G

and a step of height 1 leaves the edge pixels at ±c with c = a/(1 + 3a - a r), a = L^2, falling
by r per pixel away from it, where r + 1/r - 2 = 1/L^2 (c = 0.276 and r = 0.382 at L = 1). The
model solves Kirchhoff's law at every node with the measured large-signal currents instead:

.. code-block:: text

   F(v[k] - v_ph[k]) + I_link(v[k+1] - v[k]) - I_link(v[k] - v[k-1]) = 0

F is the follower's output current against node minus photoreceptor, which saturates at its tail
current (about 10 nA). I_link is the link's current against the difference of its two nodes,
which grows faster than linear (2 I_s sinh(dV/2U_T)-like, 1.24 to 1.30 times the linear value at
3 U_T). Each law is a table at seven light levels half a decade apart from 50 pA to 50 nA; the
follower's is read at its pixel's photocurrent and the link's at the level whose photoreceptor
voltage equals the mean of its two nodes. Newton's method on the tridiagonal Jacobian solves the
line.

The ends are as built in ``spice/pixel_array.py``. Each end dummy's follower copies its end pixel's
photoreceptor and one link joins it to the end pixel, so the first and last rows of the network
have a single link and a drive equal to the end pixel's. The right dummy's own link is shorted
and carries nothing. A flat field therefore leaves every node on its photoreceptor, and the ends
show no edge.

Bipolar cell. ``bp - bn = B(v_node - v_ph)``, a table from the same sweep as F (gain 1.83 at tt
near zero, close to linear over ±100 mV). The flat-field offset of the follower and the cell
(under 1 mV at 0.5 nA at tt) is part of both tables.

Readout. The line at the preamplifier gates at the strobe is

.. code-block:: text

   line[k] = g (b[k] + h (b_held - b[k]) + q (b_before - b[k])) + offset

where ``b_held`` is the level left on pixel ``k``'s half-line by the pixel read there two slots
before, and ``b_before`` the level on the preamplifier gates from the pixel read just before. The
first two pixels of a sequence are joined from the start, so they have no ``h`` term. At tt, g is
0.9999, h is 0.00015 and q is 0.0153. The read switch's share ``q`` is what keeps the edge pixel read
after its neighbour 3 to 4 mV short of its settled value.

Window and flags. Each latch trips at its input-referred trip point. The yield averages over one
chip's trip-point width (both trip points moving together, from the ladder and the latches) and
shift (moving apart, from the preamp's input offset), and takes every pixel's reading as Gaussian
with the fixed-pattern sigma and the read noise added in quadrature.

Where the parameters come from
------------------------------

Every parameter is measured by the bench at the corner it runs, on the schematic ``pixel`` and the
schematic readout blocks. Only the transistor edge runs use the extracted array.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run (deck in the run folder)
   * - Photoreceptor table, log slope
     - ``blocks``: one pixel, photocurrent swept from 10 pA to 316 nA, node free
   * - Follower law F, bipolar law B
     - ``blocks``: one pixel with its node held at its photoreceptor plus ±0.35 V, at each level
   * - Link law
     - ``blocks``: one pixel's link with node and node_r at its photoreceptor ∓ dV/2, at each level
   * - L check
     - ``decay``: the array, 1.2:1 step at 0.5 nA against a flat field, decay on each side
   * - Readout g, h, q, offset
     - ``readout``: four lone pixels with bench node offsets (+, -, -, + and its negation, about
       ±100 mV at bp - bn) into mux, preamp and window, the edge bench's selects and timing, fitted
       by least squares to 14 reads
   * - Trip points
     - ``trip_None``: preamp and window, the edge bench's ramp (1.4 to 3.0 U_T in 0.04 U_T)
   * - Trip width and shift sigma
     - ``trip_201`` to ``trip_205``: the same with the kit's mismatch on, five seeds of our own,
       a wider ramp (0.6 to 4.6 U_T in 0.1 U_T)
   * - Fixed-pattern sigma
     - ``offsets_101`` to ``offsets_106``: the array in a flat field at 50 pA, 0.5 nA and 50 nA with
       mismatch on, six seeds, spread of bp - bn about each sample's mean, times g
   * - Read noise
     - ``noise``: the ``noise`` bench's circuit at 0.5 nA, .noise from 1 Hz to 100 MHz with each
       photodiode's shot noise, referred to the preamplifier input

A command bench runs once a corner with the kit's mismatch off when its row has no samples, and
``model_peak`` has none. The mismatch decks therefore draw their own fixed seeds the way signoff
does for a sample, with ``.param MC_MM_SWITCH=1`` after ``$SIGNOFF_HEADER`` and ``.option seed=N``
ahead of it (ngspice keeps the first seed option it reads). Their seeds are not those of the
``line_mismatch`` samples.

Nothing in the model is fitted to the transistor edge runs. L comes from the laws; the array's
decay is printed beside it as a check and is not used.

Results
-------

``signoff sim signoff/witness-edge.toml model --corner CORNER --out build/model_CORNER -j 1``,
one run a corner, on commit 2e48130 with the model added. The CI run on a clean clone at commit
4ae9774 printed the same ``peak_error_mv`` and ``yield_256`` at every corner. The transistor edge runs use the extracted array (``pixel_array`` has its
layout in the configuration), everything else the schematic. Voltages are at the preamplifier
input.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - log slope at 0.5 nA / 5 nA (mV a decade)
     - 184.4 / 211.9
     - 171.6 / 201.3
     - 113.5 / 224.1
   * - L from the laws / decay dark side / decay bright side
     - 0.954 / 0.973 / 1.029
     - 0.911 / 0.928 / 0.985
     - 1.024 / 1.398 / 2.189
   * - link current at +3 U_T over linear
     - 1.303
     - 1.244
     - 1.309
   * - bipolar gain
     - 1.828
     - 1.715
     - 1.920
   * - readout g / h / q
     - 0.9999 / 0.00015 / 0.0153
     - 1.0000 / 0.00003 / 0.0235
     - 0.9999 / 0.00031 / 0.0135
   * - trip points up / dn (mV)
     - 67.77 / 67.78
     - 66.39 / 66.39
     - 73.93 / 73.93
   * - trip width / shift sigma (mV)
     - 5.67 / 3.37
     - 6.37 / 2.81
     - 5.29 / 2.65
   * - fixed-pattern sigma at 50 pA / 0.5 nA / 50 nA (mV)
     - 3.11 / 3.10 / 3.06
     - 2.98 / 2.97 / 2.92
     - 2.39 / 2.74 / 3.19
   * - read noise at 0.5 nA (mV rms)
     - 0.409
     - 0.381
     - 0.438
   * - edge peak step up, model / transistors (mV)
     - 104.91 / 104.66
     - 87.94 / 87.79
     - 99.93 / 101.27
   * - edge peak step down, model / transistors (mV)
     - 102.54 / 101.66
     - 84.86 / 84.57
     - 97.66 / 98.84
   * - next ratio up, model / transistors
     - 0.426 / 0.426
     - 0.431 / 0.427
     - 0.503 / 0.481
   * - next ratio down, model / transistors
     - 0.408 / 0.408
     - 0.403 / 0.402
     - 0.521 / 0.497
   * - ``peak_error_mv``
     - 0.886
     - 0.286
     - 1.333
   * - ``yield_256``
     - 0.808
     - 0.840
     - 0.000

The model reads the bright pixel after the dark one 1 to 1.7 mV high at tt, so its next pixel is
the largest error left. The edge pixels' readings are the smaller ones and come within 0.9 mV.

The worst scene of ``yield_256`` is a 5 nA step up beside the right end at tt and a 50 pA step
down beside the left end at ss_cold, where the trip-point width spread (about 6 mV) is enough to
flag the next pixel or to lose an edge pixel in some lines. At ff_hot the 50 pA step is never
flagged (an edge of about 16 mV against trip points of 74 mV, rows ``edge_margin`` and
``line_corners``), so the yield there is 0. The row ``model_yield`` holds the worst corner to 0.99
and stands in ``signoff/pending``.

Mismatch scans
--------------

For the 0.5 nA to 5 nA step at ss_cold the model predicts a wrong scan in 0.52% of scans (mean of
both directions, ``wrong_scan_rate_ss_cold``). The transistors did worse: ``line_mismatch`` had 1
wrong scan in 10 (5 samples, both directions) and ``make line-mismatch`` 4 in 80, all of them the
dark edge pixel unflagged (``doc/long-runs.rst``). The model takes the pixels' spread from a flat
field, so it leaves out the part of each pixel's mismatch that changes its gain to an edge (the
links' and followers' currents, which move L pixel by pixel), and its trip-point spread comes from
five seeds. Both make its rate low, and the 4 in 80 of the long run is the figure to trust.

A planted fault
---------------

``tests/faults/link_replica_narrow.patch`` gives the link replica XMR the size of the sink below it
(W = 1 um in place of 4 um). The model bench follows it: at tt the link conductance rises from 144
to 336 nS and L from the laws from 0.954 to 1.456 (decay 1.478 and 1.533), and the model still
meets ``model_peak`` (2.43 mV), because its laws come from the faulty pixel. The fault is caught by
``sink_headroom``: at ss_cold the least sink headroom falls from 110.6 mV to 78.2 mV (5 nA, step
up) against 94 mV (``space`` at ss_cold over its six conditions, extracted array, on a patched copy
and on the clean tree).
