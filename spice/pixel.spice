* pixel: photoreceptor, OTA follower (G), lateral link (R) with mean-tracking bias, bipolar cell
.subckt pixel vdd vss ph fin node out node_r bp bn vb_fol vb_lat vb_latp vb_bip

* Matched devices are sized with the lvt Pelgrom figures (10.9 mV um pfet, 5.46 mV um nfet). The
* weight of each offset at the readout line is in doc/failures/fpn-lvt-coefficients.md.

* photoreceptor
* lvt, because standard pfet_01v8 drops 0.87 V a diode at 50 nA (ss, 0 C); W/L = 2 keeps 50 pA at tt
* above 3 UT
XPR1 pmid pmid vdd vdd sky130_fd_pr__pfet_01v8_lvt W=15 L=7.5 AS=4.35 AD=4.35 PS=30.58 PD=30.58 ; 112 um^2 for 1.03 mV, the largest weight at the line
XPR2 ph ph pmid pmid sky130_fd_pr__pfet_01v8_lvt W=15 L=7.5 AS=4.35 AD=4.35 PS=30.58 PD=30.58 ; as XPR1

* follower OTA, input fin, output out
* The array ties fin to ph and out to node. An end dummy takes fin from its end pixel's ph, and a
* testbench breaks the loop at out, where every return path passes, the one that couples node back
* into ph included.
XF1 fm fin ft vss sky130_fd_pr__nfet_01v8_lvt W=6 L=7.5 AS=1.74 AD=1.74 PS=12.58 PD=12.58 ; 45 um^2 for 0.81 mV
XF2 out node ft vss sky130_fd_pr__nfet_01v8_lvt W=6 L=7.5 AS=1.74 AD=1.74 PS=12.58 PD=12.58 ; as XF1
XF3 fm fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.5 L=10.6 AS=2.465 AD=2.465 PS=17.58 PD=17.58 ; 90 um^2 for 1.15 mV, the largest offset left at 45 um^2; more area on fm lowers the follower's second pole
XF4 out fm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.5 L=10.6 AS=2.465 AD=2.465 PS=17.58 PD=17.58 ; as XF3
* tail is one unit of the bias block's reference bank
XF5 ft vb_fol vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 AS=0.29 AD=0.29 PS=2.58 PD=2.58 ; an 8 um length holds I_fol to 9.6..10.9 nA as ft moves 0.2 V to 1.5 V (0.5/2 um gave 8.5..12.4 nA)

* link mean follower
* XM1 and XM2 are source followers in a well tied to their common source, so lw sits one Vsg above
* the mean of node and node_r with unit slope (no body effect); XD1 at the same current density
* brings that back down to lx at the mean itself
XM1 lm node lw lw sky130_fd_pr__pfet_01v8_lvt W=12 L=3 AS=3.48 AD=3.48 PS=24.58 PD=24.58 ; 36 um^2 for 1.8 mV; a W/L of 4 lowers lw for headroom at dim light
XM2 lm node_r lw lw sky130_fd_pr__pfet_01v8_lvt W=12 L=3 AS=3.48 AD=3.48 PS=24.58 PD=24.58 ; as XM1
XD1 lx lx lw lw sky130_fd_pr__pfet_01v8_lvt W=12 L=3 AS=3.48 AD=3.48 PS=24.58 PD=24.58 ; as XM1
* three units: one each for XM1, XM2 and XD1
XMT lw vb_latp vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=4 AS=0.435 AD=0.435 PS=3.58 PD=3.58 ; 6 um^2 keeps vb_latp fast at wake; 3/8 um gave the same L within 1% at every corner

* lateral replica and link
* XMR is the link's replica at the mean, in the same well, so the link's current scale equals the
* sink's I_lat whatever the light level
* Their well sits on lx, at the mean itself. A well on lw put some 0.4 V of body bias on XMR and
* pulled lg to 46 mV at 50 nA, ss, 0 C.
XMR lg lg lx lx sky130_fd_pr__pfet_01v8_lvt W=4 L=8 AS=1.16 AD=1.16 PS=8.58 PD=8.58 ; 32 um^2 for 1.9 mV
XMS lg vb_lat vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 AS=0.29 AD=0.29 PS=2.58 PD=2.58 ; as XF5
XL node_r lg node lx sky130_fd_pr__pfet_01v8_lvt W=4.6 L=8 AS=1.334 AD=1.334 PS=9.78 PD=9.78 ; 1.15 times XMR's W/L, trimmed for a space constant of 1 at tt
* XMC holds the drains of XM1 and XM2 one replica Vsg above lg, near lx, so they see the Vsd of XD1.
* With their drains on vss, drain-induced barrier lowering put lx 13 mV (tt) to 24 mV (ff, 70 C)
* below the mean, and L grew with the corner.
XMC vss lg lm lx sky130_fd_pr__pfet_01v8_lvt W=8 L=8 AS=2.32 AD=2.32 PS=16.58 PD=16.58 ; twice XMR's W/L at twice its current

* bipolar cell, bp - bn = node - ph
* lvt loads keep the pair in saturation at 1.62 V
XB1 bp ph bt vss sky130_fd_pr__nfet_01v8_lvt W=14 L=7 AS=4.06 AD=4.06 PS=28.58 PD=28.58 ; 98 um^2 for 0.55 mV; a W/L of 2 keeps bt above 4 UT at 50 nA, ss, 0 C
XB2 bn node bt vss sky130_fd_pr__nfet_01v8_lvt W=14 L=7 AS=4.06 AD=4.06 PS=28.58 PD=28.58 ; as XB1
XB3 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=9.5 L=11.9 AS=2.755 AD=2.755 PS=19.58 PD=19.58 ; 113 um^2 for 1.03 mV, the largest offset at 56 um^2; a W/L of 0.8 gives Ab near 1.7
XB4 bn bn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=9.5 L=11.9 AS=2.755 AD=2.755 PS=19.58 PD=19.58 ; as XB3
* 400 nA, two fifths of the bias block's W=5 L=4 reference at 1 uA: 200 nA left the readout line
* 15 mV short of final at the strobe, because the diode loads' own gate area sits on each output
XB5 bt vb_bip vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 AS=0.58 AD=0.58 PS=4.58 PD=4.58
.ends pixel
