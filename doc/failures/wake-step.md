# Dim photoreceptors kicked by the tails at wake-up

**Failure, steps.** `wake` with a 10:1 step from 1 nA (row `wake_step`, schematic, first pixel
sizes) settled in 52 to 67 us at the three corners against 50 us, while the flat field at 1 nA
settled in 15 to 18 us. A step between pixels 15 and 16 took as long as one between pixels 1 and
2, so the ends are not the cause. A probe run at tt with the step at pixel 2 showed the bias lines
settled 7 us after release, but the dark photoreceptor `ph1` 78 mV low at 6 us and recovering with
a time constant of about 25 us. When the follower and bipolar tails turn on, their common sources
`ft` and `bt` fall by 0.26 V and 0.4 V within a microsecond, and the input pairs take that charge
from `ph`. The photoreceptor returns only through its own diodes, whose resistance is 2 n UT / I,
some 70 Mohm at 1 nA. In a flat field every node moves with its photoreceptor, so the differential
outputs hardly see it. Across a step the network spreads each node's error over its neighbours,
and the difference stays until the dim side has recovered.

**Failure, flat field, after the mismatch sizing.** With the pixel resized for the lvt mismatch
figures, the flat-field wake (locked row `wake_time`) grew from 15 to 18 us to 73 to 84 us. Probe
runs at tt showed two causes. The bias lines now carry four to eight times the gate area, and
`vb_lat` and `vb_latp` settled only 30 and 50 us after release, `vb_latp` waiting for `vb_lat`.
The kick on `ph` grew to 125 mV, because the bipolar pair went from 20 to 98 um^2 and the
photoreceptor's diode adds its own gate to `ph`, which now recovers with a time constant near
40 us. The follower then slews its node back at 10 nA into about 1 pF.

**Attempts.** All at tt, 1 nA, on the schematic, flat field and a step at pixel 2.

| attempt | change | flat | step |
|---|---|---|---|
| resized pixel as is | | 78.4 us | 113 to 124 us |
| 1, kept | references at forty times the pixel currents (`ifol` 400 nA, `ilat` 140 nA), top source and its reference units at 6 um^2 | 60.7 us | 112.7 us |
| 2 | on top of 1, follower and link currents doubled (L unchanged) | 53.7 us | 113.7 us |
| 2b | on top of 1, follower and link currents four times | 51.3 us | 113.7 us |
| 3 | on top of 1, bipolar pair back at 20 um^2 (kick 125 to 38 mV) | 53.8 us | 91.8 us |
| 4, kept | on top of 1, follower tails kept at 3.5 nA in power down | 45.4 us | 112.3 to 114.8 us |

A further probe, not a design, put ideal current sources of 4 nA and 0.5 nA from each bipolar and
follower tail node to vss, always on, into a copy of the attempt-1 deck. The flat field then
settled in 44.5 us and the step in 108.2 us, so a kept tail current brings the flat field within
its limit but leaves the step to the dim side's own recovery.

Attempt 2 costs sink headroom (78.9 mV at ss_cold, 5 nA, against 94 mV), and attempt 3 costs the
fixed-pattern budget, so neither was kept.

**Attempt 4, kept: follower keeper.** In power down the link pin now feeds the follower reference
through a switch of its own (`XSK` in `bias`), so every follower tail keeps 3.5 nA of its 10 nA and
`ft` stays near its working level. The link line stays off, because its sinks with the top source
off would pull `lg` low and turn every link fully on. The pixel is unchanged. On the schematic the flat
field met its row at every corner. The steps are no faster, because their slow part is the
bipolar pair's kick on the dim side.

| corner | flat field, schematic | flat field, extracted array | steps, extracted array |
|---|---|---|---|
| ss_cold | 47.3 us | 57.5 us (59.9 us without the keeper) | 111.3 to 114.6 us |
| tt | 45.4 us | 55.4 us (71.6 us without the keeper) | 113.1 to 117.1 us |
| ff_hot | 41.3 us | 50.5 us | 109.1 to 111.1 us |

The extracted figures come from `signoff sim signoff/witness-edge.toml wake --corner ss_cold,tt,ff_hot
--at i_ph=1e-9 --samples 0` once the array was drawn, with its bias lines moved up beside their
devices (`doc/layout.rst`). The drawn array adds its wells and wiring to `pmid`, `lw`, `lx` and the
bias lines, which the schematic leaves out, and the flat field misses its row again by 7.5 us at
ss_cold. The keeper is kept, because it takes the worst corner from 71.6 us to 57.5 us.

The power-down current at ff_hot (`pdcur`) rose from 88 nA to 361 nA, within the row's 500 nA.
The analog side now takes 305 nA (164 nA from vdd and 141 nA from the link pin), above the 200 nA
that the architecture allots it, and the link pin's current now reaches vss in power down. The
split has to be settled before this keeper is signed off.

**Why the steps still miss.** Probe decks separated the two kicks. Each is a copy of the attempt-1
wake deck at tt with the pixel changed as listed, and each figure is the slowest of pixels 0 to 3,
16 and 31 (the unchanged copy gives 112.7 us for the step, as the bench does, and 58.1 us for the
flat field, where the bench's slowest pixel, 30, gives 60.7 us). The dip is the lowest `ph1` within
15 us of release below its power-down level, read from the step deck unless marked.

| probe, at tt | `ph1` dip | flat | step at pixel 2 |
|---|---|---|---|
| unchanged | 140 mV | 58.1 us | 112.7 us |
| ideal 4 nA and 0.5 nA from each `bt` and `ft` | 95 mV | not run | 108.2 us |
| ideal 40 nA and 2 nA from each `bt` and `ft` | 62 mV | not run | 100.1 us |
| bipolar gates driven through ideal unity buffers | 38 mV | 60.2 us | 83.5 us |
| follower gates driven through ideal unity buffers | 146 mV | 40.7 us | 107.1 us |
| ideal 2.5 nA from each `ft` | 132 mV (flat) | 40.6 us | not run |
| lvt MOS capacitors from `ph` and `node` to `vb_bip` (W=4 L=3.5) and `vb_fol` (W=1 L=3) | 11 mV, after a 92 mV rise | 74.5 us | 78.0 us |

With ammeters on the gates of pixel 1, `XB1`'s gate took 47 fC from `ph1` within a microsecond of
release. A sweep of a single `XB1` (gate and drain at 1.35 V, bulk at vss) gives 43 fC between its
source levels at 50 pA and at 200 nA, of which 32 fC lie above 4 nA and 26 fC above 12 nA. In the
kit's model the gate charge follows the source almost linearly near the working point, so a tail
kept at a few per cent of its current leaves most of the kick.

At 60 us the dim photoreceptor was still 21.6 mV low and pixel 1's output 13.3 mV from its final
value, and small errors on `ph` decay with a time constant of 25 to 40 us. The steps therefore need
the kick on a 1 nA photoreceptor below about 8 mV, some 6 % of what it is now. Holding `bt` at its
working level means carrying the working current, since a device at its working terminal voltages
conducts its working current, and the bipolar tails take 34 times 400 nA, some 13.6 uA, against
the 139 nA left in the power-down budget at ff_hot. The MOS capacitors cancel the charge without
current, but they delivered it before the tails turned on, they drove the end dummies' unlit
photoreceptors 0.1 V above vdd, and the flat field's end pixels settled only after 74.5 us. Their
share of the kick would also change with corner and light level, so they were not kept.

What is left lies outside the wake circuit: a smaller bipolar pair (attempt 3, over the
fixed-pattern budget), a lower bipolar current, or a sequencer settle count set by the steps. A
dimmer step is slower still, because the time constant goes as 1/I, so the settle count must cover
the wake with steps, not the flat field.

## The final value, and the wake measured again

`measure/settle.py` took a record's last sample as its final value, and `wake.sp` stopped at
150 us. With a tail of 25 to 40 us that hid several microseconds: the record's last sample was
itself 1 to 1.5 mV off. The bench now runs to 300 us and takes each output's final value from an
operating point of the powered line at the same light (`wake_final.txt`). On the schematic at tt,
1 nA step at pixel 2, the new measurement reads 138.3 us, and a 300 us record at a 50 ns step
judged against the same operating point reads 138.2 us. The rows moved on the extracted array
(`signoff sim signoff/witness-edge.toml wake --corner tt,ss_cold,ff_hot --samples 0` at d65fd51):

| corner | flat field, old measure | flat field | steps, old measure | steps |
|---|---|---|---|---|
| tt | 55.4 us | 73.0 us | 113.1 to 117.1 us | 143.9 to 152.2 us |
| ss_cold | 57.5 us | 58.6 us | 111.3 to 114.6 us | 139.1 to 145.0 us |
| ff_hot | 50.5 us | 52.3 us | 109.1 to 111.1 us | 129.7 to 133.0 us |

A 50 pA step (schematic, tt) was still 19.9 mV from its final value 300 us after release.

## What each kick costs

Probe decks, each a copy of the wake deck at tt on the schematic with a 1 nA step at pixel 2 and
the new final values, kept one bias branch at a time on through power down (switch gates tied
on in the bias block):

| kept on in power down | wake |
|---|---|
| nothing more (as built) | 138.2 us |
| bipolar tail line | 64.4 us |
| bipolar tail and follower tails at 10 nA | 68.5 us |
| bipolar tail and link lines, follower keeper at 3.5 nA | 51.8 us |
| every line | 0 |

The bipolar pair's turn-on is half of it. Each further branch that changes state at release moves
charge on the dim `ph` too: the follower tail going from 3.5 to 10 nA, and the follower's pair
when the links come up and `node` leaves `ph` at an edge. Keeping the follower and link lines on
costs about 800 nA with their reference pins, and the bipolar tails 13.6 uA.

## Attempts at the cause

All on the schematic at tt, 1 nA step at pixel 2, unless named. None is in the design.

| attempt | change | 1 nA step | 50 pA step |
|---|---|---|---|
| 5 | bipolar input parked on `node` through transmission gates while asleep and for 20 us after release, links cut by series gates in that time | 84.6 us | not run |
| 6 | a unity buffer (a second five-transistor OTA with the follower's sizes, 3.5 nA from the `ilat` pin, never powered down) between `ph` and the follower and bipolar inputs; keeper removed | 70.3 us | 65.3 us |
| 6, extracted array, three corners | as 6 | 76.8 to 82.0 us | not run |
| 6, with 36 um^2 on the buffer output for 66 deg of phase margin | | 75.3 us | 58.1 us |
| 6, buffer at four times the area, with the 36 um^2 | | 136.6 to 142.6 us (three corners) | 73.4 to 134.4 us (three corners) |
| 6, each buffer and follower tail boosted to 38 nA for 5 us | | 67.0 us | not run |
| 7 | follower and bipolar inputs parked on a buffer's output while asleep and for 30 us after release, then on `ph` | 51.3 us | 2 to 3.6 mV off after 295 us |

Attempt 6 made the wake independent of the light, since `ph` then carries only the buffer's
input, whose state is the same asleep and awake. Its flat field read 52.9, 55.5 and 58.3 us on the
extracted array (tt, ss_cold, ff_hot) against 73.0, 58.6 and 52.3 us. Its cost is the buffer's
offset, which reaches the line with the photoreceptor's weight: 32 of the 80 `fpn` samples at
ss_cold gave a mean of 3.33 mV and one sample 4.11 mV against the 4 mV limit (extracted array).
At four times the area the offset would halve (from the Pelgrom figures; the 80 samples were not
run at that size), but the buffer then settles its own kick at 3.5 nA far too slowly. More current breaks the power-down budget, which the buffer line already fills as the
keeper did. The boost overshot when it ended and left the link's well nodes to settle. Attempt 7
keeps the buffer out of the signal path, so its offset costs nothing, but the switch to `ph` has
to wait for the buffer to settle, and the buffer's own input excursion still left the dim `ph`
2.8 mV off. A fresh review of attempt 6 found the same slew and the same offset
(`doc/design_review.rst`).

The follower keeper stays. Removed from the bias block of d65fd51 (follower line clamped off in
power down instead), the flat field on the extracted array took 92.1 us at tt, 87.0 us at ss_cold
and 89.5 us at ff_hot against 73.0, 58.6 and 52.3 us with it, and the steps 135.9 to 152.6 us
(`signoff sim signoff/witness-edge.toml wake --corner tt,ss_cold,ff_hot --samples 0` on that copy).

At that point no attempt met 50 us at 1 nA, and at 50 pA none left `ph` within 2 mV in 50 us.

## The flat field: late links and the end photoreceptors

The flat-field wake turned out to have causes of its own, apart from the bipolar kick. In the
record of the flat field at tt (extracted array, 1 nA) every output swung from -84 mV at 10 us to
+66 mV at 30 us and was back within 2 mV only at 55 us in mid-line, and pixels 1 and 30 stayed
1.8 to 2.9 mV off until 73 us. Probe nodes in a copy of that deck showed two things.

- The link lines came up late. `ilat`'s 140 nA charged `vb_lat` for some 10 us from its clamp at
  vss, and only then did `vb_latp` fall 0.9 V from vdd, between 12 and 20 us. The mean followers'
  wells rose with it and pushed every node about 35 mV above its photoreceptor, which the
  followers had undone only by 45 to 55 us.
- The end photoreceptors carried the end dummies' follower inputs as a second 45 um^2 gate. They
  were kicked 10 mV less and recovered more slowly, `ph0` lagging `ph15` by 1.8 mV at 100 us, and
  the network spread that onto its neighbours.

Probe decks, copies of the wake deck at tt with a 1 nA flat field on the extracted array:

| probe | flat-field wake |
|---|---|
| as built | 73.0 us |
| link lines kept on through power down (ideal) | 60 us, pixels 1 and 30 |
| dummy follower inputs on ideal copies of `ph0` and `ph31` | 54 us |
| both | 40 us |
| dummy followers' tails held at 10 nA (ideal), link lines on | 47 us |
| dummy follower inputs on the end pixels' nodes, link lines on | 44 us, but the ends then reflect (`end-pixels.md`) |
| an ideal 3.5 nA into `vb_lat` in power down, dummy inputs on ideal copies | 36 us |
| the same trickle, dummy input pair at W=2 L=2.5 | 37 us |
| as the last, follower keeper removed | 52 us |

**Fix.** Two changes, both reviewed before they were built (`doc/design_review.rst`).

- In power down a unit of the keeper-biased follower line feeds 3.5 nA through a pMOS turnaround
  into the link reference, and the clamps on `vb_lat` and `vb_latp` are gone. Every link branch
  then runs at a fortieth of its current with its ratios kept, so `lg` keeps its offset from
  `lx` and the links stay weak. At release the lines move by about n UT ln 40 (`vb_lat` 0.31 to
  0.455 V and `vb_latp` 1.09 to 0.895 V at tt) instead of 0.455 V and 0.9 V.
- The end dummies are a cell of their own, `end_dummy`, the pixel with its follower input pair at
  W=2 L=2.5 (5 um^2 instead of 45 um^2, the pixel's W/L) in the pixel's outline. In weak inversion
  the follower's gm is set by its tail, so the dummy's G is unchanged. A first cut at W=0.8 L=7.5
  put the dummy's `ft` within 2 mV of the 4 UT headroom at 50 nA, ss, 1.62 V, which the review
  found.

The keeper stays. Without it the trickle probe took 52 us instead of 37 us, and it also biases the
trickle itself.

The new device list drew new mismatch samples, and one of the 80 `fpn` samples then read
4.007 mV, so the bipolar loads were doubled in area at the same time
(`fpn-lvt-coefficients.md`). Results on the extracted array, with both changes and the larger
loads (`signoff sim signoff/witness-edge.toml wake --corner tt,ss_cold,ff_hot --samples 0 --at
i_dark=1e-9` on the changed tree):

| corner | flat field, 1 nA | steps from 1 nA |
|---|---|---|
| tt | 36.9 us (73.0 before) | 141.6 to 146.5 us (143.9 to 152.2) |
| ss_cold | 35.1 us (58.6) | 132.3 to 136.7 us (139.1 to 145.0) |
| ff_hot | 34.1 us (52.3) | 129.3 to 130.1 us (129.7 to 133.0) |

The first cut (narrow pair at W=0.8 L=7.5, loads as before) gave 38.3, 36.1 and 34.3 us for the
flat field, and from 50 pA the steps were still 2.5 to 21.3 mV off at 300 us at tt and 4.0 to
12.7 mV off at ss_cold, and settled in 279.7 to 284.2 us at ff_hot. At the crossings the flat
field reads 35.9 us (ff_hot_low), 34.1 us (ff_hot_rc_high) and 35.1 us (ss_cold_rc_low)
(`signoff sim long/crossings.toml wake`). The power-down current at ff_hot rose from 421.1 nA to
442.0 nA (`pdcur`, 185.3 nA from vdd), and the follower's phase margin at tt
reads 63.5 degrees, 73.8 for the dummies (`stability`).

The steps are still the bipolar pair's kick on the dim side, as above. The settle count of 150
cycles covers the 1 nA steps' 146 us at tt with 4 us to spare, and the dim range not at all.

## The dim range's own count

The figures above for the 50 pA steps at 300 us (2.5 to 21.3 mV off) were the error of the first
output that the wake post found unsettled, not of the furthest one. The post now names the
furthest. Over 3 ms records (`make wake-dim`, commit 50c3bf9, extracted array) the furthest
output is 44 to 47 mV off at 300 us at tt and 32 mV at ss_cold, and the steps from 50 pA settle
within 2 mV in 2658 to 2685 us at tt, 2243 to 2304 us at ss_cold and 280 to 282 us at ff_hot. The
tail has a time constant of about 0.78 ms at tt, the dim photoreceptor's C 2nUT/I.

No count of a few hundred clocks covers that, so a static pin `dim` selects a count of 4000 clocks
(4.0 ms, 1315 us over the slowest step). The 150-clock count stays the default, because it is
enough for the flags from 0.5 nA up at every corner. The plan was reviewed before it was built
(`doc/design_review.rst`). The review showed that `dim` cannot make a 50 pA step flag right at
ff_hot, where the settled edge is 16 mV against a trip point of 74 mV (`edge_margin`); the wake
is not the limit there.

With `dim` high a cycle from power down flags every pixel of a step from 50 pA right at tt and
ss_cold in both directions, and misses the two edge pixels at ff_hot (`make cycle-dim` at commit
98dc14b, `doc/long-runs.rst`).
