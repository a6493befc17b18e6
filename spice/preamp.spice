* readout preamplifier
.subckt preamp vdd vss rdp rdn prp prn vb_pre pd

* loads
XRLP vdd prp vss sky130_fd_pr__res_high_po w=0.35 l=154 ; 154 kohm: with 2 uA of pair and 1 uA of ladder it drops 0.47 V at tt, gain 6.5
XRLN vdd prn vss sky130_fd_pr__res_high_po w=0.35 l=154 ; as XRLP

* input pair
XMP prn rdp tail vss sky130_fd_pr__nfet_01v8 W=10 L=1 AS=2.9 AD=2.9 PS=20.58 PD=20.58 ; 0.2 uA/sq: gm/ID 22.6 /V, 77% of weak inversion (tt sweep); WL 10 um2 for 1.1 mV sigma(Vt)
XMN prp rdn tail vss sky130_fd_pr__nfet_01v8 W=10 L=1 AS=2.9 AD=2.9 PS=20.58 PD=20.58 ; as XMP

* tail, four copies of the vb_pre reference
XMT1 tail vb_pre vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 AS=0.58 AD=0.58 PS=4.58 PD=4.58 ; reference device, 1 uA a copy
XMT2 tail vb_pre vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 AS=0.58 AD=0.58 PS=4.58 PD=4.58 ; as XMT1
XMT3 tail vb_pre vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 AS=0.58 AD=0.58 PS=4.58 PD=4.58 ; as XMT1
XMT4 tail vb_pre vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 AS=0.58 AD=0.58 PS=4.58 PD=4.58 ; as XMT1

* power down
XMPD vb_pre pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; L=0.5 keeps its off leakage small beside the 1 uA reference
.ends
