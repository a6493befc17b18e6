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
