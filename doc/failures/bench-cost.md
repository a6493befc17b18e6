# Benches that cost more than their rows need

**Failure.** The clean-clone CI run took 47 minutes on 8 cores and 258 CPU-minutes, against an aim
of 30 minutes. A `space` point took up to 249 CPU-s at tt and a scan 377 CPU-s.

**Cause and fix, `space`.** The bench swept the link's offset with `dc vdl -0.12 0.12 0.001`, 241
points of the whole array and bias, to read four of them. It now solves four operating points
(+3 UT, -3 UT, +1 mV and -1 mV). At tt, 0.5 nA, step up (schematic), the figures are unchanged (link ratio
1.3007, sink headroom 727.6 mV) and the point takes 3 s of wall time instead of 152 CPU-s.

**Cause and fix, `scan`.** `rusage all` on one scan at tt (0.5 nA to 5 nA, step up) gave 228 CPU-s
for 152 s of wall time: 34 s of netlist expansion, 120 s of transient with 7173 time points, and a
second thread at about 70% of a core, which was Icarus waiting on ngspice through d_cosim. The RTL
now runs in Verilator (built by ngspice's `vlnggen`), which evaluates in ngspice's own thread. The
transient's largest step went from 10 ns to 50 ns, which left 4279 time points. Against the 10 ns
run, the preamp input at all 32 strobes moved by at most 0.09 mV (0.20 mV with a 200 ns step, which
saves little more). Three scans at tt then took 244 CPU-s together, about 81 CPU-s a scan (schematic, first pixel
sizes). With the resized pixel, `make cpu-times` at commit c906a47 gave 95 CPU-s a scan and 4 CPU-s
a `space` point.

**The scan with the settle count, and KLU.** Once the sequencer owned the settle time, `scan`
and `power` had to run the 150-cycle count before their scan, and a scan at tt went from 48.5 to
268 CPU-s (four points at tt, schematic pixels, one thread each). A 500 ns step limit saved
little, because the clock's edges and the wake set the steps. ngspice's KLU solver halved it
(139 CPU-s) with the same flags and line means to five digits, but on `edge` at tt (0.5 nA, step
up) it put the up latch's trip point at 56.4 mV against 67.8 mV with the default solver, so a
latch's decision near its trip point depends on the solver. KLU is used nowhere; the longer scans
stand.

**Saved nodes.** With the extracted array, the link trickle and the 150-cycle count, a clean-clone
CI run at commit 1cb89f1 took about 95 minutes, with the specification's rows at 5120 s. No
transient bench had a `.save` line, so ngspice kept every node and branch of the extracted array at
every time point, about 1 GB a scan. One scan at tt (0.5 nA, step up, extracted array, the deck
that `signoff sim` wrote at commit 3f4cf90, run by hand with `rusage`) took 291 s alone with every
node kept and 169 s with only the 14 nodes its control block reads, with the same 11003 time
points and the same line mean to seven digits. Each transient bench now saves only what it reads.
On single points at tt (`signoff sim` on that tree with the `.save` lines, extracted array),
`edge`, `wake`, `cycle` and `power` gave the figures of the 1cb89f1 run again. In the CI run at commit 9847494 the rows took 4250 s, although six 4 ms dim cycles shared
the machine for its first 28 minutes. The rest of a scan's time is device evaluation (90 s of the
169 s) and matrix factoring (42 s) over 58 time points a clock cycle, most of them at the clock
edges.

**CI past its two hours.** A clean-clone CI run at commit 2b8bd5d did not finish within the 7200 s
that CI allows. A partial run at 5cc7239 showed why: signoff starts the runs row by row in the
order of the configuration, and the last rows were the two new `pdcur` rows (18.5 minutes a run
with the machine shared) behind the 24 new `edge` runs of the ratio rows, so the run ended in a
long tail on two cores. The planted fault `bipolar_inputs_crossed` then reran `line_typical`, two
scans on two cores, after every row.

- The project's rows are now listed longest runs first: `pdcur`, the cycles, the scans, the edge
  runs, and the short `wake`, `space` and `noise` points last.
- `pdcur` averages over four clock periods from 4.25 us, not ten from 10.25 us, and its record
  ends at 8.5 us. Nothing but the clock moves after reset ends at 1.2 us: run by hand at ff_hot
  (tree of 5cc7239, extracted array), the vdd and ilat currents stood still to five digits from
  2.25 us, and the two halves of the new window agreed to 0.001 %. In `signoff sim pdcur --corner
  ff_hot` the three rows read 444.48, 473.57 and 325.85 nA against 444.3, 473.4 and 325.8 nA
  before. About 4 minutes of each run is ngspice reading the netlist, with the routed logic's kit
  cells at transistor level (250 s before the first time point, run by hand with three other
  runs on the machine).
- The dn latch's sweep in `edge` starts at 2.12 UT instead of 1.4 UT, 30 strobes instead of 40.
  At 5 nA step up, the three corners read the same trip points as before to 0.001 mV (tt 67.775,
  ss_cold 66.390, ff_hot 73.933 mV; `signoff sim edge` on the tree of 3946d72).
- The fault `bipolar_inputs_crossed` is planted in `signoff/pixel_array.toml`, where the crossed
  inputs invert the schematic and the drawn array alike and the array's own row `array_edge_peak`,
  six operating points, catches it (`signoff run signoff/pixel_array.toml --only faults`: 2 of 2
  caught, 66 s).

With these, `bash .ci/run` on a clean clone at 3946d72 exited 0 in 74.5 minutes on 8 cores, the
specification's rows in 4200 s with all 8 cores busy to the last minute. From the run folders'
times, the rows took about 557 CPU-minutes: scan 225 (31 runs, 7.2 a run), edge 110 (42 runs),
cycle 65 (10), fpn 52 (80), scan_extracted 41 (6), wake 20 (27), power 14 (1), pdcur 12 (3),
model 10 (3), and the rest under 3 each. The planted faults took 76 s.

**Tried and not kept.** These runs were made by hand on decks that signoff wrote: the CI run's
decks at 5cc7239 for the step limits and the sweep from 2.12 UT, and the decks of 3946d72 for the
sweep from 1.8 UT and the scan at ss_cold. Each simulates the extracted array, with the other
blocks as schematics.
- The up latch's sweep cannot start higher. From 2.12 UT it set at 58.5 mV against 67.8 mV at tt
  (5 nA step up), with the line held 1.5 us before the first strobe, so the early miss is not the
  line settling. From 1.8 UT tt read the same, but ss_cold read 65.45 mV on both latches against
  66.39 and ff_hot 75.12 mV on the up latch against 73.93. A trip point read by this bench depends
  on the strobes before it by about 1 mV. The scan strobes once a microsecond, not every 150 ns,
  so a latch in a scan may trip up to about 1 mV away from where `edge` reads it; the margin rows
  hold 9 mV. (Runs by hand of the `signoff sim` decks.)
- A 50 ns step limit in `edge`, as in `scan`, moved a trip point by 11 mV: with both sweeps from
  2.12 UT at tt, the dn latch read 56.4 mV against 67.8 mV with 10 ns (60.6 mV with the line held
  1.5 us first). A 2 ns limit, with the deck's sweeps, read 67.78 and 68.81 mV against 67.78 and
  67.77 mV with the deck's 10 ns. The 10 ns limit stands. The scan's
  50 ns limit was checked on the preamplifier input at its strobes (under 0.1 mV against 10 ns).
  On the latch decisions, the CI run's deck of the scan at ss_cold, 50 pA step down (the least
  edge margin that the scans meet, 9.2 mV in `edge`), run by hand with each limit, flagged every
  pixel right with both, with line means of 1.9587 and 1.9586 mV; the 10 ns run took 8.6 minutes
  against 4.7. No point nearer a trip point has been compared.
- A 250 ns step limit in `scan` cut its time points from 12248 to 10085 and its time by 10 % at
  tt, with the line mean 0.01 mV away. Not kept for so little.

The remaining cost is the scans' settle count: 59 % of a scan's time points fall in the 150
cycles before the first strobe, 14 at each clock edge after the breakpoint, and no step limit
changes that.

Each clock edge of the benches' source has a breakpoint at each end of its 1 ns ramp. In the
time points of one scan at tt (`wrdata` of the time vector, run by hand) the step restarts at
0.1 ns at the edge and doubles back to 50 ns, about 14 points an edge. A slower edge (10 ns, still
fast beside the 1 us cycle) might restart at 1 ns and save some of them; it has not been tried.

