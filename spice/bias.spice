* bias: mirrors from the bench references, with the follower keeper and the link trickle in power down
.subckt bias vdd vss iref ifol ilat pd vb_fol vb_lat vb_latp vb_bip vb_pre vb_thr

* power-down inverter
XIP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XIN pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 AS=0.145 AD=0.145 PS=1.58 PD=1.58

* follower reference, forty times I_fol from ifol
* The references run at forty times the pixel currents, so each gate line, which carries 34 pixel
* sinks of 8 um^2, charges within some 10 us of power-down release. Switches sit in the current path above each diode, off the gate line. In power
* down the iref and ifol pins are left open, so the source's compliance lifts them and no current flows.
* Each unit copies the pixel device it feeds (W=1 L=8 for XF5 and XMS, W=1.5 L=4 for XMT).
XSF ifol pdb vb_fol vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XRF vb_fol vb_fol vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 m=40 AS=0.29 AD=0.29 PS=2.58 PD=2.58

* follower keeper in power down
* In power down the link pin feeds the follower reference, so every follower tail keeps 3.5 nA
* of its 10 nA and ft stays near its working level. With the tails off, ft fell 0.21 V at release
* and took its charge from ph, which the photoreceptor returns only at its own current. The pin and
* the tails raised the power-down current at ff_hot from 88 nA to 361 nA.
XSK ilat pd vb_fol vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58 ; as XSL, the same pin current

* link reference, forty times I_lat from ilat
XSL ilat pdb vb_lat vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XRL vb_lat vb_lat vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 m=40 AS=0.29 AD=0.29 PS=2.58 PD=2.58

* link trickle in power down
* One unit of the keeper-biased follower line feeds 3.5 nA into the link reference, so in power
* down every link branch runs at a fortieth of its current with its ratios kept, and lg holds its
* offset from lx. With the link lines clamped off instead, vb_lat took 10 us to charge and vb_latp
* fell 0.9 V after it, and the mean followers' wells rose 15 to 25 us after release and pushed every
* node some 35 mV above its photoreceptor. Now the lines move by about n UT ln 40 at release.
XKN kn vb_fol vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 AS=0.29 AD=0.29 PS=2.58 PD=2.58 ; one follower tail unit, 3.5 nA from the keeper
XKS kp pd kn vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XKP kp kp vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=4 AS=0.435 AD=0.435 PS=3.58 PD=3.58
XKO vb_lat kp vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=4 AS=0.435 AD=0.435 PS=3.58 PD=3.58

* link top-source line, thirty unit sinks into ten copies of the pixel's top source
* Unit copies rather than wide devices, because narrow-width Vt shifts spoil a W ratio.
XNLP vb_latp vb_lat vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 m=30 AS=0.29 AD=0.29 PS=2.58 PD=2.58
XRLP vb_latp vb_latp vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=4 m=10 AS=0.435 AD=0.435 PS=3.58 PD=3.58

* main reference, 1 uA from iref
XSR iref pdb vb_ref vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XRR vb_ref vb_ref vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XCR vb_ref pd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 AS=0.145 AD=0.145 PS=1.58 PD=1.58

* pMOS turnaround, 1 uA
XN1 p1 vb_ref vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XP1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XCP1 p1 pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 AS=0.145 AD=0.145 PS=1.58 PD=1.58

* bipolar tail line, 1 uA into W=5 L=4, so a W=2 L=4 tail takes 400 nA
XP2 b2 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XS2 b2 pdb vb_bip vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XRB vb_bip vb_bip vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 AS=1.45 AD=1.45 PS=10.58 PD=10.58
XCB vb_bip pd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 AS=0.145 AD=0.145 PS=1.58 PD=1.58

* preamp tail line, 1 uA into W=2 L=2
XP3 b3 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XS3 b3 pdb vb_pre vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XRP vb_pre vb_pre vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XCPR vb_pre pd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 AS=0.145 AD=0.145 PS=1.58 PD=1.58

* ladder line, 1 uA into W=2 L=2, a twin of the preamp tail line
* The ladder sink must keep one ratio to the preamp tail, because the trip point sits where the
* preamp is well into compression. With the ladder on the main reference and the tail behind the
* turnaround, the ratio fell 6% from ss_cold to ff_hot, which cancelled most of the trip point's
* tracking of the signal.
XP4 b4 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 AS=1.16 AD=1.16 PS=8.58 PD=8.58
XS4 b4 pdb vb_thr vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XRT vb_thr vb_thr vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 AS=0.58 AD=0.58 PS=4.58 PD=4.58
XCT vb_thr pd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 AS=0.145 AD=0.145 PS=1.58 PD=1.58
.ends bias
