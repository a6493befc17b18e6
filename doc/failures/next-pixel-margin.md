# The pixel beside a bright edge comes near the threshold

**Failure.** Row `edge_next_margin` (trip point over the next pixel, at least 9 mV) reads 5.0 mV at
ss_cold, -0.5 mV at tt and -7.4 mV at ff_hot, all with a 5 nA to 50 nA step, and `line_corners`
flags the next pixel at ff_hot 5 nA (`signoff run signoff/witness-edge.toml` at commit a0100ea,
schematic). The latches' input-referred trip points stay at 58 to 61 mV at every corner. The edge
grows with light, from 76 to 101 mV at ss_cold and from 94 to 137 mV at ff_hot between the 50 pA
and the 5 nA steps, because the photoreceptor's diodes leave weak inversion at 50 nA. The next
pixel keeps 0.43 to 0.48 of the edge.

**Attempt.** A bipolar tail of 800 nA in place of 400 nA settled the readout line better (12.6 to
2.8 mV at ff_hot, 5 nA) and cut the next ratio to 0.44, but it raised the edge to 162 mV, so the
next pixel's margin fell to -17.7 mV. It was not kept.

## Photoreceptor slope

We swept the photoreceptor alone (XPR1 and XPR2 as drawn in `spice/pixel.spice`, a current
source on `ph`, one `.op` a point) at the three corners. The slopes are for the stack of two
diodes, each the difference over one decade centred on the current.

| photocurrent | ss_cold | tt | ff_hot |
|---|---|---|---|
| 50 pA | 159 mV/decade | 169 mV/decade | 17 mV/decade |
| 5 nA | 201 mV/decade | 212 mV/decade | 224 mV/decade |
| 50 nA | 237 mV/decade | 250 mV/decade | 269 mV/decade |

Weak inversion would give about 2 n UT ln 10, some 170 mV a decade at tt. The slope is 25% above
that at 5 nA and 47% above it at 50 nA, which is the edge's growth with light. At ff_hot and
50 pA each diode sits 3.2 mV below its source, about 0.1 UT. Below 1 UT a diode's current is
nearly linear in its voltage, and each lvt diode of W/L = 2 extrapolates to some 0.5 nA of
saturation current at Vsg = 0, so 50 pA never reaches the exponential region and the stack moves
only 17 mV a decade. For 50 pA to sit 3 UT into weak inversion at ff_hot that current would have to
fall about 75 times, by W/L near 0.03 or by some 180 mV more |Vt|. Either puts the diodes deep in
strong inversion at 50 nA at ss_cold, where the stack already takes 1.09 V of 1.62 V. Two stacked
diodes can't cover 50 pA to 50 nA at both ends of the corner range, so the edge can't be held
inside a fixed window by resizing them. The sizes were left as they are.

## Threshold tracking

The window was planned to trip at a fixed number of n UT of the preamp pair, since the signal
scales with UT too. A static sweep of preamp and ladder alone (DC input about vdd - 0.4 V, trip
where the selected tap meets the other output) showed why it did not. The ladder took the main
reference and the preamp tail took a copy behind the pMOS turnaround, whose channel-length
modulation moved the tail with the supply. The ladder current over each pair side's current
fell from 0.523 at ss_cold to 0.493 at ff_hot, and because the trip sits where the pair is well into compression,
that alone cancelled most of the tracking (static trip 57.7, 58.4 and 61.3 mV at ss_cold, tt and
ff_hot). With the ladder line made a twin of the tail line that ratio held at 0.509 to 0.510 at
every corner and at the 1.62 V, 70 C crossing, and the static trip rose 1.15 times from ss_cold
to ff_hot. That is near what the nfet pair in moderate inversion can give. A wider pair tracks a
little better (1.16 at W = 40, 1.17 at W = 80), a low-Vt pair and a shorter one worse.

## Attempts

All runs are `edge` on the schematic. Attempt 1 ran one condition a run (`signoff sim
signoff/witness-edge.toml edge --corner ff_hot --at i_dark=5e-9 --at step_dir=1`, and ss_cold at
50 pA, step down), attempt 2 each corner whole (`--corner CORNER --at i_dark=5e-11,5e-10,5e-9
--at step_dir=1,-1`). Margins are in mV against the 9 mV rows.

| attempt | change | trip points | figures |
|---|---|---|---|
| 1 | ladder line twin of the tail line, preamp pair W = 20 um, ladder's first segment 284 to 341 um | 66.4 mV ss_cold, 73.9 mV ff_hot | next margin 5.8 at ff_hot 5 nA, edge margin 5.3 at ss_cold 50 pA; the pair's gate slowed the line (12.7 to 17.8 mV short at the strobe, ff_hot 5 nA). Not kept |
| 2, kept | ladder line twin of the tail line, pair as before, ladder's first segment 284 to 327 um | 66.4 mV ss_cold, 67.8 to 68.8 mV tt, 73.9 mV ff_hot | below |

Attempt 2, every condition of the two rows, both directions:

| corner | i_dark | edge margin | next margin |
|---|---|---|---|
| ss_cold | 50 pA | 9.5, 12.4 | 32.3, 33.3 |
| ss_cold | 0.5 nA | 16.7, 20.4 | 25.4, 26.6 |
| ss_cold | 5 nA | 29.6, 35.0 | 13.5, 15.5 |
| tt | 50 pA | 16.3, 18.8 | 24.2, 25.0 |
| tt | 0.5 nA | 31.3, 35.8 | 21.3, 22.3 |
| tt | 5 nA | 45.8, 49.9 | 8.8, 10.3 |
| ff_hot | 50 pA | -58.2, -57.6 | 27.3, 27.4 |
| ff_hot | 0.5 nA | 23.7, 26.7 | 24.5, 25.2 |
| ff_hot | 5 nA | 56.9, 63.0 | 6.8, 8.3 |

The pixel, and so `edge_peak` (75.9 mV) and `edge_next` (0.476) at ss_cold, did not change. The
edge margin at ss_cold 50 pA fell from 18.0 to 9.5 mV, which is where the threshold had to come
from. The trip is read in ramp steps of 0.04 UT, about 1 mV, so the ss_cold edge margin and the
tt next margin both sit within one step of 9 mV. Note that a higher threshold also deepens the
ff_hot 50 pA miss, where the edge is only 16 mV. The whole-line `scan` at tt (`--at i_dark=5e-10
--at step_dir=1,-1`) flagged exactly pixels 15 and 16 in both directions, so `line_typical` holds.
The same command also ran the other scan rows' conditions at tt with 0.5 nA forced. The steps at
1 and 31 and the 70 C runs flagged no pixel wrongly, and the mismatch samples were stopped
unfinished. None of these stands for its own row, which names another corner or light level.

## Readout line

The pixel array is now simulated from its extraction in every bench that instantiates it, and the
other blocks from their schematics. On that netlist the `edge` runs before any change below gave a
next margin of 6.4 mV (step up) and 8.3 mV (step down) at ff_hot 5 nA, and 8.5 and 10.3 mV at tt
5 nA.

We took the line apart at ff_hot, 5 nA step up, from the `edge` run's own netlist with pixel 16
held selected. An AC current into line_p with no pixel selected gave 111 fF on each side of the
line: the 60 fF wire estimate, 44 fF of preamp gate (cgg of XMP) and about 7 fF of mux taps. Pixel
16's bp node alone had 169 fF, of which 158 fF is the gate of its diode load XB3 (56 um^2, sized
for mismatch). The mux switches add only a few kohm. The resistance is the diode load's 1/gm, and
it depends on the side. At the edge pixel the pair steers 74 nA of its 400 nA to the bp side and
326 nA to the bn side, so the bp side sees 0.92 Mohm (gm 1.08 uS) and the bn side about 0.21 Mohm.
The slow side's time constant is then 0.92 Mohm times 280 fF, some 260 ns (the differential pole
read 700 kHz). On the waveform at tt the next pixel's slow side settled with 175 ns.

At the new select the line's charge from the pixel before is shared with the new pixel's node, so
about 0.4 of the difference (111 fF over 280 fF) is left to decay through the slow side, and
500 ns are under three time constants. The residue in the next pixel's reading was 1.8 mV at tt and
1.9 mV at ff_hot (reading at the strobe minus reading 2 us after the select). The rest of the
next pixel's reading is its own settled value, so at ff_hot settling alone can't close the row.
Fully settled, the next pixel sits 8.2 mV (step up) and 8.3 mV (step down) below the trip point.
In the step-down case the next pixel is pixel 14, which the bench holds from the start.

We tried each option on copies of the tt netlist (step up, extracted array, one transient each).
The errors are the readings at the strobe minus those 2 us after the select, in mV.

| change | pixel 15 | pixel 16 | pixel 17 (next) |
|---|---|---|---|
| none | 4.3 | -13.6 | 1.8 |
| line wire estimate removed (a bound, can't be built) | 1.7 | -7.2 | 0.5 |
| 20 ns gap between selects | 4.6 | -14.5 | 2.0 |
| line_p and line_n shorted for 20 ns in that gap | 6.7 | -9.1 | -0.9 |
| shorted for 20 ns with the new pixel already selected | 12.2 | -16.7 | -2.3 |
| even and odd half-lines, next pixel joined a cycle early, 10 fF left at the preamp | 1.9 | -8.2 | 0.7 |
| as above, 1 fF left at the preamp | 1.5 | -7.1 | 0.5 |

Shorting the line doesn't remove the residue, it only turns it towards zero, so every pixel reads
low by a share of its own value. The edge pixel read after its smaller neighbour lost 2.4 mV that
way, which the 9.5 mV edge margin at ss_cold 50 pA can't spare. A tail current above 400 nA
lowers the resistance but raises the bipolar cell's gain (attempt at 800 nA above), and the load's
gate area is set by its mismatch. The half-lines take the line's own charge out of the read path,
so that only the preamp's gates still carry the pixel before.

**Kept.** The mux puts even pixels on one half-line and odd pixels on the other, each with the
60 fF wire estimate, and two read switches beside the preamp join one half to line_p and line_n
(`read_even`, `read_odd`). The logic selects pixel index and index + 1 together and reads the half
of index, so each pixel has a cycle and a half on its own half-line before its strobe. Selects,
strobe and read timing are as before. The line from the read switches to the preamp is estimated at
10 fF. The bench selects follow the logic (`t_join`, one clock period), and the logic testbench
checks the new selects and read lines. No pixel, preamp or window device changed, and no current
was added.

`signoff sim signoff/witness-edge.toml edge --corner CORNER --at i_dark=5e-11,5e-10,5e-9 --at
step_dir=1,-1`, extracted array, margins in mV (step up, step down):

| corner | i_dark | edge margin | next margin |
|---|---|---|---|
| ss_cold | 50 pA | 13.1, 10.5 | 32.6, 33.3 |
| ss_cold | 0.5 nA | 21.4, 18.2 | 25.8, 26.6 |
| ss_cold | 5 nA | 36.9, 32.0 | 14.3, 15.5 |
| tt | 50 pA | 19.3, 18.2 | 24.6, 24.0 |
| tt | 0.5 nA | 36.9, 33.6 | 21.8, 22.3 |
| tt | 5 nA | 51.9, 48.4 | 9.6, 10.3 |
| ff_hot | 50 pA | -58.0, -57.6 | 27.4, 27.4 |
| ff_hot | 0.5 nA | 27.3, 24.9 | 25.2, 24.8 |
| ff_hot | 5 nA | 65.2, 60.0 | 7.6, 8.3 |

The line's error at the strobe (`settle_mv`) fell from 14.3 to 8.6 mV at ff_hot 5 nA and from 13.6
to 8.3 mV at tt 5 nA. What is left is the preamp's gate charge, 44 fF against the 280 fF of half-line
and pixel node, which still decays with the slow side's time constant.

The other benches the change touches were run once each on the same netlist. The whole-line `scan`
at tt (`--at i_dark=5e-10 --at step_dir=1,-1 --at step_at=16 --samples 0`, logic in Verilator)
flagged exactly pixels 15 and 16 in both directions, so `line_typical` holds. The same command ran
the 70 C points too, also without a wrong pixel. `fpn` at ss_cold with 2 mismatch samples (seed 1)
gave 3.07 to 3.64 mV, `power` at tt 43.7 uW, `pdcur` at ff_hot 88.8 nA (56.8 nA of it from vccd,
with the two read outputs), `noise` at ff_hot 0.45 to 0.48 mV, and the logic bench 0 failures and
0 unknown outputs. None of these was run on this netlist before the change.

**Status.** Open, on `signoff/pending`. With the half-lines the next margin holds at ss_cold and
tt (9.6 mV least, tt 5 nA step up) and misses at ff_hot 5 nA by 1.4 mV (step up) and 0.7 mV (step
down). There the settled next pixel itself sits 8.2 to 8.3 mV below the trip point, so the rest has
to come from the signal or the threshold, not the line. The trip follows the corner 1.11 times from
ss_cold to ff_hot in the `edge` bench, while the next pixel at 5 nA grows 1.27 times. The dim end at
ff_hot needs a photoreceptor whose devices stay saturated near Vsg = 0, which two diode-connected
lvt pfets are not.

**Cost at the slow corner.** The higher trip points take margin from the edge pixel at ss_cold. In
the whole `signoff run signoff/witness-edge.toml` at commit 85780ea (extracted array), row
`line_mismatch` lost the dark edge pixel (pixel 16) in mismatch sample 4 at 0.5 nA with the step
down, where the edge margin without mismatch is 18.2 mV, and read the other nine scans right. The
threshold now sits between the two margins, and neither can grow without the other shrinking
until the edge stops growing with light.
