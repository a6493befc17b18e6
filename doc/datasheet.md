# witness-edge datasheet

witness-edge is a 32-pixel line edge detector, a hard macro for SKY130 inspection sensors. It
flags the position and sign of every 10:1 light step along the line: a step gives a positive
flag (`flag_p`) on its bright pixel and a negative flag (`flag_n`) on its dark one, and a flat
field gives none. Each pixel has a logarithmic photoreceptor and a node of a horizontal-cell
network of subthreshold MOS with a space constant of one pixel, and the difference between the
two is read through a multiplexer, a preamplifier and a window comparator. The macro sleeps
between scans, with only its photoreceptors biased, and a `start` pulse wakes it, scans the line
once on the 1 MHz clock and puts it back to sleep.

## Operating conditions

| quantity | range |
|---|---|
| analog supply vdd, logic supply vccd | 1.62 V to 1.98 V, the two at the same level |
| temperature | 0 C to 70 C |
| photocurrent a pixel | 50 pA to 50 nA |
| clock | 1 MHz |
| reference currents | 1 uA into `iref`, 400 nA into `ifol`, 140 nA into `ilat`, each from a pfet mirror on a supply of the same level |
| reference level | the three pins within 10% of nominal, moving together |
| reference ratio | `ilat` over `ifol` within 5% of 0.35 |
| power-up | `rst_n` held low until vccd is within the supply range |

## Pins

| pin | direction | range | default | function |
|---|---|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V | | analog supply and ground |
| vccd, vssd | supply | as vdd | | logic supply and ground |
| ph0..ph31 | analog in | 50 pA to 50 nA | | photodiode cathode of each pixel (0.2 pF of junction capacitance assumed) |
| iref | current in | 1 uA | | reference of the bipolar tails, the preamp and the threshold ladder |
| ifol | current in | 400 nA | | follower bias, 10 nA a pixel, sets G |
| ilat | current in | 140 nA | | link bias, 3.5 nA a link, sets R; also keeps the follower tails at 3.5 nA in sleep |
| clk | in | 1 MHz | | scan clock |
| rst_n | in | | | asynchronous reset, low active; the logic resets to SLEEP and asserts power down at once, with or without the clock |
| start | in | at least one clock cycle high | low | a rising edge starts one wake and scan |
| awake | in | static | low | high keeps the analog biased between scans; power down follows it through two flops, so its fall reaches power down only while the clock runs, and a start scans at once after the settle count that follows its rise |
| dim | in | static | low | high selects the long settle count of 4000 clocks, for lines whose photocurrent can be under 0.5 nA; read through two flops while the count runs |
| thr1, thr0 | in | static | code 1 (thr1 low, thr0 high) | threshold code, 0 to 3; code 1 trips near 68 mV at the preamp input at tt (67.8 mV on both latches with the 0.5 nA step up, `signoff sim signoff/witness-edge.toml edge --corner tt --at i_dark=5e-10 --at step_dir=1` on the tree of 94002a2, schematic readout, extracted array) and is the code of every figure here |
| flag_p, flag_n | out | | | flags of pixel `pix`, valid for the cycle in which `valid` is high |
| pix[4:0] | out | | | pixel number of the flags |
| valid | out | | | high for one cycle with each pixel's flags |
| busy | out | | | high in WAKE and SCAN, until the edge that asserts power down; low means power down is asserted unless `awake` holds the analog biased. A start is ignored while it is high, but for one taken on the edge that would end it, which begins the next scan at once |
| mode1, mode0 | out | | | mode: 00 SLEEP, 01 WAKE, 10 SCAN |

The clock, reset, start, awake and dim inputs and every output are kit standard-cell pins on vccd,
while thr1 and thr0 drive static inverters on vdd. Each reference pin must come from a mirror
that draws nothing once the macro opens it, because in sleep the macro opens every reference but
`ilat`.

### Reference tolerances

The space constant follows the ratio of the follower and link currents (L^2 ~ I_lat/I_fol), so
`ifol` and `ilat` are best taken from two outputs of one mirror, whose ratio then moves only by
the mirror's mismatch, while their common level follows the system's reference. The rows are held
at a ratio 5% either way of nominal (`edge_margin_ratio`, `edge_next_margin_ratio`) and at a level
10% over nominal (`pd_current_level`), because the sleep current follows `ilat`, which the keeper
and the trickle copy. The next pixel beside a bright step is the figure that the ratio moves most:
at tt with a 5 nA to 50 nA step up, the ratio 10.5% high took `margin_next_mv` from 9.2 to 6.2 mV
(`signoff sim signoff/witness-edge.toml edge --corner tt`, schematic readout, extracted array, on
the tree of commit 2e62df3). At the stated limits the next-pixel margin reads 7.8 mV at tt and 5.5 mV
at ff_hot, under the 9 mV that the rows ask, so both ratio rows are open on `signoff/pending`.

### Power down across the two supplies

The logic drives an active-high enable, `pwr_en`, across to the analog, and a small block on vdd
(`pdgate`) forms pd from it. A stack of long nfets pulls `pwr_en` to off and a weak keeper holds
it there once pd is high, so a logic domain that is unpowered or floating reads as power down.
The same block passes the strobe to the window only while the analog is powered, so a strobe
left halfway by an unpowered logic draws nothing. While the analog is powered the pull takes
up to 2.9 uA from the logic's output (ff, 0 C, 1.98 V). The keeper can hold a power-down state through a slow ramp
of vccd with the logic's flops in an unknown state, which is why `rst_n` must stay low until vccd
is up.

## Modes

| mode | mode1 mode0 | pd inside | what runs | supply current |
|---|---|---|---|---|
| SLEEP | 00 | high (low from the 2nd edge after `awake` rises) | photoreceptors, follower tails at 3.5 nA, link branches at a fortieth of their current, start synchroniser, clock gate and the clock tree in front of them | 444.5 nA at ff_hot, every pin counted (CI run at 3946d72) |
| WAKE | 01 | low | every block biased, settle count (150 clocks, 4000 with `dim` high), pixel 0 selected | as SCAN, less the scan logic |
| SCAN | 10 | low | pixels 0 to 31 read one a cycle, flags out | 46.9 uW at tt, 50 nA flat field (CI run at 3946d72) |

The sleep current is the `pdcur` bench at ff_hot, with the extracted array, the routed netlist of
the logic on kit cells at transistor level and the clock running: 185.3 nA from vdd, 118.5 nA from
vccd and 140.6 nA into `ilat` (`signoff sim signoff/witness-edge.toml pdcur --corner ff_hot` at
5cc7239). The scan power comes from the whole run named under the performance table.

## Wake-up and scan timing

A rising edge on `start` reaches the logic through a two-flop synchroniser. On the third rising
clock edge after it, the sequencer leaves SLEEP, releases the analog's power down and counts
150 clock cycles (150 us) in WAKE. It then reads pixel k in SCAN cycle k, with the strobe in the
cycle's low half, and puts the flags of pixel k out on the next rising edge with `pix` = k and
`valid` high. One cycle after the flags of pixel 31 leave, power down is asserted again, and on the
same edge the mode returns to SLEEP and `busy` falls.

| event | rising clock edge after the start |
|---|---|
| power down released, mode WAKE | 3rd (2 to 3 cycles after the start) |
| first pixel selected, mode SCAN | 153rd |
| flags of pixel k out, `valid` high | (154 + k)th |
| flags of pixel 31 out, last `valid` | 185th |
| power down asserted, mode SLEEP, `busy` low | 186th |

`awake` is synchronised by two flops, and power down follows their output, never the pin. The
settle count runs from the edge that powers the analog, whether a start or `awake` powered it, and
a start that comes before the count has ended waits in WAKE for the rest. Any cycle of power down
restarts the count.

| case | power down released | first pixel selected | power down asserted |
|---|---|---|---|
| start from sleep, `awake` low | 3rd edge after the start | 153rd edge after the start | 186th edge after the start |
| `awake` and start raised together | 2nd edge after the start | 152nd edge after the start | stays released while `awake` is high |
| start N cycles after `awake` rose | 2nd edge after `awake` rose | the start's max(3, 152 - N)th edge, so from N = 149 on a line takes 35 cycles | stays released while `awake` is high |
| `awake` dropped before a start is taken | asserted on the 2nd edge after the fall, and the count is cleared | a later start counts the full 150 cycles | |
| `awake` dropped during WAKE or SCAN | | the scan finishes | one edge after the last flags, with `busy`'s fall, or the 2nd edge after the fall if later |

The logic bench checks each case and fails any strobe that comes fewer than 150 edges after power
down was last asserted, or fewer than 4000 when `dim` was high on every edge since then.

What needs the clock: `busy` low means power down is asserted, unless `awake` was high on either
of the last two rising edges, so with `awake` low a host may stop the clock as soon as `busy`
falls. A fall of `awake` reaches power down only on the clock's edges, on the 2nd rising edge
after it, so the clock must run for two rising edges after `awake` falls. Stopping the clock while
`busy` is high leaves the analog powered. `rst_n` low asserts power down at once, without the
clock. The logic bench checks each of these with the clock stopped.

With `dim` high the count is 4000 clocks (4.0 ms) in place of 150, and every edge number above
that follows the count grows by 3850: from sleep the first pixel is selected on the 4003rd edge
after the start and power down is asserted on the 4036th. `dim` is read through two flops while
the logic's clock runs, so it should be set before the start or the rise of `awake`. Raised while
the short count runs, it lengthens the count to 4000. Dropped after 150 clocks of a long count,
it ends the count on the second edge after the one that samples the fall. Changed after the count
has ended, it has no effect until power down is next asserted. The two flops and the wider count
sit behind the clock gate, so they add leakage alone in sleep.

On the extracted array a flat field at 1 nA settles within 2 mV in 34.1 to 36.9 us over the three
corners, and a 10:1 step from 1 nA in 129.3 to 146.5 us, so the count leaves 3.5 us of spare over
the slowest step (`wake` bench through `signoff sim`, on the tree of the link trickle). A 10:1
step from 50 pA at 1|2 or 15|16 settles in 2658 to 2685 us at tt, 2243 to 2304 us at ss_cold and
280 to 282 us at ff_hot, so the long count leaves 1315 us of spare over the slowest (`make
wake-dim`, 3 ms records at commit 50c3bf9, extracted array). At the end of the short count the
furthest output there is still 52 to 55 mV off at tt and 38 to 39 mV off at ss_cold.

The wake against light, from power-down release until every bipolar output is within 2 mV of the
powered line's operating point, flat fields and 10:1 steps up at 15|16 (`signoff sim
signoff/witness-edge.toml wake --corner tt,ss_cold,ff_hot --samples 0 --at
i_dark=5e-11,5e-10,5e-9,5e-8 --at step_dir=0,1 --at step_at=16` at commit 5020cf7, with the
steps from 50 pA from the 3 ms records of `make wake-dim` at commit 50c3bf9, extracted array). A
step from 50 nA would put 500 nA on its bright side, outside the photocurrent range, so none is
given.

| photocurrent (dark side) | flat, tt | flat, ss_cold | flat, ff_hot | step up, tt | step up, ss_cold | step up, ff_hot |
|---|---|---|---|---|---|---|
| 50 pA | 17.1 us | 20.4 us | 271.2 us | 2677 us | 2304 us | 281.0 us |
| 0.5 nA | 32.8 us | 30.9 us | 94.1 us | 278.0 us | 256.9 us | 183.1 us |
| 5 nA | 18.5 us | 14.4 us | 30.9 us | 42.1 us | 40.8 us | 41.3 us |
| 50 nA | 28.6 us | 25.8 us | 32.5 us | | | |

At ff_hot the dim flat fields drift as a whole, because the photoreceptor sits near its leakage
floor there. The flags need less than the 2 mV settling: from power down the short count flags
every pixel right with 10:1 steps from 0.5 nA and 5 nA at every corner, while from 50 pA both edge
pixels are missed, because the dim photoreceptors are still far from their level when the count
ends (rows `cycle` and `cycle_light`, `doc/failures/wake-step.md`). With `dim` high the same steps
from 50 pA flag every pixel right at tt and ss_cold in both directions, with the first strobe
4000.5 cycles after release (`make cycle-dim` at commit 98dc14b, extracted array, logic as RTL).
At ff_hot both edge pixels stay unflagged with `dim` high, because there the settled edge is
itself 16 mV against a trip point of 74 mV (row `edge_margin`).

The short count is the default, because it serves every line lit at 0.5 nA or more, and a line
that is read often from sleep wakes 26 times faster with it. A line that can be darker must
either be read with `dim` high or be kept awake: held high for longer than the long count,
`awake` leaves the line settled, and a start then scans at once. The logic has no way to see the
light, so a line under 0.5 nA woken with `dim` low gives wrong flags with no warning. The scan
benches read their points under 0.5 nA as such a long-awake line, from the powered line's
operating point at the same light, and the cycles from power down with `dim` high run outside CI
(`make cycle-dim`, `doc/long-runs.rst`).

## Performance

Figures are from transistor-level ngspice runs through `signoff`, all from the one
`signoff run signoff/witness-edge.toml` that `bash .ci/run` made on a clean clone at commit
3946d72, unless a row names another run. Every bench that instantiates the pixel array simulates its capacitance-only extraction
("ext."), with the other blocks as schematics; "sch." marks schematic pixels, "model" the line
model, "RTL" the logic in Icarus and "routed" the flow's layout. Corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 70 C).

| row | limit | figure | corner | netlist | status |
|---|---|---|---|---|---|
| line_extracted: flags of one scan, 0.5 nA to 5 nA step at 15/16, both directions | 0 wrong | 0 | every corner | ext. | met |
| line_typical: the same scan | 0 wrong | 0 | tt | ext. | met |
| edge_peak at the preamp input, 10:1 steps from 50 pA, 0.5 nA and 5 nA | >= 30 mV | 75.6 mV (50 pA, step down) | ss_cold | ext. | met |
| edge_next, next pixel over edge pixel | <= 0.5 | 0.458 (5 nA, step up) | ss_cold | ext. | met |
| fpn_sigma, 40 mismatch samples at 50 pA and at 50 nA | <= 4 mV | 1.88 to 3.62 mV | ss_cold | ext. | met |
| wake_time, 1 nA flat field, against the powered line's operating point | <= 50 us | 35.1 us ss_cold, 36.9 us tt, 34.1 us ff_hot | every corner | ext. | met |
| pd_current in the dark, every pin, clock running | <= 500 nA | 444.5 nA | ff_hot | ext., routed logic | met |
| pd_current_vccd_off, vccd at 0 V | <= 500 nA | 325.8 nA | ff_hot | ext., routed logic | met |
| pd_current_level, reference pins 10% high | <= 500 nA | 473.6 nA | ff_hot | ext., routed logic | met |
| active_power while scanning, 50 nA flat field | <= 150 uW | 46.9 uW | tt | ext. | met |
| model_peak, model against transistors, 0.5 nA to 5 nA step | <= 3 mV | 0.67 tt, 0.09 ss_cold, 1.40 ff_hot | every corner | model, ext. | met |
| follower_stability, phase margin | >= 60 deg | 63.5 deg | tt (worst) | sch. | met |
| logic_bench, logic_reset | 0 | 0, 0 | | RTL | met |
| logic_setup, logic_hold, slow and fast corners, 5% derate | >= 0 ns | 10.38 ns, 0.199 ns | | routed | met |
| logic_routed: DRC, antenna, unrouted | 0 | 0 | | routed | met |
| line_dim_hot (stretch): 50 pA to 500 pA step at 70 C, the line long awake | 0 wrong | 2 at ff_hot, 0 at tt and ss_cold, both directions | ff_hot | ext. | missed |
| noise_in (stretch), estimate from .noise | < 1 mV | 0.41 mV | ff_hot (worst) | ext. | met |
| cycle: from power down, start and clock alone, 0.5 nA step up | 0 errors | 0 | every corner | ext. | met |
| cycle_light: the same from 5 nA, both directions | 0 errors | 0 | every corner | ext. | met |
| cycle_dim, outside CI: from 50 pA with `dim` high | 0 errors | 0 tt and ss_cold, 2 ff_hot (`make cycle-dim` at 98dc14b) | every corner | ext. | missed |
| model_yield: 256-pixel lines flagged right, worst scene | >= 0.99 | 0.750 tt, 0.758 ss_cold, 0 ff_hot | every corner | model | missed |

The project's other rows (the space constant on both sides of a step, the link's linearity, the
margins of the edge and next pixels to the trip points, the wake with steps, scans with steps
beside the ends, at 50 pA and with mismatch) are listed in the README with their figures. The
drawn array alone signs off in `signoff/pixel_array.toml`: DRC clean, LVS matched with 680
devices, and an edge peak of 80.6 mV at ss_cold on the extracted array.

## Curves

The curves are drawn by `doc/plots.py` (`make plots`) from runs of the benches through
`signoff sim` on commit 2e48130 with the line's wrdata added to the space bench, and every run
used the extracted array with the other blocks as schematics. They predate commit 1cb89f1, which
added the link trickle, narrowed the end dummies' follower pair and doubled the bipolar loads'
area, and they were not drawn again. The figures of this release are in the performance table.

![Bipolar outputs along the line for a 0.5 nA to 5 nA step at each corner](edge_line.png)

The step between pixels 15 and 16 gives a peak of about 100 mV on each edge pixel at the bipolar
outputs, and the next pixel keeps 0.4 to 0.5 of it (`space` bench, operating point). At ff_hot the
dim side sits some 9 mV off zero.

![Fixed-pattern sigma of the 40 mismatch samples at ss_cold](fpn_spread.png)

Every one of the 40 mismatch samples at ss_cold stays under 4 mV of fixed-pattern sigma at the
preamp input, at 50 pA and at 50 nA (`fpn` bench, seeds 1 to 40, those of row fpn_sigma).

![Bipolar outputs against time from power-down release at tt](wake.png)

From power-down release the outputs swing by up to 100 mV while the tails and bias lines turn
on, and a flat field settles within 2 mV in 55.4 us at tt. A step takes 115.9 us (both judged against
each record's last sample, as the bench did at that commit), because the
dim edge pixel's photoreceptor recovers slowly from the bipolar pair's turn-on (`wake` bench).
The curve predates the link trickle: at 1cb89f1 the flat field settles in 36.9 us at tt and a
1 nA step in 141.6 to 146.5 us, against the powered line's operating point (table above).

![The drawn pixel array](layout.png)

The array is 1040.4 um by 194.1 um, 32 pixels and two end dummies of 30.6 um pitch
(`layout/plot.py`, from the GDS that `layout/pixel_array.py` writes).

## Departures from the statement of work

| statement of work | as built | reason |
|---|---|---|
| photoreceptor of two stacked diode-connected pfet_01v8 | pfet_01v8_lvt in the photoreceptor, the follower, the link's mean follower and the bipolar loads; the bipolar pair is nfet_01v8_lvt | a standard pfet_01v8 diode drops 0.87 V at 50 nA at ss, 0 C, so two leave no headroom at 1.62 V. The lvt devices need 2.6 to 3.5 times the gate area for the same mismatch, about 1,090 um^2 a pixel |
| bipolar cell biased at 200 nA | 400 nA a pixel | at 200 nA the readout line was still 15 mV short of final at the strobe, because the diode loads' gate area sits on each output |
| one bench reference current for the bias mirrors | three reference pins: `iref` 1 uA, `ifol` 400 nA, `ilat` 140 nA | the space constant is set by the follower and link currents, so each has a pin of its own; the references run at forty times the pixel currents, which took the flat-field wake from 78 to 61 us at tt on the schematic |
| a lateral gate pin | the link's gate and well are driven by a replica bias from `ilat` that follows the mean of its two nodes | a fixed gate voltage lets L move with the light level, and a link that saturates holds the edge peak under 30 mV at ss_cold |
| a power-down switch on every bias branch | every branch and the ladder are switched off, except the follower tails, which `ilat` keeps at 3.5 nA in sleep, and the link branches, which a unit of the follower line keeps at a fortieth of their current | the tails' common sources then stay near their working level, and release kicks the photoreceptors less. The link lines then move by 0.15 to 0.2 V at release instead of coming up 15 to 25 us late. The `ilat` pin takes 140.6 nA and the trickle about 21 nA of the 444.3 nA sleep current at ff_hot (`pdcur`, `signoff sim` at 5cc7239), and the two took the worst flat-field wake on the extracted array from 71.6 us to 36.9 us |
| threshold set by static pins | a 2-bit code on `thr1`, `thr0` picks one of four ladder taps, whose trip points rise with the code; code 1, the default, is the only code characterised, and the pin table gives its trip point | the edge is twice the planned size (lvt diodes at 97 mV a decade, bipolar gain 1.6), so the planned 1.1 UT sat under the next pixel |
| settle count (the plan's default 50 clocks) | 150 clocks, or 4000 with `dim` high | the wake with a step from 1 nA takes up to 146.5 us on the extracted array, and from 50 pA up to 2685 us |

The `awake` and `dim` pins are additions. With `awake` held high the analog stays biased between
scans, and once the settle count after its rise has ended a line takes 35 us instead of 186 us.
`dim` trades 3.85 ms of wake for the flags of a line darker than 0.5 nA.

One row of the statement of work is not met: the 50 pA to 500 pA step at 70 C (a stretch row) misses two pixels,
because at ff_hot and 50 pA the photoreceptor sits within 30 mV of vdd, near its leakage floor,
and the edge falls to 16 mV. `signoff/pending` lists every missed figure with its attempts.
