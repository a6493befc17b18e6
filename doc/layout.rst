The drawn array
===============

``layout/pixel_array.py`` draws the pixel and the end dummy and steps them 34 times in one
orientation: the left dummy, pixels 0 to 31 and the right dummy. The dummy is the pixel with a
narrow follower input pair, drawn from ``spice/end_dummy.spice`` in the pixel's outline, each of
its shorter units keeping the pixel's slot. ``make layout`` writes ``build/layout/pixel_array.gds``,
which is never committed, and ``python3 layout/plot.py`` draws ``doc/layout.png`` from it.

.. image:: layout.png

The pixel
---------

Every device is one gate, with its poly running along x, its source row below the gate and its
drain row above it. The devices are stacked in y in five groups, one for each well:

.. list-table::
   :header-rows: 1

   * - Group
     - Devices, bottom to top
   * - substrate (vss)
     - XB5, XB1, XB2, XF1, XF2, XF5, XMS
   * - nwell on vdd
     - XB3, XB4, XF3, XF4, XPR1, XMT
   * - nwell on pmid
     - XPR2
   * - nwell on lw
     - XM1, XM2, XD1
   * - nwell on lx
     - XMR, XL, XMC

The script reads each device's terminals, flavour, W and L from ``spice/pixel.spice``, so a resize
needs no edit here, and it stops if the netlist and its groups name different devices. Matched
pairs (XB1 and XB2, XB3 and XB4, XF1 and XF2, XF3 and XF4, XM1 and XM2) sit in adjacent rows with
the same orientation. We tried common-centroid pairs, each device split into two fingers, and
dropped them: the extracted array then held 29 gates a pixel instead of 20, and one scan at tt
(ngspice alone on the deck and netlist of a `signoff sim ... scan_extracted --corner tt` run, one
thread) took 180 CPU-s against 115 CPU-s for the drawing as it is now and 95 CPU-s with schematic
pixels. The mismatch runs draw each device's Vt at random, so they see no
difference between the two, and a gradient across a 15 um pair is small against that spread.

Every source, drain, gate and tap row goes right on met1 to a vertical met2 track, one for each of
the pixel's 20 nets. Met3 rows at the bottom carry vss and vdd across the array. Each bias line
crosses the array on met3 just above the one sink or source that it feeds, so its track is a few
um long. With all four bias lines in the bottom rows, their tracks ran up to 110 um through every
pixel and ``signoff extract`` gave 0.75 to 0.96 pF a line, some eight times the schematic's
estimate (``doc/failures/bias-line-wiring.md``). Moved up, each line carries about 0.23 pF. A tap
strip runs beside the devices in every group, so no diffusion lies more than 15 um from its tap.
The strip's implant reaches 0.3 um past both of its ends, as a tap row's does, because in the
three upper wells the strip ends level with the last device.

Each pixel's node reaches its left edge and its node_r its right edge on one met3 row, so stepping
joins every link to its right-hand neighbour. The top cell adds what differs between pixels:
each pixel's follower input on its own photoreceptor, each dummy's follower input on its end
pixel's photoreceptor, and the right dummy's own link shorted. The schematic in
``spice/pixel_array.py`` has the same order, with every link to the right.

Ports are labelled in the top cell: ``ph0`` to ``ph31`` at the top end of their met2 tracks,
``bp``/``bn`` at the bottom, and the supplies and bias lines on met3 at the left edge.

Sizes and checks
----------------

The pixel is 30.6 um by 194.1 um, and the array 1040.4 um by 194.1 um (about 0.20 mm^2), from
``make layout``. ``signoff run signoff/pixel_array.toml`` runs Magic's and KLayout's DRC, netgen's
LVS (680 devices, 102 ports) and a capacitance-only extraction, and simulates ``array_edge`` on
the extracted netlist. ``signoff/witness-edge.toml`` names the same layout, so every bench that
instantiates ``pixel_array`` runs the extracted array. Two benches still run schematic pixels:
``stability``, which must break each follower's loop at its output while the drawing joins that
output to its node, and the one extra pixel of ``space`` whose link the bench drives.

The sign-off DRC does not report an implant whose edge lies level with the edge of its tap, so
``tests/test_layout.py`` checks that nsdm and psdm together enclose every diff and tap of the
drawn array by 0.125 um (the kit's rule nsd.5a for nsdm). A tap strip with its implant cut level
with its top, drawn in the test itself, shows that the check finds such an edge.

The planted fault ``tests/faults/link_not_joined.patch`` stops the node_r row short of the
pixel's edge, so no link reaches its neighbour. LVS finds 447 nets in the layout against 414 in
the schematic.
