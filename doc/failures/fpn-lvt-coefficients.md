# Fixed-pattern noise sized with standard-Vt coefficients

Every matched device in the signal path of the pixel is lvt, for headroom. The first sizes took
their Vt spread from the standard-Vt Pelgrom figures (3.36 mV um nfet, 5.86 mV um pfet), while the
kit's combined models give 5.46 mV um for nfet_01v8_lvt and 10.9 mV um for pfet_01v8_lvt.

**Failure.** `fpn_sigma` read 3.68 to 7.25 mV over 80 samples at ss_cold against 4 mV. Four
samples at 50 pA (`fpn`, seed 1, schematic) read 4.77 to 7.04 mV.

**Where the spread comes from.** A pixel's offset at the readout line is the sum of four groups.
The table gives each device's sigma from A/sqrt(WL) and its weight at the line. The network passes
0.62 of a photoreceptor's offset and about 0.5 of a follower's (L near 1.1 at ss_cold, 50 pA). The
bipolar gain Ab came out at 1.6 to 1.7, not the 1.0 that the plan budgeted, because the W/L = 0.8
lvt diode loads sit in moderate inversion (gm/ID near 13 /V against 24 /V for the pair). A load's
own offset reaches the line with a weight of 0.88.

| group | devices | first sizes, sigma each | weight at line | first sizes, at line | new sizes, sigma each | new, at line |
|---|---|---|---|---|---|---|
| photoreceptor | XPR1, XPR2 in series | 6 x 3 um, 2.57 mV | 0.94 x 0.62 x Ab | 3.4 mV | 15 x 7.5 um, 1.03 mV | 1.5 mV |
| follower pair | XF1, XF2 | 4 x 5 um, 1.22 mV | 0.8 to 1.0 x 0.5 x Ab | 1.2 mV | 6 x 7.5 um, 0.81 mV | 0.85 mV |
| follower mirror | XF3, XF4 | 4 x 5 um, 2.44 mV | 0.6 x 0.5 x Ab | 1.6 mV | 8.5 x 10.6 um, 1.15 mV | 0.85 mV |
| bipolar pair | XB1, XB2 | 4 x 5 um, 1.22 mV | Ab | 2.75 mV | 14 x 7 um, 0.55 mV | 1.35 mV |
| bipolar loads | XB3, XB4 | 4 x 5 um, 2.44 mV | 0.88 | 3.0 mV | 6.7 x 8.4 um, 1.45 mV | 1.8 mV |
| sum (RSS) | | | | 5.7 mV | | 2.9 mV |

The weights were checked against flat-field operating points at ss_cold, 50 pA, with mismatch: a
least-squares fit of each pixel's output on its own devices' Vt shifts (read as `delvto`) left
0.01 mV unexplained, and gave the same split within some 15% per sample. Over 16 such samples the
first sizes gave a sigma of 5.22 mV on average and the new ones 2.98 mV (3.85 mV at most).

**Fix.** Each group was enlarged at its own W/L, so every operating point stays where it was,
except the bipolar pair, which went to W/L = 2 to lift its tail node above 4 UT at 50 nA. The
loads stop at 56 um^2 because their gate area sits on each output and slows the readout line.
Standard-Vt devices were not taken. Estimated from the operating points of the first sizes (not
simulated), a standard pfet load or mirror leaves the pair or XF1 in triode at 50 pA (tt and
ff_hot), and a standard nfet pair drops its tail node below 94 mV at 50 nA, ss_cold.
The gate area of a pixel grew from about 250 um^2 to about 1,090 um^2, the link's devices
included, and the link needs a well of its own on lx, the pixel's fourth.

## The space constant with corner and light

L^2 is the link's conductance over the follower's G. Operating-point runs of `space` showed three
causes of its drift, all in how the pixel copies its bias currents, not in the references.

- The sinks XF5 and XMS were W = 0.5 um, L = 2 um. Their drains move from 0.05 V to 1.7 V with
  light and corner, while the bias block's diodes sit at one Vgs, so I_lat ran from 2.5 nA (ss_cold,
  50 nA, XMS in triode) to 4.6 nA (ff_hot) against 3.5 nA. They are now W = 1 um, L = 8 um, with
  matching units in the bias block (3.2 to 4.0 nA).
- The mean followers XM1 and XM2 had their drains on vss, while XD1 is a diode. Drain-induced
  barrier lowering put lx 13 mV (tt) to 24 mV (ff_hot) below the mean, and the link's current
  scale goes as exp((mean - lx)/UT). A cascode (XMC, gate on lg) now holds their drains near lx,
  and lx sits within 6 mV of the mean wherever the top source has headroom.
- XMR carried about 0.4 V of body bias from the lw well and pulled lg to 46 mV at 50 nA, ss_cold.
  Its well is now lx, and the least sink headroom at a 5 nA step went from 73 mV to 111 mV.

What is left: at 50 pA (tt) and at 50 pA and 0.5 nA (ff_hot) the photoreceptor sits within 0.2 V
of vdd, so the top source XMT has no headroom, XM1 and XM2 starve, and L rises (1.22 at tt, no
figure at ff_hot, 50 pA). That is the photoreceptor's dim-light level and needs its own fix. At
ss_cold the dark side of a step reads some 20% below the bright side (0.83 against 1.05 at 5 nA),
which the operating points do not yet explain.

Two further `space` runs at the three corners changed only the photoreceptor diodes' shape at the
same 112 um^2. At W/L = 0.5 the dim end at ff_hot came to L = 1.10 to 2.02 at 50 pA, but the sink
headroom at ss_cold, 5 nA, fell to 17.9 mV. At W/L = 1 it gave 1.23 to 3.06 and 49.3 mV. With two
diodes stacked under 1.62 V the photoreceptor cannot hold both ends of the light range at both
corners, so W/L = 2 stays and the dim end at ff_hot needs a different photoreceptor. A run of
`space` at ff with 1.62 V and 70 C gave the same 0.71 to 5.27 at 50 pA as at 1.98 V, so the dim
end is set by the devices' leakage at 70 C, not by the supply.

The fixed-pattern result over the whole row is 1.99 to 3.82 mV over 80 samples at ss_cold (mean
2.8 mV), from `signoff run signoff/witness-edge.toml` on the schematic at commit a0100ea.

## A new draw over the 4 mV line

**Failure.** The link trickle added four devices to the bias block and the end dummies became a
cell of their own. Every mismatch sample then drew anew, since the draws follow the device list:
the old tree's samples 1 to 4 at 50 pA and the new tree's share no pattern pixel by pixel. Over the
new 80 samples at ss_cold (`signoff sim signoff/witness-edge.toml fpn --corner ss_cold`, extracted
array) the mean was 2.89 mV, much as before, but sample 4 at 50 pA read 4.007 mV, its inner
pixels alone 4.04 mV, so neither the trickle nor the dummies made it. The row had 3.54 mV as its
worst sample only by the draw it had.

**Fix.** The bipolar loads XB3 and XB4, the largest group at the line (1.8 mV), went from
6.7 x 8.4 um to 9.5 x 11.9 um, twice the area at the same W/L, so their inversion level and the
bipolar gain stay where they were and their sigma falls from 1.46 to 1.03 mV. Their gate area on
each output doubles. The same 80 samples then read 1.88 to 3.62 mV (mean 2.57 mV; 50 pA 1.95 to
3.62 mV, 50 nA 1.88 to 3.52 mV). The pixel grew from 187.1 um to 194.1 um high.

The cost is on the readout line, where the loads' gate area sits on each output
(`next-pixel-margin.md`). In the `edge` runs on the changed tree (`signoff sim
signoff/witness-edge.toml edge --corner ss_cold,ff_hot,tt --samples 0`) the least edge peak at
ss_cold went from 76.8 to 75.6 mV and the largest next share there from 0.450 to 0.458. The edge
margin at ss_cold, 50 pA fell from 10.5 to 9.2 mV, and the next margin at 5 nA step up from 9.6 to
9.2 mV at tt and from 7.6 to 7.2 mV at ff_hot. At ff_hot, 0.5 nA step down the next share reads
0.508, which no witness-edge row holds but the crossings' `edge_next` does.
