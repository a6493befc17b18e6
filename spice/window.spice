* window comparator
.subckt window vdd vss prp prn strobe thr0 thr1 vb_thr pd up dn

* Each threshold ladder hangs from a preamp output, not from vdd, so that at the trip point the
* selected tap and the other output sit at one common mode. Taps hung from vdd missed the preamp
* common mode by 18 mV, and the StrongARM trip moved 1.5 mV for each mV of that difference
* (schematic runs at tt).

* threshold ladders
XRP0 prp tp0 vss sky130_fd_pr__res_high_po w=0.35 l=327 ; code 1 trips at 66 mV ss_cold, 68 mV tt, 74 mV ff_hot at the preamp input
XRP1 tp0 tp1 vss sky130_fd_pr__res_high_po w=0.35 l=58.9 ; the step to the next tap, which raises the trip point
XRP2 tp1 tp2 vss sky130_fd_pr__res_high_po w=0.35 l=56.9 ; as XRP1, shorter for the preamp's compression
XRP3 tp2 tp3 vss sky130_fd_pr__res_high_po w=0.35 l=55.3 ; as XRP2
XMSP sink_p vb_thr vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 AS=0.58 AD=0.58 PS=4.58 PD=4.58 ; one vb_thr reference copy, 1 uA
XRN0 prn tn0 vss sky130_fd_pr__res_high_po w=0.35 l=327 ; as XRP0
XRN1 tn0 tn1 vss sky130_fd_pr__res_high_po w=0.35 l=58.9 ; as XRP1
XRN2 tn1 tn2 vss sky130_fd_pr__res_high_po w=0.35 l=56.9 ; as XRP2
XRN3 tn2 tn3 vss sky130_fd_pr__res_high_po w=0.35 l=55.3 ; as XRP3
XMSN sink_n vb_thr vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 AS=0.58 AD=0.58 PS=4.58 PD=4.58 ; as XMSP

* power down
XMPD vb_thr pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; L=0.5 keeps its off leakage small beside the 1 uA reference

* code select
* The sink draws its current from the selected tap through one switch. The resistors below that
* tap carry no current, so the ladder's last node equals the tap and no switch sits in the path to
* the comparators. Tap switches in that path starved at ss 0 C, where the taps reach 0.5 to 0.9 V.
XMI0N thr0_b thr0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; static pin, minimum size
XMI0P thr0_b thr0 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XMI0N
XMI1N thr1_b thr1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XMI0N
XMI1P thr1_b thr1 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XMI0N
XD0PA code0_stack thr1 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; static decode, minimum size
XD0PB code0 thr0 code0_stack vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XD0PA
XD0NA code0 thr1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XD0PA
XD0NB code0 thr0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XD0PA
XD1PA code1_stack thr1 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XD0PA
XD1PB code1 thr0_b code1_stack vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XD0PA
XD1NA code1 thr1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XD0PA
XD1NB code1 thr0_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XD0PA
XD2PA code2_stack thr1_b vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XD0PA
XD2PB code2 thr0 code2_stack vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XD0PA
XD2NA code2 thr1_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XD0PA
XD2NB code2 thr0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XD0PA
XD3PA code3_stack thr1_b vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XD0PA
XD3PB code3 thr0_b code3_stack vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XD0PA
XD3NA code3 thr1_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XD0PA
XD3NB code3 thr0_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XD0PA
XTP0 tp0 code0 sink_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; carries 1 uA, its drop is outside the path; L=0.5 for low leakage from the other taps
XTP1 tp1 code1 sink_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XTP0
XTP2 tp2 code2 sink_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XTP0
XTP3 tp3 code3 sink_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XTP0
XTN0 tn0 code0 sink_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XTP0
XTN1 tn1 code1 sink_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XTP0
XTN2 tn2 code2 sink_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XTP0
XTN3 tn3 code3 sink_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XTP0

* kickback filters
* Every comparator input has an RC of its own, so that kickback lands on equal private capacitors.
* On the shared nodes the two comparators' kicks differed by tens of mV.
XRFup_shift tp3 up_shift vss sky130_fd_pr__res_high_po w=0.35 l=300 ; 300 kohm: 6 ns with the capacitor, several times the 1 to 2 ns decision
XCFup_shift up_shift vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 ; 20 fF: it loads the preamp through the ladder, so it stays small, and equal on both inputs
XRFup_other prn up_other vss sky130_fd_pr__res_high_po w=0.35 l=300 ; as XRFup_shift
XCFup_other up_other vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 ; as XCFup_shift
XRFdn_shift tn3 dn_shift vss sky130_fd_pr__res_high_po w=0.35 l=300 ; as XRFup_shift
XCFdn_shift dn_shift vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 ; as XCFup_shift
XRFdn_other prp dn_other vss sky130_fd_pr__res_high_po w=0.35 l=300 ; as XRFup_shift
XCFdn_other dn_other vss sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 ; as XCFup_shift

* comparators
* Both pairs of a StrongARM take the shifted tap and the other output, crossed, so that all four
* gates sit within millivolts of each other at the trip point. A pair held 200 mV above the others
* turns on first and takes the decision over (schematic run at ff 70 C).
XCUP vdd vss strobe up_shift up_other up_other up_shift up_set_b up_reset_b strongarm
XCDN vdd vss strobe dn_shift dn_other dn_other dn_shift dn_set_b dn_reset_b strongarm

* output buffers
* Each StrongARM output drives an inverter, whose state is the same at the start of every decision.
* Driven directly, the latch's state-dependent input load gave the StrongARM hysteresis.
* Every static gate here uses hvt pfets: the standard pfet leaks about 25 nA/um at ff 70 C.
* The reset side's second stage is a NOR with pd, so that power down clears both latches. A latch
* left in its balanced state (a transient with no strobe yet) draws 29 uA.
XBupset1N up_set up_set_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; minimum size, equal load on both outputs
XBupset1P up_set up_set_b vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XBupset1N
XBupset2N up_set_n up_set vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XBupset1N
XBupset2P up_set_n up_set vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XBupset1N
XBupreset1N up_reset up_reset_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XBupset1N
XBupreset1P up_reset up_reset_b vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XBupset1N
XBupreset2NA up_reset_n up_reset vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XBupset1N
XBupreset2NB up_reset_n pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; static, minimum size
XBupreset2PA up_reset_stack pd vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XBupset1N
XBupreset2PB up_reset_n up_reset up_reset_stack vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XBupset1N
XBdnset1N dn_set dn_set_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XBupset1N
XBdnset1P dn_set dn_set_b vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XBupset1N
XBdnset2N dn_set_n dn_set vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XBupset1N
XBdnset2P dn_set_n dn_set vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XBupset1N
XBdnreset1N dn_reset dn_reset_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XBupset1N
XBdnreset1P dn_reset dn_reset_b vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XBupset1N
XBdnreset2NA dn_reset_n dn_reset vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XBupset1N
XBdnreset2NB dn_reset_n pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AS=0.1218 AD=0.1218 PS=1.42 PD=1.42 ; as XBupreset2NB
XBdnreset2PA dn_reset_stack pd vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XBupset1N
XBdnreset2PB dn_reset_n dn_reset dn_reset_stack vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 AS=0.2436 AD=0.2436 PS=2.26 PD=2.26 ; as XBupset1N

* hold latches
XLupA1 up up_set_n vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 ; nand2_1 sizes
XLupA2 up up_b vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 ; as XLupA1
XLupA3 up up_set_n up_stack_a vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 AS=0.1885 AD=0.1885 PS=1.88 PD=1.88 ; as XLupA1
XLupA4 up_stack_a up_b vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 AS=0.1885 AD=0.1885 PS=1.88 PD=1.88 ; as XLupA1
XLupB1 up_b up_reset_n vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 ; as XLupA1
XLupB2 up_b up vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 ; as XLupA1
XLupB3 up_b up_reset_n up_stack_b vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 AS=0.1885 AD=0.1885 PS=1.88 PD=1.88 ; as XLupA1
XLupB4 up_stack_b up vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 AS=0.1885 AD=0.1885 PS=1.88 PD=1.88 ; as XLupA1
XLdnA1 dn dn_set_n vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 ; as XLupA1
XLdnA2 dn dn_b vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 ; as XLupA1
XLdnA3 dn dn_set_n dn_stack_a vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 AS=0.1885 AD=0.1885 PS=1.88 PD=1.88 ; as XLupA1
XLdnA4 dn_stack_a dn_b vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 AS=0.1885 AD=0.1885 PS=1.88 PD=1.88 ; as XLupA1
XLdnB1 dn_b dn_reset_n vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 ; as XLupA1
XLdnB2 dn_b dn vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 AS=0.29 AD=0.29 PS=2.58 PD=2.58 ; as XLupA1
XLdnB3 dn_b dn_reset_n dn_stack_b vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 AS=0.1885 AD=0.1885 PS=1.88 PD=1.88 ; as XLupA1
XLdnB4 dn_stack_b dn vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 AS=0.1885 AD=0.1885 PS=1.88 PD=1.88 ; as XLupA1
.ends
