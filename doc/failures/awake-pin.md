# The awake pin raced the mode flops and then escaped timing

**Failure.** The first sequencer fed the static `awake` pin straight into the mode decision, and
in the synthesised netlist it reached the two mode flops through one and two gates. A run of
those cells at transistor level at tt showed a window of some 30 ps in which a change of `awake`
on the edge that takes a start loads mode 11 or 00 with the analog still powered. The clock gate
then stops and pd stays low until the next start. The flow first reported -180.7 ns of setup
slack, because the 200 ns input budget of a chip input met the 20 ns output budget of pd on the
path through one gate. A false path from `awake` mended that, but once a flop sampled `awake` its
input was left unconstrained, and the flow's check_setup stopped the `flow` bench.

**Fix.** One flop, `awake_taken`, samples `awake` on the edge before the decision, so both mode
flops see a single flop's output. In SLEEP `powered` follows the start on every edge and the
clock gate runs while the analog is powered, so a split state clears itself. The constraints time
`awake` as any other chip input and leave only its path to pd untimed. A testbench that forces
the split (`tests/logic/scan_logic_awake_race_tb.sv`) joined the logic bench, and the flow's
slack became 11.10 ns setup and 0.144 ns hold (CI run at 4ae9774, routed layout).

## A start with awake high scanned an unsettled analog

**Failure.** pd was formed as `~powered & ~awake`, so the raw pin released power down, and a start
that found `awake_taken` high went from SLEEP straight to SCAN. With `awake` raised together with
the start, pixel 0 was strobed some 3.5 us after the release, inside a wake of about 58 us. With
`awake` dropped between the edge that sampled it and the edge that took the start, power down
opened for a cycle and the scan then ran with no settle count.

**Fix.** The logic owns the settle time. pd is now the complement of the flop `powered`, which
takes `awake` through `awake_taken`, so pd follows the pin on the second rising edge. The count of
SETTLE_CYCLES runs from the edge that powers the analog, by `awake` or by a start, and a flop
`settled` keeps its end through later scans. A start therefore waits in WAKE only for what is left,
and any cycle of power down clears the count. The raw pin opens the clock gate, so the clock in
sleep still reaches only the start synchroniser. In the d_cosim view pd leaves inverted and a kit
inverter forms it, which keeps pd high at the operating point whatever `awake` is. The logic bench
now checks that every strobe comes at least SETTLE_CYCLES edges after pd was last high.

On the working tree on top of d65fd51, `signoff sim signoff/witness-edge.toml cycle --corner tt
--samples 0 --at i_dark=5e-10 --at step_dir=1 --at awake_with_start=1` read 0 failures (pd released
on the second edge, first strobe 150.5 cycles after the release, pd low to the end), and the same
run with `awake_with_start=0` read 0 (release on the third edge, first strobe 150.5 cycles later),
both with the extracted array and the logic as RTL. `bash benches/flow.sh` gave 10.25 ns of setup
and 0.145 ns of hold slack with no violation (routed layout), and `signoff sim` of `pdcur` at
ff_hot on that routed netlist read 421.0 nA.
