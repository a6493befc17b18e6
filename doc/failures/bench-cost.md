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
