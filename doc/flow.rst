The logic's flow
================

``benches/flow.sh`` takes ``rtl/scan_logic.sv`` through the stock OpenROAD flow scripts (ORFS) on
the sky130hd platform and then judges the routed layout. It is the bench ``flow`` of
``signoff/witness-edge.toml``, and ``make flow`` runs it by hand into ``build/flow``. The flow
configuration is ``flow/config.mk`` with the constraints in ``flow/constraint.sdc``. ORFS works
under ``orfs/`` in the run folder (its ``WORK_HOME``), so nothing is written into the installed
flow.

The script runs ``make finish``: synthesis, floorplan, placement, clock tree, global and detailed
routing, fill cells and the final report. Yosys reads the SystemVerilog through ``read_slang``
(``SYNTH_HDL_FRONTEND = slang``), which also sees the kit's clock gate that the RTL instantiates by
name. The port list is never written out, so ports that the sequencer adds get the constraints
below without an edit.

The final layout is then opened three times, each in a session of its own:

- ``flow/routed.tcl`` runs the router's DRC check on the finished layout, the antenna check and a
  count of signal nets with two or more pins and no wire.
- ``flow/sta.tcl`` runs once at each corner with that corner's Liberty file alone, extracts the
  routed wires with the kit's OpenRCX rules and reports the worst setup and hold slack.

The bench prints ``setup_slack_ns`` and ``hold_slack_ns`` (the worse of the two corners) and
``violations`` (routing DRC, antenna and unrouted nets added up). A failed flow step, a missing
report, a line that doesn't parse, any warning of ``check_setup`` or a slew, capacitance or fanout
violation stops the bench with an error, so it never prints a figure that no report holds. The
router's count after its last pass must also agree with the check of the final layout.

Constraints
-----------

Input and output budgets count from the clock at the ``clk`` port. Uncertainty and the derate
apply at both corners.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - clock ``clk``
     - 1000 ns, uncertainty 0.25 ns setup and 0.05 ns hold
     - the bench's 1 MHz clock
   * - derate
     - 0.95 early, 1.05 late, on every cell and net
     - the specification's 5%
   * - ``up``, ``dn``
     - 2 ns to 250 ns after the falling edge
     - the window's set-reset latches change once the strobe has risen
   * - every other input
     - 0 ns to 200 ns after the rising edge, driven by ``buf_1``
     - chip logic on the same clock
   * - ``strobe``
     - settled within 20 ns of the falling edge, 30 fF
     - both StrongARMs' clock inputs (about 15 fF) and 10 fF of wire
   * - every other output
     - settled within 20 ns of the rising edge, 20 fF
     - a select line's 15 fF of wire and two switch gates, the heaviest of them

The 20 ns output budget is a small part of the cycle and a half that a pixel has on the readout
line before its strobe, so the select lines keep clean edges at every corner. With the budgets
counted from the port, the stock clock-tree step repairs timing, and ``SKIP_CTS_REPAIR_TIMING``
is not set.

Corners and cells
-----------------

The kit has no Liberty view at 1.62 V or 1.98 V, so the nearest views stand in for the analog
corners.

.. list-table::
   :header-rows: 1

   * - Flow corner
     - Liberty
     - Extraction
     - Stands in for
   * - slow
     - ``sky130_fd_sc_hd__ss_n40C_1v60``
     - ``rules.openrcx.sky130A.max.calibre``
     - ss_cold
   * - fast
     - ``sky130_fd_sc_hd__ff_100C_1v95``
     - ``rules.openrcx.sky130A.min.calibre``
     - ff_hot

At 1.60 V the hd cells are slower cold than hot. On an earlier layout of this flow the setup slack
came to 12.21 ns with the -40 C view and 12.67 ns with the 100 C one. At the fast end the hot view
gave the smaller hold slack (0.144 ns against 0.163 ns at -40 C). ``HOLD_SLACK_MARGIN`` is 0.1 ns.

The flow maps to drive strengths 0 and 1 only, as ``rtl/synth.tcl`` does for the netlist that the
analog benches simulate, and it buffers no port. The clock tree is built from ``clkbuf_1``
without insertion-delay balancing. With balancing, the tree builder put 17 delay buffers on the
free-running branch to match the clock gate's branch, and they would toggle through every sleep.
No path needs the two branches matched, since the synchroniser hands over on the falling edge.
``conb_1`` gets one site of padding on each side before every legalisation, because beside some
cells it breaks the kit's npc.2 rule. The present netlist has no tie cell.

Results
-------

From ``signoff sim signoff/witness-edge.toml flow -j 1`` on the wake-and-scan logic of commit
4ae9774 (routed layout with OpenRCX parasitics, no analog corner, one core). The CI run on a
clean clone of that commit printed the same slack and violations.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Printed
   * - setup slack
     - 11.104 ns
     - 17.274 ns
     - 11.104 ns
   * - hold slack
     - 0.339 ns
     - 0.144 ns
     - 0.144 ns
   * - routing DRC, antenna, unrouted nets
     - 0, 0, 0 of 267
     -
     - 0

The routed netlist holds 256 cells, 24 of them flops, and the flow took about 100 s of CPU, most
of it in global and detailed routing. ``make`` runs the same flow into ``build/flow``, and
``rtl/netlist_spice.py`` turns its ``6_final.v`` into the transistor netlist that ``pdcur``
simulates, so the power-down current counts the repair buffers and delay cells that the flow adds.

What is not checked
-------------------

- ``make lvs`` of the installed flow fails, so the layout's netlist is not compared with the
  synthesised one. No row needs it.
- The routing DRC is the router's own check. Neither Magic nor KLayout has checked the GDS.
- The scan, power and cycle benches run the RTL through d_cosim, with kit buffers on its outputs,
  and not the routed netlist, because the synthesised netlist at transistor level made a scan take
  over 5 CPU-minutes.
