# witness-edge

witness-edge is a 32-pixel line edge detector, a hard macro for SKY130 inspection sensors. Each
pixel's logarithmic photoreceptor drives a node of a horizontal-cell network made of subthreshold
MOS, and a bipolar cell gives the difference between the photoreceptor and its network node, so a
flat field reads zero and a 10:1 light step gives a positive peak on its bright pixel and a negative
one on its dark pixel. A multiplexer reads the 32 differential outputs in turn from two half-lines,
even pixels on one and odd pixels on the other, so that each pixel settles on its own half while the
one before it is read. A weak-inversion preamplifier amplifies the line read, and a window
comparator of two StrongARM latches flags each pixel above +Vt or below -Vt. The logic sleeps
between scans with only the photoreceptors biased; a start wakes the analog, counts out its
settling time, scans the line on a 1 MHz clock, reports each pixel's flags with its number and
puts the analog back to sleep. `doc/datasheet.md` is the macro's datasheet.

```
 ph0..ph31 (photodiodes)
     |
 +---v-------------------------------- pixel_array: 32 pixels + 2 end dummies ------------+
 | photoreceptor -> OTA follower (G) -> node_k <-- lateral pfet (R) --> node_k+1            |
 |   2 diode pfets    |                 mean-tracking replica bias on each link           |
 |        ph_k ------ bipolar cell: nMOS pair, diode loads -> bp_k, bn_k                   |
 +------------------------------------------------------------------------------------------+
      ^ vb_fol vb_lat vb_latp vb_bip           | 32 differential outputs
 +----+-----+                          +-------v------+ line_p/n +--------+ prp/prn +---------+
 | bias     |<- iref ifol ilat, pd     | mux 32:1 TG  |--------->| preamp |-------->| window  |-> up, dn
 +----------+                          +-------^------+          +--------+         | 2 x SA  |
                                               | sel/selb, read_even/odd            +----^----+
 +---------------------------------------------+--------------------------------------+ | strobe
 | scan_logic (SystemVerilog): start synchroniser, SLEEP/WAKE/SCAN sequencer with settle  |
 | count and pd, pixel counter, select decoder, strobe, flag capture                      |
 +- clk (1 MHz) rst_n start awake dim -> flag_p flag_n pix[4:0] valid busy mode[1:0] ----+
```

The space constant L = 1/sqrt(RG) is set by the two bias currents: G is the follower's
transconductance, set by `ifol`, and each link's current scale is a replica of `ilat`. Because the
link's gate and well follow the mean of its two nodes, L does not move with the light level.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | analog supply, 1.62 V to 1.98 V |
| vccd, vssd | supply | logic supply, same level as vdd |
| ph0..ph31 | analog in | photodiode of each pixel (photocurrent 50 pA to 50 nA) |
| iref | current in | 1 uA reference for the bipolar tails, preamp and threshold ladder; the three reference pins within 10% of nominal together, and ilat over ifol within 5% |
| ifol | current in | follower bias, 400 nA (10 nA a pixel) for L = 1 |
| ilat | current in | link bias, 140 nA (3.5 nA a link) for L = 1 |
| clk, rst_n, start | in | 1 MHz scan clock, asynchronous reset (low), start of a wake and scan |
| awake | in | static; high keeps the analog biased between scans, so that once the settle count after its rise has ended a start scans at once |
| dim | in | static; high selects a settle count of 4000 clocks in place of 150, for lines whose photocurrent can be under 0.5 nA |
| thr1, thr0 | in | static threshold code, default 1 |
| flag_p, flag_n, pix[4:0], valid | out | flags of pixel pix, valid for one cycle |
| busy | out | high from the start until the edge that powers the analog down after the last flag (modes WAKE and SCAN) |
| mode1, mode0 | out | 00 SLEEP, 01 WAKE, 10 SCAN |

## Results

Every figure below comes from the `signoff run signoff/witness-edge.toml` that `bash .ci/run`
made on a clean clone at commit 3946d72 (the run that `make test` makes), unless a row names
another run, and `doc/datasheet.md` gives the same table. Every bench that instantiates the pixel array simulates its
capacitance-only extraction (extracted array, "ext." below), with the other blocks as schematics;
`stability` breaks each follower's loop at its output and so runs schematic pixels ("sch."). The
scan, power and cycle benches run the logic as RTL in Verilator through d_cosim, with kit cells
at transistor level on its outputs. The power-down bench runs the flow's routed netlist of the
logic on the kit's cells at transistor level, because RTL draws no current. Corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 70 C).

| row | limit | figure | where | netlist | status |
|---|---|---|---|---|---|
| line_extracted: scan flag errors, 0.5 nA to 5 nA step, both directions | 0 | 0 | every corner | ext. | met |
| line_typical: the same scan at tt | 0 | 0 | tt | ext. | met |
| edge_peak at the preamp input, 50 pA to 50 nA | >= 30 mV | 75.6 mV | ss_cold | ext. | met |
| edge_next, next pixel over edge pixel | <= 0.5 | 0.458 | ss_cold | ext. | met |
| fpn_sigma over 40 mismatch samples at 50 pA and at 50 nA | <= 4 mV | 1.88 to 3.62 mV | ss_cold | ext. | met |
| wake_time at 1 nA, flat field, against the powered line's operating point | <= 50 us | 35.1, 36.9, 34.1 us | ss_cold, tt, ff_hot | ext. | met |
| pd_current in the dark, every supply and reference pin | <= 500 nA | 444.5 nA | ff_hot | ext., routed logic | met |
| active_power at 50 nA | <= 150 uW | 46.9 uW | tt | ext. | met |
| model_peak: model against transistors, edge peak, both directions | <= 3 mV | 0.67, 0.09, 1.40 mV | tt, ss_cold, ff_hot | model, ext. | met |
| follower_stability, every loop broken, flat and alternating modes | >= 60 deg | 63.5 deg | worst, tt | sch. | met |
| noise_in (stretch), 1 Hz to 100 MHz with shot noise | < 1 mV | 0.41 mV | worst, ff_hot | ext. | met |
| line_dim_hot (stretch): 50 pA to 500 pA at 70 C, the line long awake | 0 | 2 at ff_hot, 0 at tt and ss_cold | ff_hot | ext. | missed |
| logic_bench, logic_reset | 0 | 0, 0 | RTL in Icarus | | met |
| logic_setup, logic_hold: slow and fast corners, 5% derate | >= 0 ns | 10.38, 0.199 ns | flow | routed | met |
| logic_routed: routing DRC, antenna and unrouted nets | 0 | 0 | flow | routed | met |

The same CI run ended `signoff run signoff/pixel_array.toml` in `SIGNOFF PASS`: Magic and KLayout
DRC clean, LVS matched (680 devices, 102 ports), and `array_edge_peak` 80.6 mV at ss_cold (at
least 30 mV) on the extracted array, with its bias lines from bench copies of the bias block's
reference diodes. Its two planted faults were caught: a link left unjoined in the layout (LVS) and
the bipolar cell's inputs crossed (`array_edge_peak` at -125.9 mV).

The project's own rows, from the same run of `signoff/witness-edge.toml`:

| row | limit | figure | status |
|---|---|---|---|
| cycle: from power down, driven by start and the clock, 0.5 nA to 5 nA step up, at every corner | 0 | 0 | met |
| model_yield: 256-pixel lines flagged right in the model, worst scene | >= 0.99 | 0.750 tt, 0.758 ss_cold, 0 ff_hot | missed, pending |
| line_flat: flat-field scan at tt | 0 | 0 | met |
| line_ends: steps at 0/1 and 30/31 at ss_cold | 0 | 0 | met |
| line_corners: steps from 50 pA (the line long awake) and 5 nA at ss_cold and ff_hot | 0 | 2 at ff_hot 50 pA (the 16 mV edge); 0 at ss_cold 50 pA both ways; 0 at 5 nA | missed, pending |
| line_mismatch: 5 mismatch samples at ss_cold, both directions | 0 | 1 in sample 3 step down and in sample 5 step up | missed, pending |
| edge_margin: edge pixel over its latch's trip point | >= 9 mV | -58.5 mV at ff_hot 50 pA; 9.2 mV (3.6 FPN sigma) least elsewhere, at ss_cold 50 pA | missed, pending |
| edge_next_margin: trip point over the next pixel | >= 9 mV | 7.2 mV at ff_hot 5 nA; 9.2 mV at tt 5 nA, 14.0 mV at ss_cold 5 nA | missed, pending |
| wake_step: steps from 1 nA and 50 pA at 1/2 and 15/16 | <= 50 us | 129.3 to 146.5 us from 1 nA; from 50 pA 280.5 to 282.1 us at ff_hot, and at tt and ss_cold 32 to 47 mV off after 300 us, settling in 2.24 to 2.69 ms (`make wake-dim`) | missed, pending |
| cycle_light: cycle from power down, steps from 5 nA, both directions | 0 | 0 | met |
| cycle_dim (outside CI): the same from 50 pA with `dim` high | 0 | 0 at tt and ss_cold, 2 at ff_hot (`make cycle-dim` at 98dc14b) | missed, pending |
| pd_current_vccd_off: vccd at 0 V, vdd at 1.98 V | <= 500 nA | 325.8 nA | met |
| pd_current_level: reference pins 10% over nominal | <= 500 nA | 473.6 nA | met |
| edge_margin_ratio: edge_margin at ilat/ifol 5% either way, tt and ff_hot | >= 9 mV | -58.9 mV at ff_hot 50 pA, 15.2 mV least elsewhere; at ss_cold, run by hand (tree of 2b8bd5d), 8.5 mV at 50 pA step down with the ratio 5% low | missed, pending |
| edge_next_margin_ratio: edge_next_margin at the same limits | >= 9 mV | 5.5 mV at ff_hot 5 nA ratio high, 7.8 mV at tt; 12.7 mV least at ss_cold, run by hand (tree of 2b8bd5d) | missed, pending |
| cycle_awake: awake raised with the start, tt | 0 | 0 | met |
| space_low, space_high: L on both sides of a step | 0.9 to 1.1 | 0.83 to 1.05 at ss_cold, 0.93 to 1.23 at tt, 0.72 to 5.27 at ff_hot | missed, pending |
| link_linear | >= 1.0 | 0.61 at ff_hot 50 pA, 1.16 to 1.35 elsewhere | missed, pending |
| sink_headroom | >= 94 mV | 110.6 mV | met |
| noise_light (stretch): noise_in at 50 pA, 0.5 nA and 5 nA | < 1 mV | 0.37 to 0.45 mV | met |

Margins are given in units of the FPN sigma, 2.57 mV on average over the mismatch samples. The
trip points are 66.4 mV at ss_cold, 66.8 to 67.8 mV at tt and 73.9 mV at ff_hot, while the edge
grows with light (from 77 to 103 mV at ss_cold and from 16 to 139 mV at ff_hot, 50 pA to 5 nA dark
side) as the photoreceptor's diodes leave weak inversion at 50 nA. The threshold therefore sits
between two small margins: the next pixel beside a bright step at ff_hot, and the edge pixel at
ss_cold, which two of the ten mismatch scans lost. At ff_hot and 50 pA the photoreceptor sits
within 30 mV of vdd, near its leakage floor, and the edge nearly vanishes. Each open figure is on
`signoff/pending` with its attempts, and the wake is written up in `doc/failures/wake-step.md`.
The model of the line (`doc/model.rst`) predicts the same two weak places for a line of 256
pixels, and its yield row stays open with them.
The scan sweeps that run outside CI (`make line-ends-ff`, `make line-mismatch`) are recorded in
`doc/long-runs.rst`: on the extracted array at commit 0ff03bb the steps beside the ends at
ff_hot were all right, and 4 of the 80 mismatch scans missed the dark edge pixel. The crossing of
ff with 1.62 V and the locked crossings are in `doc/crossings.rst`.

`bash .ci/run` on a clean clone at commit 3946d72 with an empty HOME exited 0 in 74.5 minutes
(4469 s) on 8 cores, with nothing else running: `SIGNOFF OPEN` for witness-edge, 23 of 34 spec
items passed, every failure on `signoff/pending` and its three planted faults caught, and
`SIGNOFF PASS` for pixel_array. The specification's rows took 4200 s, about 557 CPU-minutes with
all 8 cores busy to the last minute: the scans 40 % of it (7.2 CPU-minutes a scan, most of it in
the 150-clock settle count before the first strobe), the `edge` runs 20 %, the cycles 12 %. The
run before it, at 2b8bd5d, passed CI's 7200 s without finishing, because the two new `pdcur` rows
ran last; the long rows now run first (`doc/failures/bench-cost.md`). CI is still well over its
aim of 45 minutes. The last run, on a clean clone at 3761696 with an empty HOME (against
3946d72 it adds the `pdcur` averaging window set once as parameters, the tap strips' implant past
their ends, a layout test, documents, the pending reasons and one netlist comment), exited 0 in
59.2 minutes (3549 s), the specification's rows taking 3307 s, with the same outcome: 23 of 34
spec items passed and three faults caught for witness-edge, `SIGNOFF PASS` for pixel_array, and
its lock check passed. For each open row, the worst figure that it printed (for wake_step, the
record left furthest off) agrees with the tables above. Its other figures were not compared with
those of 3946d72.

## Design notes

The photoreceptor, the follower, the link's mean follower and the bipolar loads use
sky130_fd_pr__pfet_01v8_lvt, because the standard-Vt pfet_01v8 drops 0.87 V a diode at 50 nA at
ss, 0 C, which leaves no headroom at 1.62 V. Each pixel takes about 420 nA: 400 nA in the bipolar
cell, 10 nA in the follower and about 10 nA in the link bias. The mux reads even and odd pixels
from two half-lines, and each pixel is joined to its half a cycle before its read, so its output
has 1.5 us to settle before the strobe. The bipolar cell's gain is 1.6 to 1.7, because its lvt diode loads sit
in moderate inversion, so the edge peak is about twice the first budget. Every matched device is
sized with the lvt mismatch figures (5.46 mV um nfet, 10.9 mV um pfet), which brings a pixel's gate
area to about 1,090 um^2 (the bipolar loads at 113 um^2 each, for margin over the 4 mV
fixed-pattern row). The end dummies' followers copy their end pixels' photoreceptors, with
their links on, so a step beside an end reads nearly as one mid-line. Their input pair is narrow
(5 um^2), so the end photoreceptors carry nearly the same gate as the rest and wake with them. Each design failure met on the way is
written up in `doc/failures/`, and the review of the plan is in `doc/design_review.rst`.

The pixel array is drawn by `layout/pixel_array.py` (`make layout`), a 30.6 um by 194.1 um
pixel and an end dummy of the same outline stepped 34 times, and is DRC and LVS clean. Both configurations simulate its
capacitance-only extraction wherever a bench instantiates `pixel_array`; `doc/layout.rst`
describes the drawing and the two benches that still run schematic pixels.

The logic sleeps with pd asserted and wakes on a start, counts 150 clocks while the analog
settles, scans and asserts pd again a cycle after the last flag (`doc/datasheet.md` has the mode
table and the timing). The logic owns the settle time whatever powers the analog: pd follows a
registered copy of `awake`, the count runs from the edge that powers the analog, and a start that
comes before the count has ended waits in WAKE for the rest. The benches that hold `awake` high
(`scan`, `power`) therefore run the count before their scan. With `dim` high the count is 4000
clocks, because a step from 50 pA takes up to 2.69 ms to settle (`make wake-dim`). In sleep the kit's clock gate (sky130_fd_sc_hd__dlclkp_1) holds the clock
off every flop but the two of the start synchroniser, because a clocked kit flop takes about
20 nA at 1 MHz, several times its leakage. In power down at ff_hot the routed logic then draws
118.5 nA from vccd, its clock-tree buffers in front of the gate included (`pdcur`, `signoff sim` at
5cc7239).

One choice departs from the statement of work, which asks for a power-down switch on every bias
branch, and from the architecture's split of the power-down budget (at most 200 nA analog). In
power down the `ilat` pin keeps every follower tail at 3.5 nA, so each tail's common source
stays near its working level and release kicks the photoreceptors less. A unit of that follower
line also feeds 3.5 nA into the link reference, so every link branch runs at a fortieth of its
current, and the link lines move by only 0.15 to 0.2 V at release instead of coming up 15 to 25 us
late and pushing every node off its photoreceptor. The analog side then draws 325.9 nA of the
444.3 nA at ff_hot (185.3 nA from vdd, 140.6 nA into `ilat`, `signoff sim` at 5cc7239), most of it
the keeper and the trickle. The flat-field wake at 1 nA then
takes 34.1 to 36.9 us over the three corners on the extracted array, against 52.3 to 73.0 us with
the keeper alone; in a probe without the keeper it took 52 us at tt
(`doc/failures/wake-step.md`). The datasheet lists every departure with its reason.

The wake from sleep is the open problem of this design. Every bias branch that changes state at
power-down release moves charge on each photoreceptor's output, which the photoreceptor returns
only through its own diodes, in 25 to 40 us at 1 nA and near 1 ms at 50 pA. In a flat field
every photoreceptor moves alike and the outputs settle in under 37 us, but across a step the dim
side lags: the steps from 1 nA settle in 129 to 147 us, and from 50 pA in up to 2.69 ms. A scan
from sleep with the 150-clock count misses the edge pixels of a step from 50 pA, and with `dim`
high (4000 clocks) it flags them right at tt and ss_cold (`make cycle-dim`). A buffer between the photoreceptor and the rest of the pixel made the wake independent of
the light, but its offset broke the fixed-pattern row at the follower's sizes and its speed the
wake at four times them; `doc/failures/wake-step.md` gives every attempt with its figures.

The logic drives an active-high enable, `pwr_en`, and `pdgate` on vdd forms pd from it, so a logic
domain that is off reads as power down: a stack of long nfets pulls `pwr_en` to off, a keeper holds
it once pd is high, and the strobe reaches the window only while the analog is powered. Before
`pdgate`, pd came from a kit cell on vccd, and with vccd at 0 V the analog drew 25.8 uA at ff_hot.
`busy` stays high until the edge that powers the analog down, so a host may stop its clock once
it falls (with `awake` low). The reference pins are specified within 10% of nominal together and
with `ilat` over `ifol` within 5%, since L follows that ratio; the margin rows are run at both
ratio limits and the sleep current at the upper level (`doc/datasheet.md`).

The threshold ladder has a bias line of its own, a twin of the preamp tail's, so the trip points
follow the corner (`doc/failures/next-pixel-margin.md`). The synchroniser's
second flop runs on the falling edge, so the gated flops never sample a value launched on their own
edge through the gate's insertion delay. The RTL bench simulates the gate with the kit's own functional
Verilog model, and d_cosim, which runs the RTL in Verilator, with a behavioural model of it.

## Tools and set-up

The project needs `signoff`, the sign-off command installed on this machine, and ngspice 45,
Yosys, Icarus Verilog, Verilator with a C++ compiler (for ngspice's `vlnggen`), OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`. Only a `signoff run` whose last line
is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on `signoff/pending`.

On a fresh machine, two commands do all the set-up and work:

```
make scan        # builds the logic, runs one scan at tt and prints each pixel's flag
bash .ci/run     # installs the packages, then runs the tests: make test
```

`make scan` scans a 0.5 nA to 5 nA step between pixels 15 and 16 at tt on one core, step up
(`STEP_DIR=-1` for a step down), with its run in `build/scan`.

`make test` runs the measurement tests (`python3 -m pytest -q tests`) and `signoff run` on each
configuration in `signoff/`. `make cpu-times` records the CPU time of each bench at tt,
`make gmid` sweeps the kit's devices into `gmid/table.md`, `make flow` runs the logic through the
flow by hand, and `make plots` redraws the datasheet's curves. `make crossings` runs the
specification's rows once, outside CI, at the crossings of process, supply and passives, with its
reports in `build/crossings` (`doc/crossings.rst`). `make wake-dim` runs the wake from 50 pA over
3 ms records, and `make cycle-dim` a cycle from power down with `dim` high at every corner through
`long/dim.toml` (about 45 CPU-minutes a run), both outside CI (`doc/long-runs.rst`).

## Layout of the tree

| folder | contents |
|---|---|
| `spice/` | one block a file: pixel, end_dummy and pixel_array (both generated by `spice/pixel_array.py`), bias, mux, preamp, strongarm, window, pdgate, and the top level witness_edge |
| `rtl/` | wake-and-scan logic, its synthesis script and the d_cosim wrapper |
| `flow/` | the ORFS configuration, constraints and checks of the logic's flow |
| `model/` | the line model of errors and noise (`doc/model.rst`) |
| `benches/` | ngspice testbenches, their Python posts and shared source lists |
| `measure/` | measurement code used by the posts, with tests in `tests/` |
| `gmid/` | gm/ID sweep and table |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `layout/` | the gdstk script that draws the pixel array, and the script that plots it |
| `doc/` | datasheet, design review table, the drawn array (`layout.rst`, `layout.png`), the model, the flow, the curves' script and design failure notes |
